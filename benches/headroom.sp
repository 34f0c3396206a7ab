lobmix headroom: saturation margins at 60 mV RF in the low range, switch current, range switch drive
.param flo=5.8g frf=5.8g ampl=60m hirange=0
.include benches/fixture.inc
.include benches/lo_square.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

VRFP rfsp 0 sin(0 {ampl/2} {frf} 0)
VRFN rfsn 0 sin(0 {-ampl/2} {frf} 0)

.control
set wr_vecnames
set wr_singlescale

* device operating points over the LO cycle with the low range's largest IF swing
save rfp rfn xdut.xcore.vgrf xdut.xcore.mp xdut.xcore.mn
save @n.xdut.xcore.xmix.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm1.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xmix.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm2.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xmix.xm5.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm5.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm5.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xmix.xm6.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm6.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm6.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xmix.xm7.nsg13_lv_pmos[vds] @n.xdut.xcore.xmix.xm7.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xmix.xm8.nsg13_lv_pmos[vds] @n.xdut.xcore.xmix.xm8.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xif.xhalfp.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfp.xm1.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xif.xhalfp.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfp.xm2.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xif.xhalfp.xm5.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfp.xm5.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xif.xhalfn.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfn.xm1.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xif.xhalfn.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfn.xm2.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xif.xhalfn.xm5.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfn.xm5.nsg13_lv_nmos[vdss]
tran 2p 60n 0 2p
wrdata headroom_tran.txt v(rfp) v(rfn) v(xdut.xcore.vgrf) v(xdut.xcore.mp) v(xdut.xcore.mn) @n.xdut.xcore.xmix.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[ids] @n.xdut.xcore.xmix.xm5.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm5.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm5.nsg13_lv_nmos[ids] @n.xdut.xcore.xmix.xm6.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm6.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm6.nsg13_lv_nmos[ids] @n.xdut.xcore.xmix.xm7.nsg13_lv_pmos[vds] @n.xdut.xcore.xmix.xm7.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmix.xm8.nsg13_lv_pmos[vds] @n.xdut.xcore.xmix.xm8.nsg13_lv_pmos[vdss] @n.xdut.xcore.xif.xhalfp.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfp.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xif.xhalfp.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfp.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.xif.xhalfp.xm5.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfp.xm5.nsg13_lv_nmos[vdss] @n.xdut.xcore.xif.xhalfn.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfn.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xif.xhalfn.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfn.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.xif.xhalfn.xm5.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfn.xm5.nsg13_lv_nmos[vdss]
destroy all

* range switch on, high range
alterparam hirange = 1
reset
op
let range_vgs = @n.xdut.xcore.xif.xhalfp.xmr.nsg13_lv_pmos[vgs]
let range_vth = @n.xdut.xcore.xif.xhalfp.xmr.nsg13_lv_pmos[vth]
let range_gds = @n.xdut.xcore.xif.xhalfp.xmr.nsg13_lv_pmos[gds]
wrdata headroom_range.txt range_vgs range_vth range_gds
.endc
.end
