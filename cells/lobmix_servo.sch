v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -420 320 -420 {}
N 320 -420 520 -420 {}
N 520 -420 960 -420 {}
N 960 -420 1160 -420 {}
N 0 220 620 220 {}
N 620 220 820 220 {}
N 820 220 960 220 {}
N 960 220 1160 220 {}
N 0 -40 70 -40 {}
N 0 40 70 40 {}
N 130 -40 130 0 {lab=sense}
N 130 0 130 40 {lab=sense}
N 320 -420 320 -330 {}
N 520 -420 520 -330 {}
N 320 -270 320 -230 {lab=servo_mirror}
N 320 -230 320 -200 {lab=servo_mirror}
N 320 -200 320 -180 {lab=servo_mirror}
N 520 -270 520 -230 {}
N 520 -230 520 -180 {}
N 360 -300 420 -300 {}
N 420 -300 480 -300 {}
N 420 -300 420 -230 {}
N 320 -230 420 -230 {}
N 320 -120 320 -80 {}
N 520 -120 520 -80 {}
N 320 -80 400 -80 {lab=servo_tail}
N 400 -80 520 -80 {lab=servo_tail}
N 520 -80 620 -80 {lab=servo_tail}
N 620 -80 620 70 {lab=servo_tail}
N 620 130 620 220 {}
N 0 -150 280 -150 {}
N 130 0 300 0 {}
N 300 0 460 0 {}
N 460 -150 460 0 {}
N 460 -150 480 -150 {}
N 0 100 580 100 {}
N 520 -230 660 -230 {}
N 740 -230 820 -230 {}
N 820 -230 820 -120 {}
N 820 -120 820 -50 {}
N 820 10 820 220 {}
N 820 -120 920 -120 {}
N 960 -90 960 -60 {lab=driver_source}
N 960 -60 960 -10 {lab=driver_source}
N 960 50 960 220 {}
N 960 -420 960 -350 {}
N 960 -290 960 -250 {}
N 960 -250 960 -200 {}
N 960 -200 960 -150 {}
N 900 -320 920 -320 {}
N 900 -320 900 -250 {}
N 900 -250 960 -250 {}
N 960 -200 1100 -200 {}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 220 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -40 0 0 {name=p3 lab=mp}
C {iopin.sym} 0 40 0 0 {name=p4 lab=mn}
C {iopin.sym} 0 -150 0 0 {name=p10 lab=vref_m}
C {iopin.sym} 0 100 0 0 {name=p11 lab=vbn}
C {iopin.sym} 1100 -200 0 1 {name=p16 lab=bleed_gate}
C {iopin.sym} 660 -230 0 1 {name=p12 lab=bo}
C {iopin.sym} 740 -230 0 0 {name=p13 lab=bi}
C {sg13g2_pr/rppd.sym} 100 -40 3 0 {name=R6 w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 40 3 0 {name=R7 w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R6, R7: 100k,
light load on RL} 40 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 1 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -300 0 0 {name=l5 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -300 0 1 {name=l6 lab=VDD}
T {M13, M14: OTA mirror,
long L for gain} 560 -360 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l8 lab=VSS}
T {M11, M12: long L, low gm
for a slow loop} 120 -230 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l9 lab=VSS}
T {10 uA unit} 645 108 0 0 0.20 0.20 {}
T {bo and bi are joined one level up;
the stability bench opens the servo there} 600 -290 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 820 -20 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {dominant pole,
sets PM} 700 10 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -120 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -120 0 1 {name=l14 lab=VSS}
T {drives the
bleed mirror} 985 -100 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 960 20 0 0 {name=R5 w=0.5e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration,
lowers loop gain} 985 40 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -320 0 0 {name=M9 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -320 0 1 {name=l15 lab=VDD}
T {bleed mirror unit,
1/16 of a half} 985 -380 0 0 0.20 0.20 {}
T {The OTA drives the bleed through a 1:16 PMOS mirror, because its output cannot reach the bleed gate level.} 0 -500 0 0 0.20 0.20 {}
C {lab_wire.sym} 300 0 0 0 {name=l17 lab=sense}
C {lab_wire.sym} 320 -200 0 0 {name=l18 lab=servo_mirror}
C {lab_wire.sym} 400 -80 0 0 {name=l19 lab=servo_tail}
C {lab_wire.sym} 960 -60 0 0 {name=l20 lab=driver_source}
