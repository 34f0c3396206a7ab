lobmix mixer core currents at the operating point, LO held, for the strap table
.param flo=5.8g hirange=1
.include benches/fixture.inc
.include benches/lo_square.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

VRFP rfsp 0 0
VRFN rfsn 0 0

.control
op
* Device currents need the schematic (signoff sim --schematic), because extraction renumbers devices.
let gm1 = 1e3 * @n.xdut.xcore.xmix.xm1.nsg13_lv_nmos[ids]
let gm2 = 1e3 * @n.xdut.xcore.xmix.xm2.nsg13_lv_nmos[ids]
let sw3 = 1e3 * @n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[ids]
let sw4 = 1e3 * @n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[ids]
let sw5 = 1e3 * @n.xdut.xcore.xmix.xm5.nsg13_lv_nmos[ids]
let sw6 = 1e3 * @n.xdut.xcore.xmix.xm6.nsg13_lv_nmos[ids]
let bl7 = 1e3 * @n.xdut.xcore.xmix.xm7.nsg13_lv_pmos[ids]
let bl8 = 1e3 * @n.xdut.xcore.xmix.xm8.nsg13_lv_pmos[ids]
echo "gm1_ma = $&gm1"
echo "gm2_ma = $&gm2"
echo "sw3_ma = $&sw3"
echo "sw4_ma = $&sw4"
echo "sw5_ma = $&sw5"
echo "sw6_ma = $&sw6"
echo "bl7_ma = $&bl7"
echo "bl8_ma = $&bl8"
let vx = v(xdut.xcore.xp)
let vm = v(xdut.xcore.mp)
echo "vxp_v = $&vx"
echo "vmp_v = $&vm"
.endc
.end
