lobmix LO edges and levels: the lo bench with the X nodes averaged over its window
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
save rfp rfn xdut.xcore.vgrf lop lon xdut.xcore.logp xdut.xcore.logn xdut.xcore.xp xdut.xcore.xn
tran 1p 2n 0 1p
wrdata lo_tran.txt v(rfp) v(rfn) v(xdut.xcore.vgrf) v(lop) v(lon) v(xdut.xcore.logp) v(xdut.xcore.logn)
* X nodes over the last 1 ns, the window of the edge figures
meas tran vxp avg v(xdut.xcore.xp) from=1n to=2n
meas tran vxn avg v(xdut.xcore.xn) from=1n to=2n
echo "vxp_v = $&vxp"
echo "vxn_v = $&vxn"
.endc
.end
