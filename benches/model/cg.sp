lobmix model: three zero-IF phases of the channel, carried to 2 MHz by the held-LO IF response
.include @HEADER@
.include @NETLIST@
.param flo=5.8g frf=5.8g ampl=5m rfphase=0 hirange=1
.param rfdelay={rfphase > 0 ? (1 - rfphase/360)/frf : 0}
.include fixture.inc
.include @ROOT@/benches/lo_square.inc

* RF at the LO frequency, 5 mV peak differential, each tone starting at zero
VRFP rfsp 0 dc 0 ac 0.5 sin(0 {ampl/2} {frf} {rfdelay})
VRFN rfsn 0 dc 0 ac 0.5 180 sin(0 {-ampl/2} {frf} {rfdelay})

.control
set wr_vecnames
set wr_singlescale
save rfp rfn ifp ifn vdd#branch xdut.xcore.vgrf

* HELD LO CARRY
ac lin 1 10k 10k
let gain_re = real(v(ifp, ifn) / v(rfp, rfn))
let gain_im = imag(v(ifp, ifn) / v(rfp, rfn))
wrdata cg_ac_ref.txt gain_re gain_im
ac lin 1 2meg 2meg
let gain_re = real(v(ifp, ifn) / v(rfp, rfn))
let gain_im = imag(v(ifp, ifn) / v(rfp, rfn))
wrdata cg_ac_if.txt gain_re gain_im
destroy all

* THREE PHASES
foreach phase 0 120 240
  alterparam rfphase = $phase
  reset
  tran 10p 60n 0 10p
  wrdata cg_tran_{$phase}.txt v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.xcore.vgrf)
  destroy all
end
.endc
.end
