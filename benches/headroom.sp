lobmix headroom: saturation margins at 60 mV RF in the low range, switch current, range switch drive
.param flo=5.8g frf=5.8g ampl=60m rfphase=0 hirange=0
.param rfdelay={rfphase > 0 ? (1 - rfphase/360)/frf : 0}
.include benches/fixture.inc
.include benches/lo_square.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

* The zero-IF output, and with it the swing at the switch drains, goes with the RF phase.
* Three phases 120 degrees apart bring one run within 30 degrees of the largest swing.
VRFP rfsp 0 sin(0 {ampl/2} {frf} {rfdelay})
VRFN rfsn 0 sin(0 {-ampl/2} {frf} {rfdelay})

.control
set wr_vecnames
set wr_singlescale

* device operating points over the LO cycle with the low range's largest IF swing
* The saves follow each reset: saved device parameters from before a reset come back from
* the wrong instances.
foreach phase 0 120 240
  alterparam rfphase = $phase
  reset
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
  wrdata headroom_tran_{$phase}.txt v(rfp) v(rfn) v(xdut.xcore.vgrf) v(xdut.xcore.mp) v(xdut.xcore.mn) @n.xdut.xcore.xmix.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm4.nsg13_lv_nmos[ids] @n.xdut.xcore.xmix.xm5.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm5.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm5.nsg13_lv_nmos[ids] @n.xdut.xcore.xmix.xm6.nsg13_lv_nmos[vds] @n.xdut.xcore.xmix.xm6.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmix.xm6.nsg13_lv_nmos[ids] @n.xdut.xcore.xmix.xm7.nsg13_lv_pmos[vds] @n.xdut.xcore.xmix.xm7.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmix.xm8.nsg13_lv_pmos[vds] @n.xdut.xcore.xmix.xm8.nsg13_lv_pmos[vdss] @n.xdut.xcore.xif.xhalfp.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfp.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xif.xhalfp.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfp.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.xif.xhalfp.xm5.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfp.xm5.nsg13_lv_nmos[vdss] @n.xdut.xcore.xif.xhalfn.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfn.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xif.xhalfn.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfn.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.xif.xhalfn.xm5.nsg13_lv_nmos[vds] @n.xdut.xcore.xif.xhalfn.xm5.nsg13_lv_nmos[vdss]
  destroy all
end

* range switch on, high range
alterparam rfphase = 0
alterparam hirange = 1
reset
op
let range_vgs = @n.xdut.xcore.xif.xhalfp.xmr.nsg13_lv_pmos[vgs]
let range_vth = @n.xdut.xcore.xif.xhalfp.xmr.nsg13_lv_pmos[vth]
let range_gds = @n.xdut.xcore.xif.xhalfp.xmr.nsg13_lv_pmos[gds]
wrdata headroom_range.txt range_vgs range_vth range_gds
.endc
.end
