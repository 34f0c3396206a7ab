* lobmix probe devices for the LO buffer in the headroom bench
* Each copies one lobmix_lobuf device at its schematic size. The bench drives its terminals from
* copies of the buffer's labelled nets, so it carries the device's bias and loads nothing.

.subckt probe_lobuf_m3 d g s b
* copies lobmix_lobuf XM3
XM d g s b sg13_lv_nmos w=1600u l=0.4u ng=80 m=1
.ends

.subckt probe_lobuf_m5 d g s b
* copies lobmix_lobuf XM5
XM d g s b sg13_lv_nmos w=40u l=0.4u ng=2 m=1
.ends

.subckt probe_lobuf_m13 d g s b
* copies lobmix_lobuf XM13
XM d g s b sg13_lv_nmos w=40u l=0.4u ng=2 m=1
.ends

.subckt probe_lobuf_m15 d g s b
* copies lobmix_lobuf XM15
XM d g s b sg13_lv_nmos w=40u l=0.4u ng=2 m=1
.ends

.subckt probe_lobuf_m6 d g s b
* copies lobmix_lobuf XM6
XM d g s b sg13_lv_nmos w=1u l=2u ng=1 m=1
.ends

.subckt probe_lobuf_m7 d g s b
* copies lobmix_lobuf XM7
XM d g s b sg13_lv_nmos w=1u l=2u ng=1 m=1
.ends

.subckt probe_lobuf_m8 d g s b
* copies lobmix_lobuf XM8
XM d g s b sg13_lv_pmos w=16u l=1u ng=2 m=1
.ends

.subckt probe_lobuf_m9 d g s b
* copies lobmix_lobuf XM9
XM d g s b sg13_lv_pmos w=16u l=1u ng=2 m=1
.ends

.subckt probe_lobuf_m10 d g s b
* copies lobmix_lobuf XM10
XM d g s b sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends

.subckt probe_lobuf_m16 d g s b
* copies lobmix_lobuf XM16
XM d g s b sg13_lv_nmos w=8u l=1u ng=1 m=1
.ends

.subckt probe_lobuf_m14 d g s b
* copies lobmix_lobuf XM14
XM d g s b sg13_lv_nmos w=14u l=0.13u ng=4 m=1
.ends

.subckt probe_lobuf_m18 d g s b
* copies lobmix_lobuf XM18
XM d g s b sg13_lv_pmos w=16u l=1u ng=2 m=1
.ends

.subckt probe_lobuf_m19 d g s b
* copies lobmix_lobuf XM19
XM d g s b sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends

.subckt probe_lobuf_m20 d g s b
* copies lobmix_lobuf XM20
XM d g s b sg13_lv_pmos w=4u l=1u ng=1 m=1
.ends

.subckt probe_lobuf_m21 d g s b
* copies lobmix_lobuf XM21
XM d g s b sg13_lv_pmos w=16u l=2u ng=2 m=1
.ends

.subckt probe_lobuf_m22 d g s b
* copies lobmix_lobuf XM22
XM d g s b sg13_lv_pmos w=16u l=2u ng=2 m=1
.ends

.subckt probe_lobuf_m23 d g s b
* copies lobmix_lobuf XM23
XM d g s b sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends

.subckt probe_lobuf_m24 d g s b
* copies lobmix_lobuf XM24
XM d g s b sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends

.subckt probe_lobuf_m11 d g s b
* copies lobmix_lobuf XM11
XM d g s b sg13_lv_pmos w=160u l=0.13u ng=40 m=1
.ends

.subckt probe_lobuf_m12 d g s b
* copies lobmix_lobuf XM12
XM d g s b sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends
