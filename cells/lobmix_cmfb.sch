v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} -600 -100 0 0 {name=RS1 w=0.5u l=394u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -130 0 0 {name=l1 lab=op}
C {lab_pin.sym} -600 -70 0 0 {name=l2 lab=cm}
T {200k, light against the 10k load} -580 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 150 0 0 {name=RS2 w=0.5u l=394u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 120 0 0 {name=l3 lab=on}
C {lab_pin.sym} -600 180 0 0 {name=l4 lab=cm}
T {matches RS1} -580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -450 -100 0 0 {name=CS1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} -450 -130 0 0 {name=l5 lab=op}
C {lab_pin.sym} -450 -70 0 0 {name=l6 lab=cm}
T {0.3 pF, removes the sense pole near 9 MHz} -430 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -450 150 0 0 {name=CS2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} -450 120 0 0 {name=l7 lab=on}
C {lab_pin.sym} -450 180 0 0 {name=l8 lab=cm}
T {matches CS1} -430 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l9 lab=d1}
C {lab_pin.sym} -220 0 0 0 {name=l10 lab=vref_cm}
C {lab_pin.sym} -180 30 0 1 {name=l11 lab=s1}
C {lab_pin.sym} -180 0 0 1 {name=l12 lab=VSS}
T {wide for low Vgs at ss_cold} -130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=cm}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=s2}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
T {vr falls as the CM rises} 270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RD w=0.5u l=130u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 0 130 0 0 {name=l18 lab=s2}
T {66k degeneration, CM loop crossover} 20 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -220 -400 0 0 {name=l20 lab=d1}
C {lab_pin.sym} -180 -370 0 1 {name=l21 lab=d3}
C {lab_pin.sym} -180 -400 0 1 {name=l22 lab=VDD}
T {long L for gain} -130 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l24 lab=d1}
C {lab_pin.sym} 220 -370 0 1 {name=l25 lab=vr}
C {lab_pin.sym} 220 -400 0 1 {name=l26 lab=VDD}
T {matches M3} 270 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 -200 0 0 {name=RL w=0.5u l=18.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -230 0 0 {name=l27 lab=d3}
C {lab_pin.sym} -180 -170 0 0 {name=l28 lab=d1}
T {9.5k puts the balanced vr near 0.8 V} -160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -200 0 0 {name=RL2 w=0.5u l=18.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -230 0 0 {name=l29 lab=vr}
C {lab_pin.sym} 220 -170 0 0 {name=l30 lab=d2}
T {matches RL, same drain voltages} 240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 250 0 0 {name=M5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 220 0 1 {name=l31 lab=s1}
C {lab_pin.sym} -220 250 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} -180 280 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -180 250 0 1 {name=l34 lab=VSS}
T {2 unit fingers, 20 uA} -130 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 180 250 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 220 280 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 220 250 0 1 {name=l38 lab=VSS}
T {2 unit fingers, 20 uA} 270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -100 0 0 {name=CV model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 450 -130 0 0 {name=l39 lab=vr}
C {lab_pin.sym} 450 -70 0 0 {name=l40 lab=VSS}
T {3.5 pF, dominant pole of the CM loop} 470 -110 0 0 0.2 0.2 {}
C {iopin.sym} -800 -500 0 0 {name=l41 lab=VDD}
C {iopin.sym} -800 -480 0 0 {name=l42 lab=VSS}
C {iopin.sym} -800 -460 0 0 {name=l43 lab=op}
C {iopin.sym} -800 -440 0 0 {name=l44 lab=on}
C {iopin.sym} -800 -420 0 0 {name=l45 lab=vref_cm}
C {iopin.sym} -800 -400 0 0 {name=l46 lab=vr}
C {iopin.sym} -800 -380 0 0 {name=l47 lab=vbn}
