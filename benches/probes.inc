* lobmix probe devices for the headroom bench
* Each copies one device at its schematic size, named on the line after its .subckt. The
* bench drives its terminals from copies of the channel's nets, so it carries the device's
* bias and loads nothing. A drawn cell's devices are renumbered by extraction, while these
* keep their names.

.subckt probe_gm d g s b
* copies lobmix_mixer XM1
XM d g s b sg13_lv_nmos w=32u l=0.13u ng=8 m=1
.ends

.subckt probe_switch d g s b
* copies lobmix_mixer XM3
XM d g s b sg13_lv_nmos w=24u l=0.13u ng=6 m=1
.ends

.subckt probe_bleed d g s b
* copies lobmix_mixer XM7
XM d g s b sg13_lv_pmos w=80u l=0.5u ng=16 m=1
.ends

.subckt probe_servo_follower d g s b
* copies lobmix_servo XM11
XM d g s b sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends

.subckt probe_servo_sink d g s b
* copies lobmix_servo XM13
XM d g s b sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends

.subckt probe_servo_tail d g s b
* copies lobmix_servo XM15
XM d g s b sg13_lv_pmos w=1u l=2u ng=1 m=1
.ends

.subckt probe_servo_pair d g s b
* copies lobmix_servo XM16
XM d g s b sg13_lv_pmos w=32u l=2u ng=8 m=1
.ends

.subckt probe_servo_mirror d g s b
* copies lobmix_servo XM18
XM d g s b sg13_lv_nmos w=0.5u l=4u ng=1 m=1
.ends

.subckt probe_servo_driver d g s b
* copies lobmix_servo XM10
XM d g s b sg13_lv_nmos w=8u l=1u ng=1 m=1
.ends

.subckt probe_servo_diode d g s b
* copies lobmix_servo XM9
XM d g s b sg13_lv_pmos w=5u l=0.5u ng=1 m=1
.ends

* IF AMPLIFIER PROBES
.subckt probe_if_input d g s b
* copies lobmix_ifhalf XM1
XM d g s b sg13_lv_nmos w=40u l=1u ng=8 m=1
.ends

.subckt probe_if_tail d g s b
* copies lobmix_ifhalf XM5
XM d g s b sg13_lv_nmos w=16u l=1u ng=8 m=1
.ends

.subckt probe_range d g s b
* copies lobmix_ifhalf XMR
XM d g s b sg13_lv_pmos w=30u l=0.13u ng=6 m=1
.ends

* CMFB PROBES
.subckt probe_cmfb_pair d g s b
* copies lobmix_cmfb XM1
XM d g s b sg13_lv_nmos w=48u l=2u ng=8 m=1
.ends

.subckt probe_cmfb_load d g s b
* copies lobmix_cmfb XM3
XM d g s b sg13_lv_pmos w=32u l=4u ng=4 m=1
.ends

.subckt probe_cmfb_tail d g s b
* copies lobmix_cmfb XM5
XM d g s b sg13_lv_nmos w=4u l=1u ng=2 m=1
.ends
