lobmix headroom: saturation margins at 60 mV RF in the low range, switch current, range switch drive, bleed servo, IF amplifier and CMFB
.param flo=5.8g frf=5.8g ampl=60m rfphase=0 hirange=0
.param rfdelay={rfphase > 0 ? (1 - rfphase/360)/frf : 0}
.include benches/fixture.inc
.include benches/lo_square.inc
.include benches/probes.inc
.include benches/probes_lobuf.inc

VDD vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn range lobmix

* The zero-IF output, and with it the swing at the switch drains, goes with the RF phase.
* Three phases 120 degrees apart bring one run within 30 degrees of the largest swing.
VRFP rfsp 0 sin(0 {ampl/2} {frf} {rfdelay})
VRFN rfsn 0 sin(0 {-ampl/2} {frf} {rfdelay})

* NET COPIES
* Bench-side sources copy the channel's labelled nets for the probes and draw nothing from it.
BRFP c_rfp 0 V = v(rfp)
BRFN c_rfn 0 V = v(rfn)
BXP c_xp 0 V = v(xdut.xcore.xp)
BXN c_xn 0 V = v(xdut.xcore.xn)
BMP c_mp 0 V = v(xdut.xcore.mp)
BMN c_mn 0 V = v(xdut.xcore.mn)
BLOGP c_logp 0 V = v(xdut.xcore.logp)
BLOGN c_logn 0 V = v(xdut.xcore.logn)
BCTP c_ctp 0 V = v(xdut.xcore.ctp)
BCTN c_ctn 0 V = v(xdut.xcore.ctn)
BBLEED c_bleed_gate 0 V = v(xdut.xcore.bleed_gate)
BVDD c_vdd 0 V = v(vdd)
BVREFM c_vref_m 0 V = v(xdut.xcore.vref_m)
BVBN c_vbn 0 V = v(xdut.xcore.vbn)
BVBP c_vbp 0 V = v(xdut.xcore.vbp)
BSENSE c_sense 0 V = v(xdut.xcore.xservo.sense)
BSENSESHIFT c_sense_shift 0 V = v(xdut.xcore.xservo.sense_shift)
BREFSHIFT c_reference_shift 0 V = v(xdut.xcore.xservo.reference_shift)
BTAIL c_servo_tail 0 V = v(xdut.xcore.xservo.servo_tail)
BMIRROR c_servo_mirror 0 V = v(xdut.xcore.xservo.servo_mirror)
BBI c_bi 0 V = v(xdut.bi)
BDRIVER c_driver_source 0 V = v(xdut.xcore.xservo.driver_source)

* MIXER PROBES
XPGM1 c_xp c_rfp 0 0 probe_gm
XPGM2 c_xn c_rfn 0 0 probe_gm
XPSW3 c_mp c_logp c_xp 0 probe_switch
XPSW4 c_mn c_logn c_xp 0 probe_switch
XPSW5 c_mp c_logn c_xn 0 probe_switch
XPSW6 c_mn c_logp c_xn 0 probe_switch
XPBL7 c_ctp c_bleed_gate c_vdd c_vdd probe_bleed
XPBL8 c_ctn c_bleed_gate c_vdd c_vdd probe_bleed

* SERVO PROBES
* bo and bi are one net (bi) in the channel.
XPSV11 c_vdd c_sense c_sense_shift 0 probe_servo_follower
XPSV12 c_vdd c_vref_m c_reference_shift 0 probe_servo_follower
XPSV13 c_sense_shift c_vbn 0 0 probe_servo_sink
XPSV14 c_reference_shift c_vbn 0 0 probe_servo_sink
XPSV15 c_servo_tail c_vbp c_vdd c_vdd probe_servo_tail
XPSV16 c_servo_mirror c_reference_shift c_servo_tail c_servo_tail probe_servo_pair
XPSV17 c_bi c_sense_shift c_servo_tail c_servo_tail probe_servo_pair
XPSV18 c_servo_mirror c_servo_mirror 0 0 probe_servo_mirror
XPSV19 c_bi c_servo_mirror 0 0 probe_servo_mirror
XPSV10 c_bleed_gate c_bi c_driver_source 0 probe_servo_driver
XPSV9 c_bleed_gate c_bleed_gate c_vdd c_vdd probe_servo_diode

* LO BUFFER PROBES
* Copies of every lobmix_lobuf device that has a region to keep, driven from the buffer's labelled
* nets (to and ti are one net, ti, and co and ci are one net, ci, in the channel).
BLB_TAIL c_lb_tail 0 V = v(xdut.xcore.xlobuf.tail)
BLB_TG c_lb_tg 0 V = v(xdut.xcore.xlobuf.tg)
BLB_LOTOP c_lb_lotop 0 V = v(xdut.xcore.xlobuf.lotop)
BLB_RTOP c_lb_rtop 0 V = v(xdut.xcore.xlobuf.rtop)
BLB_LEVEL_TAIL c_lb_level_tail 0 V = v(xdut.xcore.xlobuf.level_tail)
BLB_REPLICA c_lb_replica 0 V = v(xdut.xcore.xlobuf.replica)
BLB_REPLICA_TAIL c_lb_replica_tail 0 V = v(xdut.xcore.xlobuf.replica_tail)
BLB_RX c_lb_rx 0 V = v(xdut.xcore.xlobuf.rx)
BLB_OTA_MIRROR c_lb_ota_mirror 0 V = v(xdut.xcore.xlobuf.ota_mirror)
BLB_OTA_TAIL c_lb_ota_tail 0 V = v(xdut.xcore.xlobuf.ota_tail)
BLB_VBP2 c_lb_vbp2 0 V = v(xdut.xcore.xlobuf.vbp2)
BLB_OTA2_TAIL c_lb_ota2_tail 0 V = v(xdut.xcore.xlobuf.ota2_tail)
BLB_OTA2_MIRROR c_lb_ota2_mirror 0 V = v(xdut.xcore.xlobuf.ota2_mirror)
BLB_VK c_lb_vk 0 V = v(xdut.xcore.xlobuf.vk)
BLB_TI c_lb_ti 0 V = v(xdut.ti)
BLB_CI c_lb_ci 0 V = v(xdut.ci)
BLB_VREF_LO c_lb_vref_lo 0 V = v(xdut.xcore.vref_lo)
XPLB3 c_lb_tail c_lb_tg 0 0 probe_lobuf_m3
XPLB5 c_lb_replica_tail c_lb_tg 0 0 probe_lobuf_m5
XPLB13 c_lb_level_tail c_lb_tg 0 0 probe_lobuf_m13
XPLB15 c_lb_rx c_lb_tg 0 0 probe_lobuf_m15
XPLB6 c_lb_ota_mirror c_lb_replica c_lb_ota_tail 0 probe_lobuf_m6
XPLB7 c_lb_ti c_lb_vref_lo c_lb_ota_tail 0 probe_lobuf_m7
XPLB8 c_lb_ota_mirror c_lb_ota_mirror c_vdd c_vdd probe_lobuf_m8
XPLB9 c_lb_ti c_lb_ota_mirror c_vdd c_vdd probe_lobuf_m9
XPLB10 c_lb_ota_tail c_vbn 0 0 probe_lobuf_m10
XPLB16 c_vdd c_lb_ti c_lb_tg 0 probe_lobuf_m16
XPLB14 c_vdd c_lb_rtop c_lb_rx 0 probe_lobuf_m14
XPLB18 c_lb_vbp2 c_lb_vbp2 c_vdd c_vdd probe_lobuf_m18
XPLB19 c_lb_vbp2 c_vbn 0 0 probe_lobuf_m19
XPLB20 c_lb_ota2_tail c_lb_vbp2 c_vdd c_vdd probe_lobuf_m20
XPLB21 c_lb_ota2_mirror c_lb_rx c_lb_ota2_tail c_lb_ota2_tail probe_lobuf_m21
XPLB22 c_lb_ci c_lb_vk c_lb_ota2_tail c_lb_ota2_tail probe_lobuf_m22
XPLB23 c_lb_ota2_mirror c_lb_ota2_mirror 0 0 probe_lobuf_m23
XPLB24 c_lb_ci c_lb_ota2_mirror 0 0 probe_lobuf_m24
XPLB11 c_lb_lotop c_lb_ci c_vdd c_vdd probe_lobuf_m11
XPLB12 c_lb_rtop c_lb_ci c_vdd c_vdd probe_lobuf_m12

