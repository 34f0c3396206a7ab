lobmix noise figure: an estimate from .noise at frozen LO phases, high range
.param flo=5.8g frf=5.8g ampl=5m rfphase=0 hirange=1
.param rfdelay={rfphase > 0 ? (1 - rfphase/360)/frf : 0}
.param lolow=0.6 lohigh=1.2
.include benches/fixture.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

* LO
* The square LO of the gain runs (0.6 to 1.2 V, 25 ps edges). For .ac and .noise both levels
* are set equal, which holds the LO at one level; LON mirrors LOP about 0.9 V.
VLOP lops 0 PULSE({lolow} {lohigh} 0 25p 25p {0.5/flo-25p} {1/flo})
VLON lons 0 PULSE({1.8-lolow} {1.8-lohigh} 0 25p 25p {0.5/flo-25p} {1/flo})
RLOP lops lop 50
RLON lons lon 50

* RF at the LO frequency, 5 mV peak differential at the pins, as in the gain bench
VRFP rfsp 0 dc 0 ac 0.5 sin(0 {ampl/2} {frf} {rfdelay})
VRFN rfsn 0 dc 0 ac 0.5 180 sin(0 {-ampl/2} {frf} {rfdelay})

* LONE RESISTOR
* One rppd of the gate-bias size, fed by a 1 uA test current and joined to nothing else, shows
* whether the kit's poly resistors make 4kTR noise at this corner.
XRTEST rtest 0 0 rppd w=0.5e-6 l=19.2e-6 m=1 b=0
ITEST 0 rtest dc 1u ac 1

.control
set wr_vecnames
set wr_singlescale
set sqrnoise
set filetype=ascii
save rfp rfn ifp ifn vdd#branch xdut.xcore.vgrf xdut.xcore.xp xdut.xcore.xn rtest

* three-phase conversion gain, as in the gain bench
foreach phase 0 120 240
  alterparam rfphase = $phase
  reset
  tran 10p 60n 0 10p
  wrdata nf_tran_{$phase}.txt v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.xcore.vgrf)
  destroy all
end

* LO held from here on, at its low level first
alterparam rfphase = 0
alterparam lohigh = 0.6
reset

* lone resistor: its resistance from the test current, then its noise
op
let rtest_ohm = v(rtest) / 1u
wrdata nf_rtest_op.txt rtest_ohm
destroy all
noise v(rtest) itest lin 1 2meg 2meg
wrdata nf_rtest_noise.txt onoise_spectrum
destroy all

* held-LO carry of the gain from 10 kHz to the 2 MHz IF
ac lin 1 10k 10k
let gain_re = real(v(ifp, ifn) / v(rfp, rfn))
let gain_im = imag(v(ifp, ifn) / v(rfp, rfn))
wrdata nf_ac_ref.txt gain_re gain_im
ac lin 1 2meg 2meg
let gain_re = real(v(ifp, ifn) / v(rfp, rfn))
let gain_im = imag(v(ifp, ifn) / v(rfp, rfn))
wrdata nf_ac_if.txt gain_re gain_im
destroy all

* RF side: pins to X+/X- at 5.8 GHz, and the noise there with each device's share
ac lin 1 5.8g 5.8g
let gain_re = real(v(xdut.xcore.xp, xdut.xcore.xn) / v(rfp, rfn))
let gain_im = imag(v(xdut.xcore.xp, xdut.xcore.xn) / v(rfp, rfn))
wrdata nf_rf_gain.txt gain_re gain_im
destroy all
noise v(xdut.xcore.xp, xdut.xcore.xn) vrfp lin 1 5.8g 5.8g 1
write nf_rf_noise.raw
destroy all

* switch, load and IF side: LO frozen, output noise at the 2 MHz IF with each device's share
* The 16 evenly spaced instants of one LO period hold six distinct levels, so each level
* runs once and the post script weights it by its count.
foreach level 0.6 0.6828 0.8586 0.9414 1.1172 1.2
  alterparam lolow = $level
  alterparam lohigh = $level
  reset
  noise v(ifp, ifn) vrfp lin 1 2meg 2meg 1
  write nf_if_noise_{$level}.raw
  destroy all
end
.endc
.end
