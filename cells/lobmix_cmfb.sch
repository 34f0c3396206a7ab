v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SENSE} -1100 -720 0 0 0.4 0.4 {}
T {CM AMPLIFIER} -260 -720 0 0 0.4 0.4 {}
N -1400 -640 -200 -640 {}
N -200 -640 400 -640 {}
N -1400 520 -200 520 {}
N -200 520 400 520 {}
N 400 520 600 520 {}
N 600 520 700 520 {}
N 700 520 800 520 {}
N 800 520 900 520 {}
N -1400 -300 -1000 -300 {}
N -1000 -300 -600 -300 {}
N -1000 -300 -1000 -270 {}
N -600 -300 -600 -270 {}
N -1000 -210 -1000 -160 {}
N -1000 -160 -1000 -110 {}
N -600 -210 -600 -160 {}
N -600 -160 -600 -110 {}
N -1000 -160 -600 -160 {}
N -600 -160 300 -160 {}
N 300 -160 300 80 {}
N 300 80 360 80 {}
N -1400 -20 -1000 -20 {}
N -1000 -20 -600 -20 {}
N -1000 -50 -1000 -20 {}
N -600 -50 -600 -20 {}
N -1400 80 -240 80 {}
N -200 -640 -200 -550 {}
N -200 -490 -200 -410 {}
N -200 -350 -200 50 {}
N -200 110 -200 180 {}
N -200 180 -200 300 {}
N -200 360 -200 520 {}
N -160 -520 100 -520 {}
N 100 -520 360 -520 {}
N 100 -520 100 -350 {}
N 100 -350 -200 -350 {}
N 400 -640 400 -550 {}
N 400 -490 400 -450 {}
N 400 -450 400 -410 {}
N 400 -410 400 -350 {}
N 400 -350 400 50 {}
N 400 110 400 180 {}
N 400 180 400 300 {}
N 400 360 400 520 {}
N -200 180 70 180 {}
N 130 180 400 180 {}
N -1400 330 -260 330 {}
N -260 330 -240 330 {}
N -260 330 -260 430 {}
N -260 430 340 430 {}
N 340 430 340 330 {}
N 340 330 360 330 {}
N 400 -450 600 -450 {}
N 600 -450 700 -450 {}
N 700 -450 800 -450 {}
N 800 -450 900 -450 {}
N 900 -450 1000 -450 {}
N 900 -450 900 -410 {}
N 900 -350 900 520 {}
N 600 -450 600 -410 {}
N 600 -350 600 520 {}
N 700 -450 700 -410 {}
N 700 -350 700 520 {}
N 800 -450 800 -410 {}
N 800 -350 800 520 {}
C {iopin.sym} -1400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 520 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1400 -300 0 0 {name=p3 lab=op}
C {iopin.sym} -1400 -20 0 0 {name=p4 lab=on}
C {iopin.sym} -1400 80 0 0 {name=p5 lab=vref_cm}
C {iopin.sym} 1000 -450 0 1 {name=p6 lab=vr}
C {iopin.sym} -1400 330 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/rppd.sym} -1000 -240 0 0 {name=RS1 w=0.5u l=394u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {200k, light against the 10k load} -1190 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 -80 2 0 {name=RS2 w=0.5u l=394u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RS1} -980 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 -240 0 0 {name=CS1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {0.3 pF, removes the sense pole near 9 MHz} -840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 -80 2 0 {name=CS2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {matches CS1} -580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -520 0 1 {name=M3 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -520 0 0 {name=l1 lab=VDD}
T {4u, long L for gain} -120 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -520 0 0 {name=M4 l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -520 0 1 {name=l2 lab=VDD}
T {matches M3} 540 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -380 0 0 {name=RL w=0.5u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {7.8k lifts M3's drain toward vr
for equal M3 and M4 Vsd} -460 -400 0 0 0.2 0.2 {}
T {no shift below vr, so M2
keeps its Vds at ff_hot} 420 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 80 0 0 {name=M1 l=2u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 80 0 1 {name=l3 lab=VSS}
T {2u for less DIBL, whose offset
follows the M1 and M2 drains} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 80 0 0 {name=M2 l=2u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 80 0 1 {name=l4 lab=VSS}
T {vr falls as the CM rises} 540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 180 3 0 {name=RD w=0.5u l=130u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {66k degeneration, CM loop crossover} 10 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 330 0 0 {name=M5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 330 0 1 {name=l5 lab=VSS}
T {2 unit fingers, 20 uA} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 330 0 0 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 330 0 1 {name=l6 lab=VSS}
T {2 unit fingers, 20 uA} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -380 0 0 {name=CV1 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -380 0 0 {name=CV2 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -380 0 0 {name=CV3 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -380 0 0 {name=CV4 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
T {3.5 pF in four 24 um units,
dominant pole of the CM loop} 930 -390 0 0 0.2 0.2 {}
C {lab_wire.sym} 300 -40 0 0 {name=l7 lab=sense}
C {lab_wire.sym} 100 -440 0 0 {name=l8 lab=mirror}
C {lab_wire.sym} -200 -450 0 0 {name=l9 lab=load}
C {lab_wire.sym} -200 240 0 0 {name=l10 lab=reference_source}
C {lab_wire.sym} 400 240 0 0 {name=l11 lab=sense_source}
