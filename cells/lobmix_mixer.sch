v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -760 160 -760 {}
N 160 -760 320 -760 {}
N 320 -760 1100 -760 {}
N 1100 -760 1580 -760 {}
N 1580 -760 1620 -760 {}
N 40 -60 450 -60 {}
N 450 -60 970 -60 {}
N 970 -60 1620 -60 {}
N 160 -760 160 -710 {}
N 40 -680 120 -680 {}
N 160 -650 160 -320 {}
N 1580 -760 1580 -710 {}
N 1580 -650 1580 -320 {}
N 1620 -680 1660 -680 {}
N 320 -760 320 -690 {}
N 1100 -760 1100 -690 {}
N 320 -630 320 -600 {}
N 1100 -630 1100 -540 {}
N 320 -600 840 -600 {}
N 840 -600 1280 -600 {}
N 1280 -600 1360 -600 {}
N 1360 -600 1540 -600 {}
N 580 -540 1100 -540 {}
N 1100 -540 1280 -540 {}
N 1280 -540 1360 -540 {}
N 1360 -540 1540 -540 {}
N 320 -600 320 -430 {}
N 320 -370 320 -320 {}
N 580 -540 580 -430 {}
N 580 -370 580 -320 {}
N 840 -600 840 -430 {}
N 840 -370 840 -320 {}
N 1100 -540 1100 -430 {}
N 1100 -370 1100 -320 {}
N 320 -320 450 -320 {}
N 450 -320 580 -320 {}
N 840 -320 970 -320 {}
N 970 -320 1100 -320 {}
N 40 -480 260 -480 {}
N 260 -480 1040 -480 {}
N 40 -460 520 -460 {}
N 520 -460 780 -460 {}
N 260 -480 260 -400 {}
N 260 -400 280 -400 {}
N 520 -460 520 -400 {}
N 520 -400 540 -400 {}
N 780 -460 780 -400 {}
N 780 -400 800 -400 {}
N 1040 -480 1040 -400 {}
N 1040 -400 1060 -400 {}
N 240 -320 320 -320 {}
N 1100 -320 1500 -320 {}
N 450 -320 450 -250 {}
N 970 -320 970 -250 {}
N 450 -190 450 -60 {}
N 970 -190 970 -60 {}
N 40 -220 200 -220 {}
N 200 -220 410 -220 {}
N 40 -160 830 -160 {}
N 830 -160 910 -160 {}
N 910 -220 910 -160 {}
N 910 -220 930 -220 {}
N 200 -230 200 -220 {}
N 40 -290 200 -290 {}
N 830 -160 830 -150 {}
C {iopin.sym} 40 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -220 0 0 {name=p21 lab=rfp}
C {iopin.sym} 40 -160 0 0 {name=p22 lab=rfn}
C {iopin.sym} 40 -290 0 0 {name=p23 lab=vgrf}
C {iopin.sym} 40 -480 0 0 {name=p15 lab=logp}
C {iopin.sym} 40 -460 0 0 {name=p16 lab=logn}
C {iopin.sym} 240 -320 0 0 {name=p17 lab=xp}
C {iopin.sym} 1500 -320 0 1 {name=p18 lab=xn}
C {iopin.sym} 160 -320 0 0 {name=p5 lab=ctp}
C {iopin.sym} 1580 -320 0 1 {name=p7 lab=ctn}
C {iopin.sym} 1540 -600 0 1 {name=p9 lab=mp}
C {iopin.sym} 1540 -540 0 1 {name=p10 lab=mn}
C {iopin.sym} 40 -680 0 0 {name=p4 lab=bleed_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -680 0 0 {name=M7 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -680 0 1 {name=l3 lab=VDD}
T {0.75 mA bleed half,
long L for ro} 190 -700 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -680 0 1 {name=M8 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -680 0 0 {name=l6 lab=VDD}
T {0.75 mA bleed half,
long L for ro} 1370 -650 0 0 0.20 0.20 {}
C {lab_pin.sym} 1660 -680 0 1 {name=l8 lab=bleed_gate}
T {ctp, ctn go to the inductor taps} 170 -312 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 320 -660 0 0 {name=R3 w=4e-6 l=18.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RL 1.2k, drop VDD/4 at 0.25 mA;
4 x 18 um for 0.24 % pair sigma} 340 -700 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1100 -660 0 0 {name=R4 w=4e-6 l=18.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RL 1.2k, drop VDD/4 at 0.25 mA;
4 x 18 um for 0.24 % pair sigma} 1120 -700 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -570 0 0 {name=C1 model=cap_cmim w=17.2e-6 l=17.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 -570 2 0 {name=C2 model=cap_cmim w=17.2e-6 l=17.2e-6 m=1 spiceprefix=X}
T {C1, C2: output pole near 80 MHz;
plates mirrored for symmetry} 1260 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=M3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -400 0 1 {name=l11 lab=VSS}
T {24u: 1/gm near
320 Ohm at
0.25 mA (tt),
as the replica} 345 -430 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -400 0 0 {name=M4 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 1 {name=l12 lab=VSS}
T {24u: 1/gm near
320 Ohm at
0.25 mA (tt),
as the replica} 605 -430 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -400 0 0 {name=M5 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -400 0 1 {name=l13 lab=VSS}
T {24u: 1/gm near
320 Ohm at
0.25 mA (tt),
as the replica} 865 -430 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -400 0 0 {name=M6 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -400 0 1 {name=l14 lab=VSS}
T {24u: 1/gm near
320 Ohm at
0.25 mA (tt),
as the replica} 1125 -430 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 -220 0 0 {name=M1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 450 -220 0 1 {name=l19 lab=VSS}
T {32u: gm near 9 mS
at 1 mA, as the replica} 475 -230 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -220 0 0 {name=M2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -220 0 1 {name=l20 lab=VSS}
T {32u: gm near 9 mS
at 1 mA, as the replica} 995 -230 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 200 -260 2 0 {name=R1 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10k gate bias} 215 -280 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 830 -120 0 0 {name=R2 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 830 -90 0 0 {name=l24 lab=vgrf}
T {10k gate bias} 850 -140 0 0 0.20 0.20 {}
