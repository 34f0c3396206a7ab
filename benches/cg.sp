lobmix conversion gain: three zero-IF phases, carried to 2 MHz by the held-LO IF response
.param flo=5.8g frf=5.8g ampl=5m rfphase=0
.param rfdelay={rfphase > 0 ? (1 - rfphase/360)/frf : 0} hirange=1
.include benches/fixture.inc
.include benches/lo_square.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

* RF at the LO frequency, 5 mV peak differential at the pins
* The phase is set by a start delay of under one period, so each tone starts at zero and the
* 20 pF coupling capacitors hold no charge that would shift the gates for the whole run.
VRFP rfsp 0 dc 0 ac 0.5 sin(0 {ampl/2} {frf} {rfdelay})
VRFN rfsn 0 dc 0 ac 0.5 180 sin(0 {-ampl/2} {frf} {rfdelay})

.control
set wr_vecnames
set wr_singlescale
save rfp rfn ifp ifn vdd#branch xdut.xcore.vgrf

* held LO, pins to output, near DC and at the 2 MHz IF
ac lin 1 10k 10k
let gain_re = real(v(ifp, ifn) / v(rfp, rfn))
let gain_im = imag(v(ifp, ifn) / v(rfp, rfn))
wrdata cg_ac_ref.txt gain_re gain_im
ac lin 1 2meg 2meg
let gain_re = real(v(ifp, ifn) / v(rfp, rfn))
let gain_im = imag(v(ifp, ifn) / v(rfp, rfn))
wrdata cg_ac_if.txt gain_re gain_im
destroy all

foreach phase 0 120 240
  alterparam rfphase = $phase
  reset
  tran 10p 60n 0 10p
  wrdata cg_tran_{$phase}.txt v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.xcore.vgrf)
  destroy all
end
.endc
.end
