* lobmix inner wiring while the LO buffer is extracted and the mixer core is a schematic
* The values are the mixer core's extracted wiring.
.subckt lobmix_inner_wires VSS logp logn xp xn mp mn
cm_logp logp VSS 17.3f
cm_logn logn VSS 16.8f
cm_xp xp VSS 45.9f
cm_xn xn VSS 44.3f
cm_mp mp VSS 46.7f
cm_mn mn VSS 48.2f
.ends lobmix_inner_wires
