lobmix output offset: LO running, RF source at zero, one mismatch sample a run
.param flo=5.8g hirange=1
.include benches/fixture.inc
.include benches/lo_square.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

VRFP rfsp 0 0
VRFN rfsn 0 0

.control
set wr_vecnames
set wr_singlescale
save rfp rfn ifp ifn vdd#branch xdut.xcore.vgrf
tran 10p 60n 0 10p
wrdata offset_tran.txt v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.xcore.vgrf)
.endc
.end
