lobmix model: mixer core, inductor and IF amplifier with the LO frozen, output noise at the IF
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/lobmix_ind.spice
.include @ROOT@/spice/lobmix_ifamp.spice
@PARAMS@

xmix vdd 0 rfp rfn vgrf logp logn xp xn ctp ctn mp mn bleed_gate lobmix_mixer
xind xp ctp ctn xn 0 lobmix_ind
xif vdd 0 mp mn ifp ifn ifp ifn vr vr rng_b vref_cm vbn lobmix_ifamp
@ROUTES@

* BIAS AT THE OPERATING POINT
VDD vdd 0 {vdd}
VGRF vgrf 0 {v_vgrf}
VBLEED bleed_gate 0 {v_bleed_gate}
VBN vbn 0 {v_vbn}
VREFCM vref_cm 0 {v_vref_cm}
VRNGB rng_b 0 {v_rng_b}
VLOGP logp 0 {v_logp}
VLOGN logn 0 {v_logn}

* RF SOURCE AND OUTPUT LOAD
VRFP rfsp 0 dc 0 ac 1
VRFN rfsn 0 0
RRFP rfsp rfcp 50
RRFN rfsn rfcn 50
CRFP rfcp rfp 20p
CRFN rfcn rfn 20p
RLOAD ifp ifn 10k
CLOAD ifp ifn 2p

.option rshunt=1e12

.control
set sqrnoise
set filetype=ascii
@STEPS@
.endc
.end
