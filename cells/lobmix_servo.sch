v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BLEED SERVO} -400 -900 0 0 0.40 0.40 {}
T {The OTA drives the bleed through a 1:16 PMOS mirror, because its output cannot reach the bleed gate level.} -400 -960 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -400 -800 0 0 {name=R6 w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -830 0 0 {name=l1 lab=mp}
C {lab_pin.sym} -400 -770 0 0 {name=l2 lab=sense}
T {100k, light load on RL} -355 -792 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -400 -700 0 0 {name=R7 w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -730 0 0 {name=l3 lab=mn}
C {lab_pin.sym} -400 -670 0 0 {name=l4 lab=sense}
T {100k, light load on RL} -355 -692 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -820 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -790 0 1 {name=l5 lab=servo_mirror}
C {lab_pin.sym} -220 -820 0 0 {name=l6 lab=servo_mirror}
C {lab_pin.sym} -180 -850 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -180 -820 0 1 {name=l8 lab=VDD}
T {OTA mirror, long L for gain} -155 -812 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -820 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -790 0 1 {name=l9 lab=bo}
C {lab_pin.sym} -40 -820 0 0 {name=l10 lab=servo_mirror}
C {lab_pin.sym} 0 -850 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 0 -820 0 1 {name=l12 lab=VDD}
T {OTA mirror, long L for gain} 25 -812 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -720 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -750 0 1 {name=l13 lab=servo_mirror}
C {lab_pin.sym} -220 -720 0 0 {name=l14 lab=vref_m}
C {lab_pin.sym} -180 -690 0 1 {name=l15 lab=servo_tail}
C {lab_pin.sym} -180 -720 0 1 {name=l16 lab=VSS}
T {long L, low gm for a slow loop} -155 -712 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -720 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -750 0 1 {name=l17 lab=bo}
C {lab_pin.sym} -40 -720 0 0 {name=l18 lab=sense}
C {lab_pin.sym} 0 -690 0 1 {name=l19 lab=servo_tail}
C {lab_pin.sym} 0 -720 0 1 {name=l20 lab=VSS}
T {long L, low gm for a slow loop} 25 -712 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -110 -620 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -90 -650 0 1 {name=l21 lab=servo_tail}
C {lab_pin.sym} -130 -620 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} -90 -590 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -90 -620 0 1 {name=l24 lab=VSS}
T {10 uA unit} -65 -612 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 140 -700 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 -730 0 0 {name=l25 lab=bi}
C {lab_pin.sym} 140 -670 0 0 {name=l26 lab=VSS}
T {dominant pole, sets PM} 185 -692 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -700 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -730 0 1 {name=l27 lab=bleed_gate}
C {lab_pin.sym} 300 -700 0 0 {name=l28 lab=bi}
C {lab_pin.sym} 340 -670 0 1 {name=l29 lab=driver_source}
C {lab_pin.sym} 340 -700 0 1 {name=l30 lab=VSS}
T {drives the bleed mirror} 365 -692 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 340 -600 0 0 {name=R5 w=0.5e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -630 0 0 {name=l31 lab=driver_source}
C {lab_pin.sym} 340 -570 0 0 {name=l32 lab=VSS}
T {degeneration, lowers loop gain} 385 -592 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -880 0 0 {name=M9 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -850 0 1 {name=l33 lab=bleed_gate}
C {lab_pin.sym} 300 -880 0 0 {name=l34 lab=bleed_gate}
C {lab_pin.sym} 340 -910 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 340 -880 0 1 {name=l36 lab=VDD}
T {bleed mirror unit, 1/16 of a half} 365 -872 0 0 0.20 0.20 {}
C {iopin.sym} -400 300 0 0 {name=p100 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p101 lab=VSS}
C {iopin.sym} -400 340 0 0 {name=p102 lab=mp}
C {iopin.sym} -400 360 0 0 {name=p103 lab=mn}
C {iopin.sym} -400 380 0 0 {name=p104 lab=vref_m}
C {iopin.sym} -400 400 0 0 {name=p105 lab=vbn}
C {iopin.sym} -400 420 0 0 {name=p106 lab=bleed_gate}
C {iopin.sym} -400 440 0 0 {name=p107 lab=bo}
C {iopin.sym} -400 460 0 0 {name=p108 lab=bi}
T {bo and bi are joined one level up; the stability bench opens the servo there} -380 500 0 0 0.2 0.2 {}
