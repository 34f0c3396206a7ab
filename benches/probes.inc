* lobmix probe devices for the headroom bench
* Each copies one mixer or servo device at its schematic size. The bench drives its terminals from
* copies of the channel's nets, so it carries the device's bias and loads nothing. A drawn
* cell's devices are renumbered by extraction, while these keep their names.

.subckt probe_gm d g s b
XM d g s b sg13_lv_nmos w=32u l=0.13u ng=8 m=1
.ends

.subckt probe_switch d g s b
XM d g s b sg13_lv_nmos w=24u l=0.13u ng=6 m=1
.ends

.subckt probe_bleed d g s b
XM d g s b sg13_lv_pmos w=80u l=0.5u ng=16 m=1
.ends

.subckt probe_servo_follower d g s b
XM d g s b sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends

.subckt probe_servo_sink d g s b
XM d g s b sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends

.subckt probe_servo_tail d g s b
XM d g s b sg13_lv_pmos w=1u l=2u ng=1 m=1
.ends

.subckt probe_servo_pair d g s b
XM d g s b sg13_lv_pmos w=32u l=2u ng=8 m=1
.ends

.subckt probe_servo_mirror d g s b
XM d g s b sg13_lv_nmos w=0.5u l=4u ng=1 m=1
.ends

.subckt probe_servo_driver d g s b
XM d g s b sg13_lv_nmos w=8u l=1u ng=1 m=1
.ends

.subckt probe_servo_diode d g s b
XM d g s b sg13_lv_pmos w=5u l=0.5u ng=1 m=1
.ends
