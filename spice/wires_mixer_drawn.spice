* lobmix inner wiring while the mixer core is extracted and the LO buffer is a schematic
* The values are the LO buffer's extracted wiring, each the total of every capacitor on the
* net in its extraction (to VSS and to every other net), lumped to VSS.
.subckt lobmix_inner_wires VSS logp logn xp xn mp mn
cl_logp logp VSS 38.4f
cl_logn logn VSS 42.3f
.ends lobmix_inner_wires
