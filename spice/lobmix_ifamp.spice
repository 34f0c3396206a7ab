* lobmix IF amplifier

* Each half's feedback resistor ends on opf/onf, and the CMFB drives vrc; lobmix_core joins
* these to op/on and vr, and the stability bench opens them.
.subckt lobmix_ifamp VDD VSS mp mn op on opf onf vrc vr rng_b vref_cm vbn

* HALVES
Xhalfp VDD VSS mp vr op opf rng_b vbn lobmix_ifhalf
Xhalfn VDD VSS mn vr on onf rng_b vbn lobmix_ifhalf

* OUTPUT COMMON MODE
Xcmfb VDD VSS op on vref_cm vrc vbn lobmix_cmfb

.ends
