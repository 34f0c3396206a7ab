v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} -620 -820 0 0 0.4 0.4 {}
T {CONSTANT-GM CORE, K = 4} -220 -820 0 0 0.4 0.4 {}
T {GM REPLICA AND X NODE LOOP} 600 -820 0 0 0.4 0.4 {}
T {The loop holds the R1 drop at VDD - vref_m, so the Gm current is VDD/RL like the switch current.} 600 -780 0 0 0.2 0.2 {}
T {REFERENCE DIVIDER, 24 EQUAL UNITS} 2360 -820 0 0 0.4 0.4 {}
N -700 -700 2400 -700 {}
N -700 200 3200 200 {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 200 0 0 {name=p2 lab=VSS}
C {iopin.sym} 50 -120 0 1 {name=p3 lab=vbn}
C {iopin.sym} 400 -480 0 1 {name=p4 lab=vbp}
C {iopin.sym} 1760 -270 0 1 {name=p5 lab=vgrf}
C {iopin.sym} 2040 -160 0 1 {name=p6 lab=vref_m}
C {iopin.sym} 2600 100 0 1 {name=p7 lab=vref_lo}
C {iopin.sym} 2720 -240 0 1 {name=p8 lab=vref_cm}
C {iopin.sym} 800 -500 0 1 {name=p9 lab=replica_drain}
C {iopin.sym} 860 -500 0 0 {name=p10 lab=gi}
T {replica_drain and gi are joined one level up;
the stability bench opens the Gm replica loop there} 600 -750 0 0 0.2 0.2 {}

N -500 -700 -500 -630 {}
N -560 -600 -540 -600 {}
N -560 -600 -560 200 {}
N -500 -570 -500 -400 {}
N -500 -400 -500 -230 {}
N -500 -170 -500 200 {}
N -500 -400 60 -400 {}
N -200 -280 -440 -280 {}
N -440 -280 -440 -200 {}
N -440 -200 -460 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -600 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 -600 0 1 {name=l1 lab=VDD}
T {weak pull-up,
under 1 uA} -440 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -200 0 1 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 -200 0 0 {name=l2 lab=VSS}
T {quarter unit, outpulls
M5 once vbn is up} -430 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -400 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -400 0 1 {name=l3 lab=VSS}
T {kick into the core,
off once start is low} -170 -460 0 0 0.2 0.2 {}

N -200 -700 -200 -630 {}
N -200 -570 -200 -230 {}
N -200 -170 -200 200 {}
N 250 -700 250 -630 {}
N 250 -570 250 -230 {}
N 250 -170 250 -90 {}
N 250 -30 250 200 {}
N -160 -600 210 -600 {}
N 0 -600 0 -480 {}
N 0 -480 250 -480 {}
N 250 -480 400 -480 {}
N 100 -480 100 -430 {}
N 100 -370 100 -320 {}
N -200 -320 100 -320 {}
N -100 -320 -100 -200 {}
N -160 -200 210 -200 {}
N 50 -200 50 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -600 0 1 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -600 0 0 {name=l4 lab=VDD}
T {two vbp units,
20 uA per branch} -140 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 -600 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 -600 0 1 {name=l5 lab=VDD}
T {two vbp units, vbp diode} 270 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -200 0 1 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -200 0 0 {name=l6 lab=VSS}
T {two vbn units,
vbn diode} -140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -200 0 0 {name=M2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 -200 0 1 {name=l7 lab=VSS}
T {K = 4 times M1} 390 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 -60 0 0 {name=R0 w=1u l=18.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets 20 uA,
gm of M1 is 1/R0} 100 60 0 0 0.2 0.2 {}

N 700 -700 700 -630 {}
N 700 -570 700 -500 {}
N 700 -500 700 -430 {}
N 700 -500 800 -500 {}
N 620 -700 620 -400 {}
N 620 -400 660 -400 {}
N 700 -370 700 -230 {}
N 700 -170 700 200 {}
C {sg13g2_pr/rppd.sym} 700 -600 0 0 {name=R1 w=1u l=8.66u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {near 2 RL, VDD/4 across
it gives 125 uA, trimmed
for loop offset} 440 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -400 0 0 {name=M8 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -400 0 1 {name=l8 lab=VSS}
T {half-width switch at
125 uA, same density} 760 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -200 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -200 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 660 -200 0 0 {name=l10 lab=vgrf}
T {one finger of the Gm
device, 125 uA} 760 -200 0 0 0.2 0.2 {}

N 860 -500 960 -500 {}
N 1000 -700 1000 -530 {}
N 1000 -470 1000 -350 {}
N 1000 -350 1000 -230 {}
N 1000 -170 1000 200 {}
N 1000 -350 1260 -350 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -500 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -500 0 1 {name=l11 lab=VSS}
T {shifts into the
PMOS pair range} 1060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -200 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -200 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 960 -200 0 0 {name=l13 lab=vbn}
T {unit sink} 1060 -210 0 0 0.2 0.2 {}

N 1400 -700 1400 -580 {}
N 1400 -520 1400 -450 {}
N 1300 -450 1500 -450 {}
N 1300 -450 1300 -380 {}
N 1500 -450 1500 -380 {}
N 1300 -320 1300 -260 {}
N 1300 -260 1300 -230 {}
N 1300 -170 1300 200 {}
N 1340 -200 1460 -200 {}
N 1400 -200 1400 -260 {}
N 1400 -260 1300 -260 {}
N 1500 -320 1500 -270 {}
N 1500 -270 1500 -230 {}
N 1500 -170 1500 200 {}
N 1500 -270 1650 -270 {}
N 1650 -270 1760 -270 {}
N 1650 -270 1650 -130 {}
N 1650 -70 1650 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -550 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -550 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1360 -550 0 0 {name=l15 lab=vbp}
T {unit tail, 10 uA} 1440 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -350 0 0 {name=M16 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -350 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -350 0 1 {name=M17 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -350 0 0 {name=l17 lab=VDD}
T {M16, M17: 32u, deep weak inversion, a low Vsg
leaves the tail in saturation at ss, 85 C} 1160 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -200 0 1 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -200 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -200 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -200 0 1 {name=l19 lab=VSS}
T {M18, M19: mirror load, unit size} 1300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 -100 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {0.6 pF dominant
pole and filter} 1680 -40 0 0 0.2 0.2 {}

N 1900 -700 1900 -530 {}
N 1900 -470 1900 -350 {}
N 1900 -350 1900 -230 {}
N 1900 -170 1900 200 {}
N 1540 -350 1900 -350 {}
N 1940 -500 2100 -500 {}
N 2100 -500 2100 -160 {}
N 2100 -160 2400 -160 {}
N 2040 -160 2100 -160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -500 0 1 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -500 0 0 {name=l20 lab=VSS}
T {matches M11} 1960 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -200 0 1 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -200 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1940 -200 0 1 {name=l22 lab=vbn}
T {unit sink} 1960 -160 0 0 0.2 0.2 {}

N 2400 -700 2400 -630 {}
N 2400 -570 2400 -550 {}
N 2400 -490 2400 -470 {}
N 2400 -410 2400 -390 {}
N 2400 -330 2400 -310 {}
N 2400 -250 2400 -230 {}
N 2400 -170 2400 -150 {}
N 2400 -90 2400 -70 {}
N 2400 -10 2400 40 {}
N 2400 40 2600 40 {}
N 2600 40 2800 40 {}
N 2600 40 2600 100 {}
N 2800 40 2800 -10 {}
N 2800 -70 2800 -90 {}
N 2800 -150 2800 -170 {}
N 2800 -230 2800 -250 {}
N 2800 -240 2720 -240 {}
N 2800 -310 2800 -330 {}
N 2800 -390 2800 -410 {}
N 2800 -470 2800 -490 {}
N 2800 -550 2800 -570 {}
N 2800 -630 2800 -660 {}
N 2800 -660 3200 -660 {}
N 3200 -660 3200 -630 {}
N 3200 -570 3200 -550 {}
N 3200 -490 3200 -470 {}
N 3200 -410 3200 -390 {}
N 3200 -330 3200 -310 {}
N 3200 -250 3200 -230 {}
N 3200 -170 3200 -150 {}
N 3200 -90 3200 -70 {}
N 3200 -10 3200 200 {}
C {sg13g2_pr/rppd.sym} 2400 -600 0 0 {name=R10 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -520 0 0 {name=R11 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -440 0 0 {name=R12 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -360 0 0 {name=R13 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -280 0 0 {name=R14 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -200 0 0 {name=R15 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -120 0 0 {name=R16 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -40 0 0 {name=R17 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -40 2 0 {name=R18 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -120 2 0 {name=R19 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -200 2 0 {name=R20 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -280 2 0 {name=R21 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -360 2 0 {name=R22 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -440 2 0 {name=R23 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -520 2 0 {name=R24 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -600 2 0 {name=R25 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3200 -600 0 0 {name=R26 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3200 -520 0 0 {name=R27 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3200 -440 0 0 {name=R28 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3200 -360 0 0 {name=R29 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3200 -280 0 0 {name=R30 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3200 -200 0 0 {name=R31 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3200 -120 0 0 {name=R32 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3200 -40 0 0 {name=R33 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R10 to R33 are equal 3.2 kOhm units, 16 uA in all} 2360 260 0 0 0.2 0.2 {}
T {taps at 18/24, 16/24 and 13/24 of VDD} 2360 290 0 0 0.2 0.2 {}