* IF AMPLIFIER AND CMFB NET COPIES
BIF_XHALFP_MIRROR c_if_xhalfp_mirror 0 V = v(xdut.xcore.xif.xhalfp.mirror)
BIF_XHALFP_VG c_if_xhalfp_vg 0 V = v(xdut.xcore.xif.xhalfp.vg)
BIF_XHALFP_TAIL c_if_xhalfp_tail 0 V = v(xdut.xcore.xif.xhalfp.tail)
BIF_XHALFP_STAGE1 c_if_xhalfp_stage1 0 V = v(xdut.xcore.xif.xhalfp.stage1)
BIF_VR c_if_vr 0 V = v(xdut.vr)
BIF_VBN c_if_vbn 0 V = v(xdut.xcore.vbn)
BIF_XHALFN_MIRROR c_if_xhalfn_mirror 0 V = v(xdut.xcore.xif.xhalfn.mirror)
BIF_XHALFN_VG c_if_xhalfn_vg 0 V = v(xdut.xcore.xif.xhalfn.vg)
BIF_XHALFN_TAIL c_if_xhalfn_tail 0 V = v(xdut.xcore.xif.xhalfn.tail)
BIF_XHALFN_STAGE1 c_if_xhalfn_stage1 0 V = v(xdut.xcore.xif.xhalfn.stage1)
BIF_XHALFP_RANGE_DRAIN c_if_xhalfp_range_drain 0 V = v(xdut.xcore.xif.xhalfp.range_drain)
BIF_RNG_B c_if_rng_b 0 V = v(xdut.xcore.rng_b)
BIF_MP c_if_mp 0 V = v(xdut.xcore.mp)
BIF_XHALFN_RANGE_DRAIN c_if_xhalfn_range_drain 0 V = v(xdut.xcore.xif.xhalfn.range_drain)
BIF_MN c_if_mn 0 V = v(xdut.xcore.mn)
BIF_XCMFB_MIRROR c_if_xcmfb_mirror 0 V = v(xdut.xcore.xif.xcmfb.mirror)
BIF_VREF_CM c_if_vref_cm 0 V = v(xdut.xcore.vref_cm)
BIF_XCMFB_REFERENCE_SOURCE c_if_xcmfb_reference_source 0 V = v(xdut.xcore.xif.xcmfb.reference_source)
BIF_XCMFB_SENSE c_if_xcmfb_sense 0 V = v(xdut.xcore.xif.xcmfb.sense)
BIF_XCMFB_SENSE_SOURCE c_if_xcmfb_sense_source 0 V = v(xdut.xcore.xif.xcmfb.sense_source)
BIF_XCMFB_LOAD c_if_xcmfb_load 0 V = v(xdut.xcore.xif.xcmfb.load)

* IF AMPLIFIER AND CMFB PROBES
* The range PMOS sits in its own well at m, so its probe's bulk is the copy of m.
XPIF1P c_if_xhalfp_mirror c_if_xhalfp_vg c_if_xhalfp_tail 0 probe_if_input
XPIF2P c_if_xhalfp_stage1 c_if_vr c_if_xhalfp_tail 0 probe_if_input
XPIF5P c_if_xhalfp_tail c_if_vbn 0 0 probe_if_tail
XPIF1N c_if_xhalfn_mirror c_if_xhalfn_vg c_if_xhalfn_tail 0 probe_if_input
XPIF2N c_if_xhalfn_stage1 c_if_vr c_if_xhalfn_tail 0 probe_if_input
XPIF5N c_if_xhalfn_tail c_if_vbn 0 0 probe_if_tail
XPIFRP c_if_xhalfp_range_drain c_if_rng_b c_if_mp c_if_mp probe_range
XPIFRN c_if_xhalfn_range_drain c_if_rng_b c_if_mn c_if_mn probe_range
XPCM1 c_if_xcmfb_mirror c_if_vref_cm c_if_xcmfb_reference_source 0 probe_cmfb_pair
XPCM2 c_if_vr c_if_xcmfb_sense c_if_xcmfb_sense_source 0 probe_cmfb_pair
XPCM3 c_if_xcmfb_load c_if_xcmfb_mirror c_vdd c_vdd probe_cmfb_load
XPCM4 c_if_vr c_if_xcmfb_mirror c_vdd c_vdd probe_cmfb_load
XPCM5 c_if_xcmfb_reference_source c_if_vbn 0 0 probe_cmfb_tail
XPCM6 c_if_xcmfb_sense_source c_if_vbn 0 0 probe_cmfb_tail

.control
set wr_vecnames
set wr_singlescale

