lobmix LO edges: rise and fall at the switch gates, gate common-mode dip, LO pin edges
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
save rfp rfn xdut.xcore.vgrf lop lon xdut.xcore.logp xdut.xcore.logn
tran 1p 2n 0 1p
wrdata lo_tran.txt v(rfp) v(rfn) v(xdut.xcore.vgrf) v(lop) v(lon) v(xdut.xcore.logp) v(xdut.xcore.logn)
.endc
.end
