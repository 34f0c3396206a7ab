* lobmix channel, top levels

* CHANNEL WITH LOOP BREAKS
* Each feedback loop crosses the hierarchy at a pair of nets (ifpf/ifnf, vrc/vr, bo/bi, to/ti, co/ci, go/gi).
* lobmix joins every pair; the stability bench opens one pair at a time.
.subckt lobmix_core VDD VSS RFP RFN LOP LON IFP IFN RANGE ifpf ifnf vrc vr bo bi to ti co ci go gi
xbias VDD VSS vbn vbp vgrf vref_m vref_lo vref_cm go gi lobmix_bias
xlobuf VDD VSS LOP LON vbn vref_lo to ti co ci logp logn lobmix_lobuf
xmix VDD VSS RFP RFN vgrf logp logn xp xn ctp ctn mp mn bleed_gate lobmix_mixer
xservo VDD VSS mp mn vref_m vbn vbp bleed_gate bo bi lobmix_servo
xind xp ctp ctn xn VSS lobmix_ind
xrange VDD VSS RANGE rng rng_b lobmix_rangebuf
xif VDD VSS mp mn IFP IFN ifpf ifnf vrc vr rng_b vref_cm vbn lobmix_ifamp

* WIRE LOAD ESTIMATES
* Routes between cells. The wiring inside a drawn cell comes from its extraction, or from
* lobmix_inner_wires while that cell is simulated as a schematic; each configuration
* includes the lobmix_inner_wires that fits the cells it extracts.
* LO pair from the buffer's west edge to the mixer core's east edge: 5 um of 0.4 um Metal3 at
* 0.8 um pitch between VSS shields, 0.114 fF/um to the shield and substrate and 0.105 fF/um
* between the phases (Magic's extraction of the pair)
cw_logp logp VSS 0.57f
cw_logn logn VSS 0.57f
cw_lopair logp logn 0.52f
cw_xp xp VSS 10f
cw_xn xn VSS 10f
cw_ctp ctp VSS 10f
cw_ctn ctn VSS 10f
cw_mp mp VSS 15f
cw_mn mn VSS 15f
cw_ifp IFP VSS 20f
cw_ifn IFN VSS 20f
cw_vgrf vgrf VSS 20f
cw_vbn vbn VSS 30f
cw_rngb rng_b VSS 10f
xwires VSS logp logn xp xn mp mn lobmix_inner_wires
.ends lobmix_core

* CHANNEL
.subckt lobmix VDD VSS RFP RFN LOP LON IFP IFN RANGE
xcore VDD VSS RFP RFN LOP LON IFP IFN RANGE IFP IFN vr vr bi bi ti ti ci ci gi gi lobmix_core
.ends lobmix
