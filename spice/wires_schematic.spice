* lobmix inner wiring while both drawn cells are simulated as schematics
* The values are each drawn cell's extracted wiring.
.subckt lobmix_inner_wires VSS logp logn xp xn mp mn
* LO buffer
cl_logp logp VSS 38.4f
cl_logn logn VSS 42.3f
* mixer core
cm_logp logp VSS 17.3f
cm_logn logn VSS 16.8f
cm_xp xp VSS 45.9f
cm_xn xn VSS 44.3f
cm_mp mp VSS 46.7f
cm_mn mn VSS 48.2f
.ends lobmix_inner_wires
