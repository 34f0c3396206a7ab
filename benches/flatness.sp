lobmix gain flatness: zero-IF gain at the band edges and centre, high range
.param flo=5.8g frf=5.8g ampl=5m rfphase=0
.param rfdelay={rfphase > 0 ? (1 - rfphase/360)/frf : 0} hirange=1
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

foreach tag 5725 5800 5875
  alterparam flo = {$tag}e6
  alterparam frf = {$tag}e6
  foreach phase 0 120 240
    alterparam rfphase = $phase
    reset
    tran 10p 50n 0 10p
    wrdata flat_{$tag}_{$phase}.txt v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.xcore.vgrf)
    destroy all
  end
end
.endc
.end
