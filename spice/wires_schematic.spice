* lobmix inner wiring while both drawn cells are simulated as schematics
* The values are each drawn cell's extracted wiring, each the total of every capacitor on the
* net in its extraction (to VSS and to every other net), lumped to VSS.
.subckt lobmix_inner_wires VSS logp logn xp xn mp mn
* LO buffer
cl_logp logp VSS 38.4f
cl_logn logn VSS 42.3f
* mixer core
cm_logp logp VSS 19.0f
cm_logn logn VSS 18.5f
cm_xp xp VSS 46.7f
cm_xn xn VSS 44.6f
cm_mp mp VSS 47.0f
cm_mn mn VSS 49.0f
.ends lobmix_inner_wires
