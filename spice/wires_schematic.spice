* lobmix inner wiring of the drawn cells, both simulated as schematics
* Values are the extracted wiring of each drawn cell.
.subckt lobmix_inner_wires VSS logp logn xp xn mp mn
* mixer core
cm_logp logp VSS 17.3f
cm_logn logn VSS 16.8f
cm_xp xp VSS 45.9f
cm_xn xn VSS 44.3f
cm_mp mp VSS 46.7f
cm_mn mn VSS 48.2f
.ends lobmix_inner_wires
