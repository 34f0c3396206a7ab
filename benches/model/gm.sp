lobmix model: Gm device current over its gate voltage, X held at the operating point
.include @HEADER@
.include @NETLIST@
@PARAMS@

xmix vdd 0 rfp rfn vgrf logp logn xp xn ctp ctn mp mn bleed_gate lobmix_mixer

* BIAS AT THE OPERATING POINT
VDD vdd 0 {vdd}
VGRF vgrf 0 {v_vgrf}
VRFP rfp 0 {v_vgrf}
VRFN rfn 0 {v_vgrf}
VBLEED bleed_gate 0 {v_bleed_gate}
VXP xp 0 {v_xp}
VXN xn 0 {v_xn}
VCTP ctp 0 {v_ctp}
VCTN ctn 0 {v_ctp}
VMP mp 0 {v_mp}
VMN mn 0 {v_mn}
VLOGP logp 0 {v_logp}
VLOGN logn 0 {v_logn}

.option rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
dc vrfp @FROM@ @TO@ 2m
let drain = -i(vxp)
wrdata gm_curve.txt drain
.endc
.end
