v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -500 320 -500 {}
N 320 -500 500 -500 {}
N 500 -500 780 -500 {}
N 780 -500 1260 -500 {}
N 0 260 320 260 {}
N 320 260 500 260 {}
N 500 260 680 260 {}
N 680 260 880 260 {}
N 880 260 1120 260 {}
N 1120 260 1260 260 {}
N 0 -60 70 -60 {}
N 0 20 70 20 {}
N 130 -60 130 -20 {lab=sense}
N 130 -20 130 20 {lab=sense}
N 130 -20 280 -20 {lab=sense}
N 320 -50 320 -500 {}
N 320 10 320 60 {lab=sense_shift}
N 320 60 320 90 {lab=sense_shift}
N 320 150 320 260 {}
N 0 -220 460 -220 {}
N 500 -250 500 -500 {}
N 500 -190 500 -150 {lab=reference_shift}
N 500 -150 500 90 {lab=reference_shift}
N 500 150 500 260 {}
N 0 200 260 200 {}
N 260 200 260 120 {}
N 260 120 280 120 {}
N 260 200 440 200 {}
N 440 200 440 120 {}
N 440 120 460 120 {}
N 500 -150 600 -150 {lab=reference_shift}
N 600 -150 600 -220 {lab=reference_shift}
N 600 -220 640 -220 {lab=reference_shift}
N 320 60 560 60 {lab=sense_shift}
N 560 60 560 -120 {lab=sense_shift}
N 560 -120 820 -120 {lab=sense_shift}
N 820 -120 820 -220 {lab=sense_shift}
N 820 -220 840 -220 {lab=sense_shift}
N 780 -410 780 -500 {}
N 780 -350 780 -290 {lab=servo_tail}
N 680 -250 680 -290 {lab=servo_tail}
N 680 -290 700 -290 {lab=servo_tail}
N 700 -290 780 -290 {lab=servo_tail}
N 780 -290 880 -290 {lab=servo_tail}
N 880 -290 900 -290 {lab=servo_tail}
N 880 -290 880 -250 {lab=servo_tail}
N 680 -220 700 -220 {lab=servo_tail}
N 700 -220 700 -290 {lab=servo_tail}
N 880 -220 900 -220 {lab=servo_tail}
N 900 -220 900 -290 {lab=servo_tail}
N 0 -440 720 -440 {}
N 720 -440 720 -380 {}
N 720 -380 740 -380 {}
N 680 -190 680 -60 {lab=servo_mirror}
N 680 -60 680 -10 {lab=servo_mirror}
N 680 -60 760 -60 {lab=servo_mirror}
N 760 -60 760 20 {lab=servo_mirror}
N 720 20 760 20 {lab=servo_mirror}
N 760 20 840 20 {lab=servo_mirror}
N 680 50 680 260 {}
N 880 50 880 260 {}
N 880 -190 880 -100 {}
N 880 -100 880 -10 {}
N 880 -100 1000 -100 {}
N 1060 -100 1120 -100 {}
N 1120 -100 1120 -50 {}
N 1120 10 1120 260 {}
N 1120 -100 1220 -100 {}
N 1260 -70 1260 -50 {lab=driver_source}
N 1260 -50 1260 -30 {lab=driver_source}
N 1260 30 1260 260 {}
N 1260 -330 1260 -500 {}
N 1260 -270 1260 -260 {}
N 1260 -260 1260 -130 {}
N 1220 -300 1200 -300 {}
N 1200 -300 1200 -260 {}
N 1200 -260 1260 -260 {}
N 1260 -260 1340 -260 {}
C {iopin.sym} 0 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 260 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -60 0 0 {name=p3 lab=mp}
C {iopin.sym} 0 20 0 0 {name=p4 lab=mn}
C {iopin.sym} 0 -220 0 0 {name=p10 lab=vref_m}
C {iopin.sym} 0 200 0 0 {name=p11 lab=vbn}
C {iopin.sym} 0 -440 0 0 {name=p14 lab=vbp}
C {iopin.sym} 1340 -260 0 1 {name=p16 lab=bleed_gate}
C {iopin.sym} 1000 -100 0 1 {name=p12 lab=bo}
C {iopin.sym} 1060 -100 0 0 {name=p13 lab=bi}
C {sg13g2_pr/rppd.sym} 100 -60 3 0 {name=R6 w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 20 3 0 {name=R7 w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R6, R7: 100k,
light load on RL} 40 50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -20 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -220 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -220 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 120 0 1 {name=l4 lab=VSS}
T {M11, M12: followers,
shift V_M and vref_m
into the pair's range} 340 -130 0 0 0.20 0.20 {}
T {M13, M14: half
the vbn unit, 5 uA} 340 160 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -380 0 0 {name=M15 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -380 0 1 {name=l5 lab=VDD}
T {M15: 1.2 uA tail, 1/8 of the
vbp unit: low gm, slow loop} 800 -420 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -220 0 0 {name=M16 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -220 0 0 {name=M17 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M16, M17: weak inversion
for a low Vsg; n-well
on the tail} 920 -280 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 1 {name=M18 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 20 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 20 0 0 {name=M19 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 20 0 1 {name=l7 lab=VSS}
T {M18, M19: narrow and long,
so the diode sits near bo
(small systematic offset)} 700 80 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -20 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {C3: dominant
pole, sets PM} 1000 0 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -100 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -100 0 1 {name=l8 lab=VSS}
T {M10: driver, its gate
sits near the M18 level} 1290 -130 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R5 w=0.5e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R5: degeneration,
sets loop gain} 1290 20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -300 0 0 {name=M9 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -300 0 1 {name=l9 lab=VDD}
T {M9: bleed mirror unit,
1/16 of a half} 1290 -360 0 0 0.20 0.20 {}
T {NMOS followers shift V_M and vref_m down into the PMOS pair's range, so that its output reaches the driver gate at every corner.} 0 -580 0 0 0.20 0.20 {}
T {bo and bi are joined one level up;
the stability bench opens the servo there} 940 -60 0 0 0.20 0.20 {}
C {lab_wire.sym} 200 -20 0 0 {name=l17 lab=sense}
C {lab_wire.sym} 420 60 0 0 {name=l18 lab=sense_shift}
C {lab_wire.sym} 550 -150 0 0 {name=l19 lab=reference_shift}
C {lab_wire.sym} 740 -290 0 0 {name=l20 lab=servo_tail}
C {lab_wire.sym} 720 -60 0 0 {name=l21 lab=servo_mirror}
C {lab_wire.sym} 1260 -50 0 0 {name=l22 lab=driver_source}
