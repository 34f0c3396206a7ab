lobmix noise figure: an estimate from .noise at frozen LO phases, high range
.param flo=5.8g frf=5.8g ampl=5m rfphase=0 hirange=1
.param rfdelay={rfphase > 0 ? (1 - rfphase/360)/frf : 0}
.include benches/fixture.inc
.include benches/lo_square.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

* RF at the LO frequency, 5 mV peak differential at the pins, as in the gain bench
VRFP rfsp 0 dc 0 ac 0.5 sin(0 {ampl/2} {frf} {rfdelay})
VRFN rfsn 0 dc 0 ac 0.5 180 sin(0 {-ampl/2} {frf} {rfdelay})

.control
set wr_vecnames
set wr_singlescale
set sqrnoise
set filetype=ascii
save rfp rfn ifp ifn vdd#branch xdut.xcore.vgrf xdut.xcore.xp xdut.xcore.xn

* three-phase conversion gain, as in the gain bench
foreach phase 0 120 240
  alterparam rfphase = $phase
  reset
  tran 10p 60n 0 10p
  wrdata nf_tran_{$phase}.txt v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.xcore.vgrf)
  destroy all
end

* LO held from here on, at the level of t = 0
* The LO sources are the gain bench's. Writing them with parameters made the transient's
* operating point fail at ss_cold, so they stay literal and the frozen levels below set
* their dc values.
alterparam rfphase = 0
reset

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
* LOP is held at the levels of the bench's LO waveform at 16 evenly spaced instants of one
* period, and LON mirrors it about 0.9 V. The 16 instants hold six distinct levels, so each
* level runs once and the post script weights it by its count.
foreach level 0.6 0.6828 0.8586 0.9414 1.1172 1.2
  let lon_level = 1.8 - $level
  alter @vlop[dc] = $level
  alter @vlon[dc] = $&lon_level
  noise v(ifp, ifn) vrfp lin 1 2meg 2meg 1
  write nf_if_noise_{$level}.raw
  destroy all
end
.endc
.end
