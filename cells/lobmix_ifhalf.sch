v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 100 0 0 {name=MR l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -740 70 0 1 {name=l1 lab=m}
C {lab_pin.sym} -780 100 0 0 {name=l2 lab=rng_b}
C {lab_pin.sym} -740 130 0 1 {name=l3 lab=rb}
C {lab_pin.sym} -740 100 0 1 {name=l4 lab=m}
T {range switch in its own well at m, 30u for about 100 Ohm} -690 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -560 160 0 0 {name=RB w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -560 130 0 0 {name=l5 lab=rb}
C {lab_pin.sym} -560 190 0 0 {name=l6 lab=inn}
T {Rin_b 5.46k, with MR 5.56k} -540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -560 360 0 0 {name=RA w=1u l=194.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -560 330 0 0 {name=l7 lab=m}
C {lab_pin.sym} -560 390 0 0 {name=l8 lab=inn}
T {Rin_a 50k, always in} -540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -360 -620 0 0 {name=RF w=1u l=108.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -360 -650 0 0 {name=l9 lab=fb}
C {lab_pin.sym} -360 -590 0 0 {name=l10 lab=inn}
T {Rf 28k, its far end fb is joined to o one level up} -340 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l11 lab=d1}
C {lab_pin.sym} -220 0 0 0 {name=l12 lab=inn}
C {lab_pin.sym} -180 30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -180 0 0 1 {name=l14 lab=VSS}
T {40u x 1u for flicker and 0.9 mV pair offset sigma} -130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 180 0 0 0 {name=l16 lab=vr}
C {lab_pin.sym} 220 30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l18 lab=VSS}
T {matches M1} 270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M3 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l20 lab=d1}
C {lab_pin.sym} -180 -270 0 1 {name=l21 lab=d1}
C {lab_pin.sym} -180 -300 0 1 {name=l22 lab=VDD}
T {wide for low Vsg, keeps M1 saturated at high VG} -130 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M4 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l24 lab=d1}
C {lab_pin.sym} 220 -270 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 220 -300 0 1 {name=l26 lab=VDD}
T {matches M3} 270 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 20 290 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l30 lab=VSS}
T {8 unit fingers, 80 uA} 70 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M6 l=0.2u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l32 lab=x1}
C {lab_pin.sym} 720 -270 0 1 {name=l33 lab=o}
C {lab_pin.sym} 720 -300 0 1 {name=l34 lab=VDD}
T {Vsg near M3 for M2 headroom, gm 6 mS} 770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=M7 l=1u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l35 lab=o}
C {lab_pin.sym} 680 260 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 720 290 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 720 260 0 1 {name=l38 lab=VSS}
T {40 unit fingers, 400 uA} 770 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -100 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 450 -130 0 0 {name=l39 lab=x1}
C {lab_pin.sym} 450 -70 0 0 {name=l40 lab=z}
T {1.0 pF, sets the high-range GBW} 470 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 100 0 0 {name=RZ w=2u l=4.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 70 0 0 {name=l41 lab=z}
C {lab_pin.sym} 450 130 0 0 {name=l42 lab=o}
T {600 Ohm nulling for both Miller caps} 470 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -700 0 0 {name=CC2A model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -730 0 0 {name=l43 lab=x1}
C {lab_pin.sym} 300 -670 0 0 {name=l44 lab=y1}
T {2.65 pF, in series with CC2B} 320 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -640 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -670 0 1 {name=l45 lab=y1}
C {lab_pin.sym} 460 -640 0 0 {name=l46 lab=rng_b}
C {lab_pin.sym} 500 -610 0 1 {name=l47 lab=y2}
C {lab_pin.sym} 500 -640 0 1 {name=l48 lab=VSS}
T {on in the low range, sits at 0 V for full gate drive} 550 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -700 0 0 {name=CC2B model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -730 0 0 {name=l49 lab=y2}
C {lab_pin.sym} 700 -670 0 0 {name=l50 lab=z}
T {adds 1.33 pF for loop factor 0.64} 720 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -500 0 0 {name=RY1 w=0.5u l=394u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -530 0 0 {name=l51 lab=y1}
C {lab_pin.sym} 300 -470 0 0 {name=l52 lab=VSS}
T {200k, holds MS at 0 V} 320 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -500 0 0 {name=RY2 w=0.5u l=394u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -530 0 0 {name=l53 lab=y2}
C {lab_pin.sym} 700 -470 0 0 {name=l54 lab=VSS}
T {matches RY1} 720 -510 0 0 0.2 0.2 {}
C {iopin.sym} -960 -800 0 0 {name=l55 lab=VDD}
C {iopin.sym} -960 -780 0 0 {name=l56 lab=VSS}
C {iopin.sym} -960 -760 0 0 {name=l57 lab=m}
C {iopin.sym} -960 -740 0 0 {name=l58 lab=vr}
C {iopin.sym} -960 -720 0 0 {name=l59 lab=o}
C {iopin.sym} -960 -710 0 0 {name=l62 lab=fb}
C {iopin.sym} -960 -700 0 0 {name=l60 lab=rng_b}
C {iopin.sym} -960 -680 0 0 {name=l61 lab=vbn}
