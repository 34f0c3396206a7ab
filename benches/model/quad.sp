lobmix model: LO buffer and bias driving the mixer core, Vth step on one switch, outputs held
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/lobmix_ind.spice
.param flo=@FLO@
@PARAMS@
.include @ROOT@/benches/lo_square.inc

xbias vdd 0 vbn vbp vgrf vref_m vref_lo vref_cm gi gi lobmix_bias
xlobuf vdd 0 lop lon vbn vref_lo ti ti ci ci logp logn lobmix_lobuf
xmix vdd 0 vgrf vgrf vgrf logp logn xp xn ctp ctn mp mn bleed_gate lobmix_mixer
xind xp ctp ctn xn 0 lobmix_ind
@ROUTES@

* MIXER OUTPUT AND BLEED AT THE OPERATING POINT
VDD vdd 0 {vdd}
VBLEED bleed_gate 0 {v_bleed_gate}
VMP mp 0 {v_mp}
VMN mn 0 {v_mn}

.option method=trap reltol=2e-4 rshunt=1e12

* The X nodes settle over a few ns after the LO starts, so each run is long and only its last
* LO periods are read.
.control
set wr_vecnames
set wr_singlescale
save i(vmp) i(vmn)
@STEPS@
.endc
.end