* operating points over the LO cycle with the low range's largest IF swing
* The saves follow each reset: saved device parameters from before a reset come back from
* the wrong instances.
foreach phase 0 120 240
  alterparam rfphase = $phase
  reset
  save rfp rfn vdd xdut.xcore.vgrf xdut.xcore.xp xdut.xcore.xn xdut.xcore.mp xdut.xcore.mn
  save xdut.xcore.logp xdut.xcore.logn xdut.xcore.ctp xdut.xcore.ctn xdut.xcore.bleed_gate
  save @n.xpgm1.xm.nsg13_lv_nmos[vds] @n.xpgm1.xm.nsg13_lv_nmos[vgs] @n.xpgm1.xm.nsg13_lv_nmos[vdss]
  save @n.xpgm2.xm.nsg13_lv_nmos[vds] @n.xpgm2.xm.nsg13_lv_nmos[vgs] @n.xpgm2.xm.nsg13_lv_nmos[vdss]
  save @n.xpsw3.xm.nsg13_lv_nmos[vds] @n.xpsw3.xm.nsg13_lv_nmos[vgs] @n.xpsw3.xm.nsg13_lv_nmos[vdss] @n.xpsw3.xm.nsg13_lv_nmos[ids]
  save @n.xpsw4.xm.nsg13_lv_nmos[vds] @n.xpsw4.xm.nsg13_lv_nmos[vgs] @n.xpsw4.xm.nsg13_lv_nmos[vdss] @n.xpsw4.xm.nsg13_lv_nmos[ids]
  save @n.xpsw5.xm.nsg13_lv_nmos[vds] @n.xpsw5.xm.nsg13_lv_nmos[vgs] @n.xpsw5.xm.nsg13_lv_nmos[vdss] @n.xpsw5.xm.nsg13_lv_nmos[ids]
  save @n.xpsw6.xm.nsg13_lv_nmos[vds] @n.xpsw6.xm.nsg13_lv_nmos[vgs] @n.xpsw6.xm.nsg13_lv_nmos[vdss] @n.xpsw6.xm.nsg13_lv_nmos[ids]
  save @n.xpbl7.xm.nsg13_lv_pmos[vds] @n.xpbl7.xm.nsg13_lv_pmos[vgs] @n.xpbl7.xm.nsg13_lv_pmos[vdss]
  save @n.xpbl8.xm.nsg13_lv_pmos[vds] @n.xpbl8.xm.nsg13_lv_pmos[vgs] @n.xpbl8.xm.nsg13_lv_pmos[vdss]
  save xdut.xcore.vref_m xdut.xcore.vbn xdut.xcore.vbp xdut.xcore.xservo.sense xdut.xcore.xservo.sense_shift xdut.xcore.xservo.reference_shift
  save xdut.xcore.xservo.servo_tail xdut.xcore.xservo.servo_mirror xdut.bi xdut.xcore.xservo.driver_source
  save @n.xpsv11.xm.nsg13_lv_nmos[vds] @n.xpsv11.xm.nsg13_lv_nmos[vgs] @n.xpsv11.xm.nsg13_lv_nmos[vdss] @n.xpsv11.xm.nsg13_lv_nmos[ids]
  save @n.xpsv12.xm.nsg13_lv_nmos[vds] @n.xpsv12.xm.nsg13_lv_nmos[vgs] @n.xpsv12.xm.nsg13_lv_nmos[vdss] @n.xpsv12.xm.nsg13_lv_nmos[ids]
  save @n.xpsv13.xm.nsg13_lv_nmos[vds] @n.xpsv13.xm.nsg13_lv_nmos[vgs] @n.xpsv13.xm.nsg13_lv_nmos[vdss] @n.xpsv13.xm.nsg13_lv_nmos[ids]
  save @n.xpsv14.xm.nsg13_lv_nmos[vds] @n.xpsv14.xm.nsg13_lv_nmos[vgs] @n.xpsv14.xm.nsg13_lv_nmos[vdss] @n.xpsv14.xm.nsg13_lv_nmos[ids]
  save @n.xpsv15.xm.nsg13_lv_pmos[vds] @n.xpsv15.xm.nsg13_lv_pmos[vgs] @n.xpsv15.xm.nsg13_lv_pmos[vdss] @n.xpsv15.xm.nsg13_lv_pmos[ids]
  save @n.xpsv16.xm.nsg13_lv_pmos[vds] @n.xpsv16.xm.nsg13_lv_pmos[vgs] @n.xpsv16.xm.nsg13_lv_pmos[vdss] @n.xpsv16.xm.nsg13_lv_pmos[ids]
  save @n.xpsv17.xm.nsg13_lv_pmos[vds] @n.xpsv17.xm.nsg13_lv_pmos[vgs] @n.xpsv17.xm.nsg13_lv_pmos[vdss] @n.xpsv17.xm.nsg13_lv_pmos[ids]
  save @n.xpsv18.xm.nsg13_lv_nmos[vds] @n.xpsv18.xm.nsg13_lv_nmos[vgs] @n.xpsv18.xm.nsg13_lv_nmos[vdss] @n.xpsv18.xm.nsg13_lv_nmos[ids]
  save @n.xpsv19.xm.nsg13_lv_nmos[vds] @n.xpsv19.xm.nsg13_lv_nmos[vgs] @n.xpsv19.xm.nsg13_lv_nmos[vdss] @n.xpsv19.xm.nsg13_lv_nmos[ids]
  save @n.xpsv10.xm.nsg13_lv_nmos[vds] @n.xpsv10.xm.nsg13_lv_nmos[vgs] @n.xpsv10.xm.nsg13_lv_nmos[vdss] @n.xpsv10.xm.nsg13_lv_nmos[ids]
  save @n.xpsv9.xm.nsg13_lv_pmos[vds] @n.xpsv9.xm.nsg13_lv_pmos[vgs] @n.xpsv9.xm.nsg13_lv_pmos[vdss] @n.xpsv9.xm.nsg13_lv_pmos[ids]
  save xdut.xcore.xlobuf.tail xdut.xcore.xlobuf.tg xdut.xcore.xlobuf.lotop xdut.xcore.xlobuf.rtop xdut.xcore.xlobuf.level_tail xdut.xcore.xlobuf.replica xdut.xcore.xlobuf.replica_tail xdut.xcore.xlobuf.rx xdut.xcore.xlobuf.ota_mirror xdut.xcore.xlobuf.ota_tail xdut.xcore.xlobuf.vbp2 xdut.xcore.xlobuf.ota2_tail xdut.xcore.xlobuf.ota2_mirror xdut.xcore.xlobuf.vk xdut.ti xdut.ci xdut.xcore.vref_lo
  save @n.xplb3.xm.nsg13_lv_nmos[vds] @n.xplb3.xm.nsg13_lv_nmos[vgs] @n.xplb3.xm.nsg13_lv_nmos[vdss] @n.xplb5.xm.nsg13_lv_nmos[vds] @n.xplb5.xm.nsg13_lv_nmos[vgs] @n.xplb5.xm.nsg13_lv_nmos[vdss] @n.xplb13.xm.nsg13_lv_nmos[vds] @n.xplb13.xm.nsg13_lv_nmos[vgs] @n.xplb13.xm.nsg13_lv_nmos[vdss] @n.xplb15.xm.nsg13_lv_nmos[vds] @n.xplb15.xm.nsg13_lv_nmos[vgs] @n.xplb15.xm.nsg13_lv_nmos[vdss] @n.xplb6.xm.nsg13_lv_nmos[vds] @n.xplb6.xm.nsg13_lv_nmos[vgs] @n.xplb6.xm.nsg13_lv_nmos[vdss] @n.xplb7.xm.nsg13_lv_nmos[vds] @n.xplb7.xm.nsg13_lv_nmos[vgs] @n.xplb7.xm.nsg13_lv_nmos[vdss] @n.xplb8.xm.nsg13_lv_pmos[vds] @n.xplb8.xm.nsg13_lv_pmos[vgs] @n.xplb8.xm.nsg13_lv_pmos[vdss] @n.xplb9.xm.nsg13_lv_pmos[vds] @n.xplb9.xm.nsg13_lv_pmos[vgs] @n.xplb9.xm.nsg13_lv_pmos[vdss] @n.xplb10.xm.nsg13_lv_nmos[vds] @n.xplb10.xm.nsg13_lv_nmos[vgs] @n.xplb10.xm.nsg13_lv_nmos[vdss] @n.xplb16.xm.nsg13_lv_nmos[vds] @n.xplb16.xm.nsg13_lv_nmos[vgs] @n.xplb16.xm.nsg13_lv_nmos[vdss] @n.xplb14.xm.nsg13_lv_nmos[vds] @n.xplb14.xm.nsg13_lv_nmos[vgs] @n.xplb14.xm.nsg13_lv_nmos[vdss] @n.xplb18.xm.nsg13_lv_pmos[vds] @n.xplb18.xm.nsg13_lv_pmos[vgs] @n.xplb18.xm.nsg13_lv_pmos[vdss] @n.xplb19.xm.nsg13_lv_nmos[vds] @n.xplb19.xm.nsg13_lv_nmos[vgs] @n.xplb19.xm.nsg13_lv_nmos[vdss] @n.xplb20.xm.nsg13_lv_pmos[vds] @n.xplb20.xm.nsg13_lv_pmos[vgs] @n.xplb20.xm.nsg13_lv_pmos[vdss] @n.xplb21.xm.nsg13_lv_pmos[vds] @n.xplb21.xm.nsg13_lv_pmos[vgs] @n.xplb21.xm.nsg13_lv_pmos[vdss] @n.xplb22.xm.nsg13_lv_pmos[vds] @n.xplb22.xm.nsg13_lv_pmos[vgs] @n.xplb22.xm.nsg13_lv_pmos[vdss] @n.xplb23.xm.nsg13_lv_nmos[vds] @n.xplb23.xm.nsg13_lv_nmos[vgs] @n.xplb23.xm.nsg13_lv_nmos[vdss] @n.xplb24.xm.nsg13_lv_nmos[vds] @n.xplb24.xm.nsg13_lv_nmos[vgs] @n.xplb24.xm.nsg13_lv_nmos[vdss] @n.xplb11.xm.nsg13_lv_pmos[vds] @n.xplb11.xm.nsg13_lv_pmos[vgs] @n.xplb11.xm.nsg13_lv_pmos[vdss] @n.xplb12.xm.nsg13_lv_pmos[vds] @n.xplb12.xm.nsg13_lv_pmos[vgs] @n.xplb12.xm.nsg13_lv_pmos[vdss]
  save v(xdut.xcore.xif.xhalfp.mirror) v(xdut.xcore.xif.xhalfp.vg) v(xdut.xcore.xif.xhalfp.tail) v(xdut.xcore.xif.xhalfp.stage1) v(xdut.vr) v(xdut.xcore.vbn) v(xdut.xcore.xif.xhalfn.mirror) v(xdut.xcore.xif.xhalfn.vg) v(xdut.xcore.xif.xhalfn.tail) v(xdut.xcore.xif.xhalfn.stage1) v(xdut.xcore.xif.xhalfp.range_drain)
  save v(xdut.xcore.rng_b) v(xdut.xcore.mp) v(xdut.xcore.xif.xhalfn.range_drain) v(xdut.xcore.mn) v(xdut.xcore.xif.xcmfb.mirror) v(xdut.xcore.vref_cm) v(xdut.xcore.xif.xcmfb.reference_source) v(xdut.xcore.xif.xcmfb.sense) v(xdut.xcore.xif.xcmfb.sense_source) v(xdut.xcore.xif.xcmfb.load)
  save @n.xpif1p.xm.nsg13_lv_nmos[vds] @n.xpif1p.xm.nsg13_lv_nmos[vgs] @n.xpif1p.xm.nsg13_lv_nmos[vdss]
  save @n.xpif2p.xm.nsg13_lv_nmos[vds] @n.xpif2p.xm.nsg13_lv_nmos[vgs] @n.xpif2p.xm.nsg13_lv_nmos[vdss]
  save @n.xpif5p.xm.nsg13_lv_nmos[vds] @n.xpif5p.xm.nsg13_lv_nmos[vgs] @n.xpif5p.xm.nsg13_lv_nmos[vdss]
  save @n.xpif1n.xm.nsg13_lv_nmos[vds] @n.xpif1n.xm.nsg13_lv_nmos[vgs] @n.xpif1n.xm.nsg13_lv_nmos[vdss]
  save @n.xpif2n.xm.nsg13_lv_nmos[vds] @n.xpif2n.xm.nsg13_lv_nmos[vgs] @n.xpif2n.xm.nsg13_lv_nmos[vdss]
  save @n.xpif5n.xm.nsg13_lv_nmos[vds] @n.xpif5n.xm.nsg13_lv_nmos[vgs] @n.xpif5n.xm.nsg13_lv_nmos[vdss]
  save @n.xpifrp.xm.nsg13_lv_pmos[vds] @n.xpifrp.xm.nsg13_lv_pmos[vgs] @n.xpifrp.xm.nsg13_lv_pmos[vdss]
  save @n.xpifrn.xm.nsg13_lv_pmos[vds] @n.xpifrn.xm.nsg13_lv_pmos[vgs] @n.xpifrn.xm.nsg13_lv_pmos[vdss]
  save @n.xpcm1.xm.nsg13_lv_nmos[vds] @n.xpcm1.xm.nsg13_lv_nmos[vgs] @n.xpcm1.xm.nsg13_lv_nmos[vdss]
  save @n.xpcm2.xm.nsg13_lv_nmos[vds] @n.xpcm2.xm.nsg13_lv_nmos[vgs] @n.xpcm2.xm.nsg13_lv_nmos[vdss]
  save @n.xpcm3.xm.nsg13_lv_pmos[vds] @n.xpcm3.xm.nsg13_lv_pmos[vgs] @n.xpcm3.xm.nsg13_lv_pmos[vdss]
  save @n.xpcm4.xm.nsg13_lv_pmos[vds] @n.xpcm4.xm.nsg13_lv_pmos[vgs] @n.xpcm4.xm.nsg13_lv_pmos[vdss]
  save @n.xpcm5.xm.nsg13_lv_nmos[vds] @n.xpcm5.xm.nsg13_lv_nmos[vgs] @n.xpcm5.xm.nsg13_lv_nmos[vdss]
  save @n.xpcm6.xm.nsg13_lv_nmos[vds] @n.xpcm6.xm.nsg13_lv_nmos[vgs] @n.xpcm6.xm.nsg13_lv_nmos[vdss]
  tran 2p 60n 0 2p
  wrdata headroom_lobuf_{$phase}.txt v(xdut.xcore.xlobuf.tail) v(xdut.xcore.xlobuf.tg) v(xdut.xcore.xlobuf.lotop) v(xdut.xcore.xlobuf.rtop) v(xdut.xcore.xlobuf.level_tail) v(xdut.xcore.xlobuf.replica) v(xdut.xcore.xlobuf.replica_tail) v(xdut.xcore.xlobuf.rx) v(xdut.xcore.xlobuf.ota_mirror) v(xdut.xcore.xlobuf.ota_tail) v(xdut.xcore.xlobuf.vbp2) v(xdut.xcore.xlobuf.ota2_tail) v(xdut.xcore.xlobuf.ota2_mirror) v(xdut.xcore.xlobuf.vk) v(xdut.ti) v(xdut.ci) v(xdut.xcore.vref_lo) v(xdut.xcore.vbn) v(vdd) @n.xplb3.xm.nsg13_lv_nmos[vds] @n.xplb3.xm.nsg13_lv_nmos[vgs] @n.xplb3.xm.nsg13_lv_nmos[vdss] @n.xplb5.xm.nsg13_lv_nmos[vds] @n.xplb5.xm.nsg13_lv_nmos[vgs] @n.xplb5.xm.nsg13_lv_nmos[vdss] @n.xplb13.xm.nsg13_lv_nmos[vds] @n.xplb13.xm.nsg13_lv_nmos[vgs] @n.xplb13.xm.nsg13_lv_nmos[vdss] @n.xplb15.xm.nsg13_lv_nmos[vds] @n.xplb15.xm.nsg13_lv_nmos[vgs] @n.xplb15.xm.nsg13_lv_nmos[vdss] @n.xplb6.xm.nsg13_lv_nmos[vds] @n.xplb6.xm.nsg13_lv_nmos[vgs] @n.xplb6.xm.nsg13_lv_nmos[vdss] @n.xplb7.xm.nsg13_lv_nmos[vds] @n.xplb7.xm.nsg13_lv_nmos[vgs] @n.xplb7.xm.nsg13_lv_nmos[vdss] @n.xplb8.xm.nsg13_lv_pmos[vds] @n.xplb8.xm.nsg13_lv_pmos[vgs] @n.xplb8.xm.nsg13_lv_pmos[vdss] @n.xplb9.xm.nsg13_lv_pmos[vds] @n.xplb9.xm.nsg13_lv_pmos[vgs] @n.xplb9.xm.nsg13_lv_pmos[vdss] @n.xplb10.xm.nsg13_lv_nmos[vds] @n.xplb10.xm.nsg13_lv_nmos[vgs] @n.xplb10.xm.nsg13_lv_nmos[vdss] @n.xplb16.xm.nsg13_lv_nmos[vds] @n.xplb16.xm.nsg13_lv_nmos[vgs] @n.xplb16.xm.nsg13_lv_nmos[vdss] @n.xplb14.xm.nsg13_lv_nmos[vds] @n.xplb14.xm.nsg13_lv_nmos[vgs] @n.xplb14.xm.nsg13_lv_nmos[vdss] @n.xplb18.xm.nsg13_lv_pmos[vds] @n.xplb18.xm.nsg13_lv_pmos[vgs] @n.xplb18.xm.nsg13_lv_pmos[vdss] @n.xplb19.xm.nsg13_lv_nmos[vds] @n.xplb19.xm.nsg13_lv_nmos[vgs] @n.xplb19.xm.nsg13_lv_nmos[vdss] @n.xplb20.xm.nsg13_lv_pmos[vds] @n.xplb20.xm.nsg13_lv_pmos[vgs] @n.xplb20.xm.nsg13_lv_pmos[vdss] @n.xplb21.xm.nsg13_lv_pmos[vds] @n.xplb21.xm.nsg13_lv_pmos[vgs] @n.xplb21.xm.nsg13_lv_pmos[vdss] @n.xplb22.xm.nsg13_lv_pmos[vds] @n.xplb22.xm.nsg13_lv_pmos[vgs] @n.xplb22.xm.nsg13_lv_pmos[vdss] @n.xplb23.xm.nsg13_lv_nmos[vds] @n.xplb23.xm.nsg13_lv_nmos[vgs] @n.xplb23.xm.nsg13_lv_nmos[vdss] @n.xplb24.xm.nsg13_lv_nmos[vds] @n.xplb24.xm.nsg13_lv_nmos[vgs] @n.xplb24.xm.nsg13_lv_nmos[vdss] @n.xplb11.xm.nsg13_lv_pmos[vds] @n.xplb11.xm.nsg13_lv_pmos[vgs] @n.xplb11.xm.nsg13_lv_pmos[vdss] @n.xplb12.xm.nsg13_lv_pmos[vds] @n.xplb12.xm.nsg13_lv_pmos[vgs] @n.xplb12.xm.nsg13_lv_pmos[vdss]
  wrdata headroom_nets_{$phase}.txt v(rfp) v(rfn) v(vdd) v(xdut.xcore.vgrf) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.mp) v(xdut.xcore.mn) v(xdut.xcore.logp) v(xdut.xcore.logn) v(xdut.xcore.ctp) v(xdut.xcore.ctn) v(xdut.xcore.bleed_gate)
  wrdata headroom_probes_{$phase}.txt @n.xpgm1.xm.nsg13_lv_nmos[vds] @n.xpgm1.xm.nsg13_lv_nmos[vgs] @n.xpgm1.xm.nsg13_lv_nmos[vdss] @n.xpgm2.xm.nsg13_lv_nmos[vds] @n.xpgm2.xm.nsg13_lv_nmos[vgs] @n.xpgm2.xm.nsg13_lv_nmos[vdss] @n.xpsw3.xm.nsg13_lv_nmos[vds] @n.xpsw3.xm.nsg13_lv_nmos[vgs] @n.xpsw3.xm.nsg13_lv_nmos[vdss] @n.xpsw3.xm.nsg13_lv_nmos[ids] @n.xpsw4.xm.nsg13_lv_nmos[vds] @n.xpsw4.xm.nsg13_lv_nmos[vgs] @n.xpsw4.xm.nsg13_lv_nmos[vdss] @n.xpsw4.xm.nsg13_lv_nmos[ids] @n.xpsw5.xm.nsg13_lv_nmos[vds] @n.xpsw5.xm.nsg13_lv_nmos[vgs] @n.xpsw5.xm.nsg13_lv_nmos[vdss] @n.xpsw5.xm.nsg13_lv_nmos[ids] @n.xpsw6.xm.nsg13_lv_nmos[vds] @n.xpsw6.xm.nsg13_lv_nmos[vgs] @n.xpsw6.xm.nsg13_lv_nmos[vdss] @n.xpsw6.xm.nsg13_lv_nmos[ids] @n.xpbl7.xm.nsg13_lv_pmos[vds] @n.xpbl7.xm.nsg13_lv_pmos[vgs] @n.xpbl7.xm.nsg13_lv_pmos[vdss] @n.xpbl8.xm.nsg13_lv_pmos[vds] @n.xpbl8.xm.nsg13_lv_pmos[vgs] @n.xpbl8.xm.nsg13_lv_pmos[vdss]
  wrdata headroom_ifamp_{$phase}.txt v(vdd) v(xdut.xcore.xif.xhalfp.mirror) v(xdut.xcore.xif.xhalfp.vg) v(xdut.xcore.xif.xhalfp.tail) v(xdut.xcore.xif.xhalfp.stage1) v(xdut.vr) v(xdut.xcore.vbn) v(xdut.xcore.xif.xhalfn.mirror) v(xdut.xcore.xif.xhalfn.vg) v(xdut.xcore.xif.xhalfn.tail) v(xdut.xcore.xif.xhalfn.stage1) v(xdut.xcore.xif.xhalfp.range_drain) v(xdut.xcore.rng_b) v(xdut.xcore.mp) v(xdut.xcore.xif.xhalfn.range_drain) v(xdut.xcore.mn) v(xdut.xcore.xif.xcmfb.mirror) v(xdut.xcore.vref_cm) v(xdut.xcore.xif.xcmfb.reference_source) v(xdut.xcore.xif.xcmfb.sense) v(xdut.xcore.xif.xcmfb.sense_source) v(xdut.xcore.xif.xcmfb.load) @n.xpif1p.xm.nsg13_lv_nmos[vds] @n.xpif1p.xm.nsg13_lv_nmos[vgs] @n.xpif1p.xm.nsg13_lv_nmos[vdss] @n.xpif2p.xm.nsg13_lv_nmos[vds] @n.xpif2p.xm.nsg13_lv_nmos[vgs] @n.xpif2p.xm.nsg13_lv_nmos[vdss] @n.xpif5p.xm.nsg13_lv_nmos[vds] @n.xpif5p.xm.nsg13_lv_nmos[vgs] @n.xpif5p.xm.nsg13_lv_nmos[vdss] @n.xpif1n.xm.nsg13_lv_nmos[vds] @n.xpif1n.xm.nsg13_lv_nmos[vgs] @n.xpif1n.xm.nsg13_lv_nmos[vdss] @n.xpif2n.xm.nsg13_lv_nmos[vds] @n.xpif2n.xm.nsg13_lv_nmos[vgs] @n.xpif2n.xm.nsg13_lv_nmos[vdss] @n.xpif5n.xm.nsg13_lv_nmos[vds] @n.xpif5n.xm.nsg13_lv_nmos[vgs] @n.xpif5n.xm.nsg13_lv_nmos[vdss] @n.xpifrp.xm.nsg13_lv_pmos[vds] @n.xpifrp.xm.nsg13_lv_pmos[vgs] @n.xpifrp.xm.nsg13_lv_pmos[vdss] @n.xpifrn.xm.nsg13_lv_pmos[vds] @n.xpifrn.xm.nsg13_lv_pmos[vgs] @n.xpifrn.xm.nsg13_lv_pmos[vdss] @n.xpcm1.xm.nsg13_lv_nmos[vds] @n.xpcm1.xm.nsg13_lv_nmos[vgs] @n.xpcm1.xm.nsg13_lv_nmos[vdss] @n.xpcm2.xm.nsg13_lv_nmos[vds] @n.xpcm2.xm.nsg13_lv_nmos[vgs] @n.xpcm2.xm.nsg13_lv_nmos[vdss] @n.xpcm3.xm.nsg13_lv_pmos[vds] @n.xpcm3.xm.nsg13_lv_pmos[vgs] @n.xpcm3.xm.nsg13_lv_pmos[vdss] @n.xpcm4.xm.nsg13_lv_pmos[vds] @n.xpcm4.xm.nsg13_lv_pmos[vgs] @n.xpcm4.xm.nsg13_lv_pmos[vdss] @n.xpcm5.xm.nsg13_lv_nmos[vds] @n.xpcm5.xm.nsg13_lv_nmos[vgs] @n.xpcm5.xm.nsg13_lv_nmos[vdss] @n.xpcm6.xm.nsg13_lv_nmos[vds] @n.xpcm6.xm.nsg13_lv_nmos[vgs] @n.xpcm6.xm.nsg13_lv_nmos[vdss]
  wrdata headroom_servo_{$phase}.txt v(xdut.xcore.vref_m) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.xservo.sense) v(xdut.xcore.xservo.sense_shift) v(xdut.xcore.xservo.reference_shift) v(xdut.xcore.xservo.servo_tail) v(xdut.xcore.xservo.servo_mirror) v(xdut.bi) v(xdut.xcore.xservo.driver_source) @n.xpsv11.xm.nsg13_lv_nmos[vds] @n.xpsv11.xm.nsg13_lv_nmos[vgs] @n.xpsv11.xm.nsg13_lv_nmos[vdss] @n.xpsv11.xm.nsg13_lv_nmos[ids] @n.xpsv12.xm.nsg13_lv_nmos[vds] @n.xpsv12.xm.nsg13_lv_nmos[vgs] @n.xpsv12.xm.nsg13_lv_nmos[vdss] @n.xpsv12.xm.nsg13_lv_nmos[ids] @n.xpsv13.xm.nsg13_lv_nmos[vds] @n.xpsv13.xm.nsg13_lv_nmos[vgs] @n.xpsv13.xm.nsg13_lv_nmos[vdss] @n.xpsv13.xm.nsg13_lv_nmos[ids] @n.xpsv14.xm.nsg13_lv_nmos[vds] @n.xpsv14.xm.nsg13_lv_nmos[vgs] @n.xpsv14.xm.nsg13_lv_nmos[vdss] @n.xpsv14.xm.nsg13_lv_nmos[ids] @n.xpsv15.xm.nsg13_lv_pmos[vds] @n.xpsv15.xm.nsg13_lv_pmos[vgs] @n.xpsv15.xm.nsg13_lv_pmos[vdss] @n.xpsv15.xm.nsg13_lv_pmos[ids] @n.xpsv16.xm.nsg13_lv_pmos[vds] @n.xpsv16.xm.nsg13_lv_pmos[vgs] @n.xpsv16.xm.nsg13_lv_pmos[vdss] @n.xpsv16.xm.nsg13_lv_pmos[ids] @n.xpsv17.xm.nsg13_lv_pmos[vds] @n.xpsv17.xm.nsg13_lv_pmos[vgs] @n.xpsv17.xm.nsg13_lv_pmos[vdss] @n.xpsv17.xm.nsg13_lv_pmos[ids] @n.xpsv18.xm.nsg13_lv_nmos[vds] @n.xpsv18.xm.nsg13_lv_nmos[vgs] @n.xpsv18.xm.nsg13_lv_nmos[vdss] @n.xpsv18.xm.nsg13_lv_nmos[ids] @n.xpsv19.xm.nsg13_lv_nmos[vds] @n.xpsv19.xm.nsg13_lv_nmos[vgs] @n.xpsv19.xm.nsg13_lv_nmos[vdss] @n.xpsv19.xm.nsg13_lv_nmos[ids] @n.xpsv10.xm.nsg13_lv_nmos[vds] @n.xpsv10.xm.nsg13_lv_nmos[vgs] @n.xpsv10.xm.nsg13_lv_nmos[vdss] @n.xpsv10.xm.nsg13_lv_nmos[ids] @n.xpsv9.xm.nsg13_lv_pmos[vds] @n.xpsv9.xm.nsg13_lv_pmos[vgs] @n.xpsv9.xm.nsg13_lv_pmos[vdss] @n.xpsv9.xm.nsg13_lv_pmos[ids]
  destroy all
