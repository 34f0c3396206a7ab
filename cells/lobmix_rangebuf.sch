v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=rng_in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=rng_b}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {minimum size, rng_b drives only gates (range PMOS and Miller switch)} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=rng_b}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=rng_in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {minimum size, gate loads only} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=rng_b}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=rng}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
T {minimum size, gate loads only} 370 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=rng}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=rng_b}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
T {minimum size, gate loads only} 370 90 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=l17 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=l18 lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=l19 lab=rng_in}
C {iopin.sym} -200 -140 0 0 {name=l20 lab=rng}
C {iopin.sym} -200 -120 0 0 {name=l21 lab=rng_b}
