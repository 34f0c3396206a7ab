v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -880 0 0 {name=M7 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -850 0 1 {name=l37 lab=ctp}
C {lab_pin.sym} 580 -880 0 0 {name=l38 lab=bleed_gate}
C {lab_pin.sym} 620 -910 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 -880 0 1 {name=l40 lab=VDD}
T {0.75 mA, long L for ro} 645 -872 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -880 0 0 {name=M8 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -850 0 1 {name=l41 lab=ctn}
C {lab_pin.sym} 800 -880 0 0 {name=l42 lab=bleed_gate}
C {lab_pin.sym} 840 -910 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 840 -880 0 1 {name=l44 lab=VDD}
T {0.75 mA, long L for ro} 865 -872 0 0 0.20 0.20 {}
T {LOADS} -400 -420 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 560 -380 0 0 {name=R3 w=4e-6 l=18.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -410 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 560 -350 0 0 {name=l46 lab=mp}
T {RL 1.2k, drop VDD/4 at 0.25 mA; 4 x 18 um, four times the area of the 2 x 9 um pair that mismatched 0.47 %} 605 -372 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 820 -380 0 0 {name=R4 w=4e-6 l=18.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -410 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 820 -350 0 0 {name=l48 lab=mn}
T {RL 1.2k, drop VDD/4 at 0.25 mA; 4 x 18 um, four times the area of the 2 x 9 um pair that mismatched 0.47 %} 865 -372 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -400 0 0 {name=C1 model=cap_cmim w=17.2e-6 l=17.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -430 0 0 {name=l49 lab=mp}
C {lab_pin.sym} 1040 -370 0 0 {name=l50 lab=mn}
T {sets the output pole, 80 MHz with the first 2 x 9 um RL} 1085 -392 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -280 0 0 {name=C2 model=cap_cmim w=17.2e-6 l=17.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -310 0 0 {name=l51 lab=mn}
C {lab_pin.sym} 1040 -250 0 0 {name=l52 lab=mp}
T {mirrored plates for symmetry} 1085 -272 0 0 0.20 0.20 {}
T {SWITCH QUAD} -400 -180 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 0 {name=M3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l53 lab=mp}
C {lab_pin.sym} 360 -100 0 0 {name=l54 lab=logp}
C {lab_pin.sym} 400 -70 0 1 {name=l55 lab=xp}
C {lab_pin.sym} 400 -100 0 1 {name=l56 lab=VSS}
T {24u: 1/gm about 320 Ohm at 0.25 mA (tt), copied by the bias replica} 425 -92 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -100 0 0 {name=M4 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -130 0 1 {name=l57 lab=mn}
C {lab_pin.sym} 540 -100 0 0 {name=l58 lab=logn}
C {lab_pin.sym} 580 -70 0 1 {name=l59 lab=xp}
C {lab_pin.sym} 580 -100 0 1 {name=l60 lab=VSS}
T {24u: 1/gm about 320 Ohm at 0.25 mA (tt), copied by the bias replica} 605 -92 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -100 0 0 {name=M5 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -130 0 1 {name=l61 lab=mp}
C {lab_pin.sym} 740 -100 0 0 {name=l62 lab=logn}
C {lab_pin.sym} 780 -70 0 1 {name=l63 lab=xn}
C {lab_pin.sym} 780 -100 0 1 {name=l64 lab=VSS}
T {24u: 1/gm about 320 Ohm at 0.25 mA (tt), copied by the bias replica} 805 -92 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -100 0 0 {name=M6 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -130 0 1 {name=l65 lab=mn}
C {lab_pin.sym} 920 -100 0 0 {name=l66 lab=logp}
C {lab_pin.sym} 960 -70 0 1 {name=l67 lab=xn}
C {lab_pin.sym} 960 -100 0 1 {name=l68 lab=VSS}
T {24u: 1/gm about 320 Ohm at 0.25 mA (tt), copied by the bias replica} 985 -92 0 0 0.20 0.20 {}
T {GM PAIR} -400 60 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=R1 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 130 0 0 {name=l69 lab=rfp}
C {lab_pin.sym} 200 190 0 0 {name=l70 lab=vgrf}
T {10k gate bias} 245 168 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1100 160 0 0 {name=R2 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 130 0 0 {name=l71 lab=rfn}
C {lab_pin.sym} 1100 190 0 0 {name=l72 lab=vgrf}
T {10k gate bias} 1145 168 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l73 lab=xp}
C {lab_pin.sym} 380 160 0 0 {name=l74 lab=rfp}
C {lab_pin.sym} 420 190 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=l76 lab=VSS}
T {32u: gm near 9 mS at 1 mA, copied by the bias replica} 445 168 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 160 0 0 {name=M2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 130 0 1 {name=l77 lab=xn}
C {lab_pin.sym} 860 160 0 0 {name=l78 lab=rfn}
C {lab_pin.sym} 900 190 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 900 160 0 1 {name=l80 lab=VSS}
T {32u: gm near 9 mS at 1 mA, copied by the bias replica} 925 168 0 0 0.20 0.20 {}
C {iopin.sym} -400 300 0 0 {name=p81 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p82 lab=VSS}
C {iopin.sym} -400 340 0 0 {name=p83 lab=rfp}
C {iopin.sym} -400 360 0 0 {name=p84 lab=rfn}
C {iopin.sym} -400 380 0 0 {name=p85 lab=vgrf}
C {iopin.sym} -400 400 0 0 {name=p86 lab=logp}
C {iopin.sym} -400 420 0 0 {name=p87 lab=logn}
C {iopin.sym} -400 440 0 0 {name=p88 lab=xp}
C {iopin.sym} -400 460 0 0 {name=p89 lab=xn}
C {iopin.sym} -400 480 0 0 {name=p90 lab=ctp}
C {iopin.sym} -400 500 0 0 {name=p91 lab=ctn}
C {iopin.sym} -400 520 0 0 {name=p92 lab=mp}
C {iopin.sym} -400 540 0 0 {name=p93 lab=mn}
C {iopin.sym} -400 560 0 0 {name=p94 lab=bleed_gate}