end

* high range: range switch on, IF input pairs and tails at the higher virtual ground, CMFB at
* its higher vr
alterparam rfphase = 0
alterparam hirange = 1
reset
op
wrdata headroom_range.txt @n.xpifrp.xm.nsg13_lv_pmos[vgs] @n.xpifrp.xm.nsg13_lv_pmos[vth] @n.xpifrp.xm.nsg13_lv_pmos[gds] @n.xpifrn.xm.nsg13_lv_pmos[vgs] @n.xpifrn.xm.nsg13_lv_pmos[vth] @n.xpifrn.xm.nsg13_lv_pmos[gds]
wrdata headroom_lobuf_high.txt v(xdut.xcore.xlobuf.tail) v(xdut.xcore.xlobuf.tg) v(xdut.xcore.xlobuf.lotop) v(xdut.xcore.xlobuf.rtop) v(xdut.xcore.xlobuf.level_tail) v(xdut.xcore.xlobuf.replica) v(xdut.xcore.xlobuf.replica_tail) v(xdut.xcore.xlobuf.rx) v(xdut.xcore.xlobuf.ota_mirror) v(xdut.xcore.xlobuf.ota_tail) v(xdut.xcore.xlobuf.vbp2) v(xdut.xcore.xlobuf.ota2_tail) v(xdut.xcore.xlobuf.ota2_mirror) v(xdut.xcore.xlobuf.vk) v(xdut.ti) v(xdut.ci) v(xdut.xcore.vref_lo) v(xdut.xcore.vbn) v(vdd) @n.xplb3.xm.nsg13_lv_nmos[vds] @n.xplb3.xm.nsg13_lv_nmos[vgs] @n.xplb3.xm.nsg13_lv_nmos[vdss] @n.xplb5.xm.nsg13_lv_nmos[vds] @n.xplb5.xm.nsg13_lv_nmos[vgs] @n.xplb5.xm.nsg13_lv_nmos[vdss] @n.xplb13.xm.nsg13_lv_nmos[vds] @n.xplb13.xm.nsg13_lv_nmos[vgs] @n.xplb13.xm.nsg13_lv_nmos[vdss] @n.xplb15.xm.nsg13_lv_nmos[vds] @n.xplb15.xm.nsg13_lv_nmos[vgs] @n.xplb15.xm.nsg13_lv_nmos[vdss] @n.xplb6.xm.nsg13_lv_nmos[vds] @n.xplb6.xm.nsg13_lv_nmos[vgs] @n.xplb6.xm.nsg13_lv_nmos[vdss] @n.xplb7.xm.nsg13_lv_nmos[vds] @n.xplb7.xm.nsg13_lv_nmos[vgs] @n.xplb7.xm.nsg13_lv_nmos[vdss] @n.xplb8.xm.nsg13_lv_pmos[vds] @n.xplb8.xm.nsg13_lv_pmos[vgs] @n.xplb8.xm.nsg13_lv_pmos[vdss] @n.xplb9.xm.nsg13_lv_pmos[vds] @n.xplb9.xm.nsg13_lv_pmos[vgs] @n.xplb9.xm.nsg13_lv_pmos[vdss] @n.xplb10.xm.nsg13_lv_nmos[vds] @n.xplb10.xm.nsg13_lv_nmos[vgs] @n.xplb10.xm.nsg13_lv_nmos[vdss] @n.xplb16.xm.nsg13_lv_nmos[vds] @n.xplb16.xm.nsg13_lv_nmos[vgs] @n.xplb16.xm.nsg13_lv_nmos[vdss] @n.xplb14.xm.nsg13_lv_nmos[vds] @n.xplb14.xm.nsg13_lv_nmos[vgs] @n.xplb14.xm.nsg13_lv_nmos[vdss] @n.xplb18.xm.nsg13_lv_pmos[vds] @n.xplb18.xm.nsg13_lv_pmos[vgs] @n.xplb18.xm.nsg13_lv_pmos[vdss] @n.xplb19.xm.nsg13_lv_nmos[vds] @n.xplb19.xm.nsg13_lv_nmos[vgs] @n.xplb19.xm.nsg13_lv_nmos[vdss] @n.xplb20.xm.nsg13_lv_pmos[vds] @n.xplb20.xm.nsg13_lv_pmos[vgs] @n.xplb20.xm.nsg13_lv_pmos[vdss] @n.xplb21.xm.nsg13_lv_pmos[vds] @n.xplb21.xm.nsg13_lv_pmos[vgs] @n.xplb21.xm.nsg13_lv_pmos[vdss] @n.xplb22.xm.nsg13_lv_pmos[vds] @n.xplb22.xm.nsg13_lv_pmos[vgs] @n.xplb22.xm.nsg13_lv_pmos[vdss] @n.xplb23.xm.nsg13_lv_nmos[vds] @n.xplb23.xm.nsg13_lv_nmos[vgs] @n.xplb23.xm.nsg13_lv_nmos[vdss] @n.xplb24.xm.nsg13_lv_nmos[vds] @n.xplb24.xm.nsg13_lv_nmos[vgs] @n.xplb24.xm.nsg13_lv_nmos[vdss] @n.xplb11.xm.nsg13_lv_pmos[vds] @n.xplb11.xm.nsg13_lv_pmos[vgs] @n.xplb11.xm.nsg13_lv_pmos[vdss] @n.xplb12.xm.nsg13_lv_pmos[vds] @n.xplb12.xm.nsg13_lv_pmos[vgs] @n.xplb12.xm.nsg13_lv_pmos[vdss]
wrdata headroom_servo_high.txt v(xdut.xcore.mp) v(xdut.xcore.mn) v(xdut.xcore.bleed_gate) v(vdd) v(xdut.xcore.vref_m) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.xservo.sense) v(xdut.xcore.xservo.sense_shift) v(xdut.xcore.xservo.reference_shift) v(xdut.xcore.xservo.servo_tail) v(xdut.xcore.xservo.servo_mirror) v(xdut.bi) v(xdut.xcore.xservo.driver_source) @n.xpsv11.xm.nsg13_lv_nmos[vds] @n.xpsv11.xm.nsg13_lv_nmos[vgs] @n.xpsv11.xm.nsg13_lv_nmos[vdss] @n.xpsv11.xm.nsg13_lv_nmos[ids] @n.xpsv12.xm.nsg13_lv_nmos[vds] @n.xpsv12.xm.nsg13_lv_nmos[vgs] @n.xpsv12.xm.nsg13_lv_nmos[vdss] @n.xpsv12.xm.nsg13_lv_nmos[ids] @n.xpsv13.xm.nsg13_lv_nmos[vds] @n.xpsv13.xm.nsg13_lv_nmos[vgs] @n.xpsv13.xm.nsg13_lv_nmos[vdss] @n.xpsv13.xm.nsg13_lv_nmos[ids] @n.xpsv14.xm.nsg13_lv_nmos[vds] @n.xpsv14.xm.nsg13_lv_nmos[vgs] @n.xpsv14.xm.nsg13_lv_nmos[vdss] @n.xpsv14.xm.nsg13_lv_nmos[ids] @n.xpsv15.xm.nsg13_lv_pmos[vds] @n.xpsv15.xm.nsg13_lv_pmos[vgs] @n.xpsv15.xm.nsg13_lv_pmos[vdss] @n.xpsv15.xm.nsg13_lv_pmos[ids] @n.xpsv16.xm.nsg13_lv_pmos[vds] @n.xpsv16.xm.nsg13_lv_pmos[vgs] @n.xpsv16.xm.nsg13_lv_pmos[vdss] @n.xpsv16.xm.nsg13_lv_pmos[ids] @n.xpsv17.xm.nsg13_lv_pmos[vds] @n.xpsv17.xm.nsg13_lv_pmos[vgs] @n.xpsv17.xm.nsg13_lv_pmos[vdss] @n.xpsv17.xm.nsg13_lv_pmos[ids] @n.xpsv18.xm.nsg13_lv_nmos[vds] @n.xpsv18.xm.nsg13_lv_nmos[vgs] @n.xpsv18.xm.nsg13_lv_nmos[vdss] @n.xpsv18.xm.nsg13_lv_nmos[ids] @n.xpsv19.xm.nsg13_lv_nmos[vds] @n.xpsv19.xm.nsg13_lv_nmos[vgs] @n.xpsv19.xm.nsg13_lv_nmos[vdss] @n.xpsv19.xm.nsg13_lv_nmos[ids] @n.xpsv10.xm.nsg13_lv_nmos[vds] @n.xpsv10.xm.nsg13_lv_nmos[vgs] @n.xpsv10.xm.nsg13_lv_nmos[vdss] @n.xpsv10.xm.nsg13_lv_nmos[ids] @n.xpsv9.xm.nsg13_lv_pmos[vds] @n.xpsv9.xm.nsg13_lv_pmos[vgs] @n.xpsv9.xm.nsg13_lv_pmos[vdss] @n.xpsv9.xm.nsg13_lv_pmos[ids]
wrdata headroom_ifamp_high.txt v(vdd) v(xdut.xcore.xif.xhalfp.mirror) v(xdut.xcore.xif.xhalfp.vg) v(xdut.xcore.xif.xhalfp.tail) v(xdut.xcore.xif.xhalfp.stage1) v(xdut.vr) v(xdut.xcore.vbn) v(xdut.xcore.xif.xhalfn.mirror) v(xdut.xcore.xif.xhalfn.vg) v(xdut.xcore.xif.xhalfn.tail) v(xdut.xcore.xif.xhalfn.stage1) v(xdut.xcore.xif.xhalfp.range_drain) v(xdut.xcore.rng_b) v(xdut.xcore.mp) v(xdut.xcore.xif.xhalfn.range_drain) v(xdut.xcore.mn) v(xdut.xcore.xif.xcmfb.mirror) v(xdut.xcore.vref_cm) v(xdut.xcore.xif.xcmfb.reference_source) v(xdut.xcore.xif.xcmfb.sense) v(xdut.xcore.xif.xcmfb.sense_source) v(xdut.xcore.xif.xcmfb.load) @n.xpif1p.xm.nsg13_lv_nmos[vds] @n.xpif1p.xm.nsg13_lv_nmos[vgs] @n.xpif1p.xm.nsg13_lv_nmos[vdss] @n.xpif2p.xm.nsg13_lv_nmos[vds] @n.xpif2p.xm.nsg13_lv_nmos[vgs] @n.xpif2p.xm.nsg13_lv_nmos[vdss] @n.xpif5p.xm.nsg13_lv_nmos[vds] @n.xpif5p.xm.nsg13_lv_nmos[vgs] @n.xpif5p.xm.nsg13_lv_nmos[vdss] @n.xpif1n.xm.nsg13_lv_nmos[vds] @n.xpif1n.xm.nsg13_lv_nmos[vgs] @n.xpif1n.xm.nsg13_lv_nmos[vdss] @n.xpif2n.xm.nsg13_lv_nmos[vds] @n.xpif2n.xm.nsg13_lv_nmos[vgs] @n.xpif2n.xm.nsg13_lv_nmos[vdss] @n.xpif5n.xm.nsg13_lv_nmos[vds] @n.xpif5n.xm.nsg13_lv_nmos[vgs] @n.xpif5n.xm.nsg13_lv_nmos[vdss] @n.xpifrp.xm.nsg13_lv_pmos[vds] @n.xpifrp.xm.nsg13_lv_pmos[vgs] @n.xpifrp.xm.nsg13_lv_pmos[vdss] @n.xpifrn.xm.nsg13_lv_pmos[vds] @n.xpifrn.xm.nsg13_lv_pmos[vgs] @n.xpifrn.xm.nsg13_lv_pmos[vdss] @n.xpcm1.xm.nsg13_lv_nmos[vds] @n.xpcm1.xm.nsg13_lv_nmos[vgs] @n.xpcm1.xm.nsg13_lv_nmos[vdss] @n.xpcm2.xm.nsg13_lv_nmos[vds] @n.xpcm2.xm.nsg13_lv_nmos[vgs] @n.xpcm2.xm.nsg13_lv_nmos[vdss] @n.xpcm3.xm.nsg13_lv_pmos[vds] @n.xpcm3.xm.nsg13_lv_pmos[vgs] @n.xpcm3.xm.nsg13_lv_pmos[vdss] @n.xpcm4.xm.nsg13_lv_pmos[vds] @n.xpcm4.xm.nsg13_lv_pmos[vgs] @n.xpcm4.xm.nsg13_lv_pmos[vdss] @n.xpcm5.xm.nsg13_lv_nmos[vds] @n.xpcm5.xm.nsg13_lv_nmos[vgs] @n.xpcm5.xm.nsg13_lv_nmos[vdss] @n.xpcm6.xm.nsg13_lv_nmos[vds] @n.xpcm6.xm.nsg13_lv_nmos[vgs] @n.xpcm6.xm.nsg13_lv_nmos[vdss]
.endc
.end
