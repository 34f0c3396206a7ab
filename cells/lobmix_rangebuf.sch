v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -200 520 -200 {}
N -200 200 520 200 {}
N 20 -200 20 -130 {}
N 520 -200 520 -130 {}
N 20 130 20 200 {}
N 520 130 520 200 {}
N -200 0 -20 0 {}
N -20 -100 -20 0 {}
N -20 0 -20 100 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 250 0 {}
N 250 0 480 0 {}
N 250 0 250 60 {}
N 480 -100 480 0 {}
N 480 0 480 100 {}
N 520 -70 520 0 {}
N 520 0 520 70 {}
N 520 0 800 0 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p3 lab=rng_in}
C {iopin.sym} 800 0 0 1 {name=p4 lab=rng}
C {iopin.sym} 250 60 0 1 {name=p5 lab=rng_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=VDD}
T {minimum size, rng_b drives only gates
(range PMOS and Miller switch)} 150 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l2 lab=VSS}
T {minimum size, gate loads only} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -100 0 1 {name=l3 lab=VDD}
T {minimum size, gate loads only} 650 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 100 0 1 {name=l4 lab=VSS}
T {minimum size, gate loads only} 650 90 0 0 0.2 0.2 {}
