lobmix 1 dB compression: zero-IF gain over a rising RF amplitude, low range
.param flo=5.8g frf=5.8g ampl=10m rfphase=0
.param rfdelay={rfphase > 0 ? (1 - rfphase/360)/frf : 0} hirange=0
.include benches/fixture.inc
.include benches/lo_square.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

VRFP rfsp 0 sin(0 {ampl/2} {frf} {rfdelay})
VRFN rfsn 0 sin(0 {-ampl/2} {frf} {rfdelay})

.control
set wr_vecnames
set wr_singlescale
save rfp rfn ifp ifn vdd#branch xdut.xcore.vgrf

* peak differential amplitude at the source, mV
foreach step 10 120 160 220
  alterparam ampl = {$step}m
  foreach phase 0 120 240
    alterparam rfphase = $phase
    reset
    tran 10p 60n 0 10p
    wrdata p1db_{$step}_{$phase}.txt v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.xcore.vgrf)
    destroy all
  end
end
.endc
.end
