lobmix start-up: supply ramped from 0 V, LO and RF idle, high range
.param ramp_us=1 hirange=1
.csparam tstop={ramp_us*1u + 15u}
.include benches/fixture.inc

* The dc value serves the reference operating point, the PWL the ramp from 0 V.
VDD vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})

xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

* IDLE LO AND RF
VLO los 0 0.9
RLOP los lop 50
RLON los lon 50
VRFP rfsp 0 0
VRFN rfsn 0 0

.control
set wr_vecnames
set wr_singlescale
save vdd vdd#branch xdut.xcore.vbn xdut.xcore.vbp xdut.xcore.vgrf xdut.xcore.xp xdut.xcore.xn xdut.xcore.mp xdut.xcore.mn ifp ifn

* reference: the working channel's operating point at full supply
op
wrdata startup_op.txt v(vdd) i(vdd) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vgrf) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.mp) v(xdut.xcore.mn) v(ifp) v(ifn)
destroy all

* uic: every node starts at 0 V, as the channel does at power-up
tran 2n $&tstop 0 5n uic
wrdata startup_tran.txt v(vdd) i(vdd) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vgrf) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.mp) v(xdut.xcore.mn) v(ifp) v(ifn)
.endc
.end
