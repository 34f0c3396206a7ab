v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT RESISTORS} -620 -800 0 0 0.4 0.4 {}
T {FIRST STAGE} -20 -800 0 0 0.4 0.4 {}
T {MILLER NETWORK AND OUTPUT STAGE} 420 -800 0 0 0.4 0.4 {}
N -800 -700 0 -700 {}
N 0 -700 300 -700 {}
N 300 -700 1100 -700 {}
N -800 400 150 400 {}
N 150 400 540 400 {}
N 540 400 780 400 {}
N 780 400 1100 400 {}
N -800 -100 -450 -100 {}
N -450 -100 -330 -100 {}
N -270 -100 -150 -100 {}
N -150 -100 -40 -100 {}
N -800 -250 -330 -250 {}
N -270 -250 -150 -250 {}
N -150 -250 -150 -100 {}
N -150 -100 -150 30 {}
N -450 -100 -450 30 {}
N -450 30 -430 30 {}
N -370 30 -330 30 {}
N -270 30 -150 30 {}
N -800 150 -400 150 {}
N -400 150 -400 70 {}
N -800 220 110 220 {}
N -800 -400 240 -400 {}
N 240 -400 240 -100 {}
N 240 -100 260 -100 {}
N 0 -700 0 -630 {}
N 0 -570 0 -500 {}
N 0 -500 0 -130 {}
N 300 -700 300 -630 {}
N 300 -570 300 -350 {}
N 300 -350 300 -130 {}
N 40 -600 150 -600 {}
N 150 -600 260 -600 {}
N 150 -600 150 -500 {}
N 150 -500 0 -500 {}
N 0 -70 0 -20 {}
N 300 -70 300 -20 {}
N 0 -20 150 -20 {}
N 150 -20 300 -20 {}
N 150 -20 150 190 {}
N 150 250 150 400 {}
N 300 -350 420 -350 {}
N 420 -350 1060 -350 {}
N 420 -350 420 -150 {}
N 420 -150 420 50 {}
N 480 -150 900 -150 {}
N 900 -150 900 50 {}
N 960 -150 1100 -150 {}
N 480 50 540 50 {}
N 540 50 630 50 {}
N 690 50 780 50 {}
N 780 50 840 50 {}
N 540 50 540 100 {}
N 540 160 540 400 {}
N 780 50 780 100 {}
N 780 160 780 400 {}
N 1100 -700 1100 -380 {}
N 1100 -320 1100 -150 {}
N 1100 -150 1100 0 {}
N 1100 0 1100 270 {}
N 1100 0 1300 0 {}
N 1100 330 1100 400 {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 400 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -100 0 0 {name=p3 lab=m}
C {iopin.sym} -800 -400 0 0 {name=p4 lab=vr}
C {iopin.sym} 1300 0 0 1 {name=p5 lab=o}
C {iopin.sym} -800 -250 0 0 {name=p6 lab=fb}
C {iopin.sym} -800 150 0 0 {name=p7 lab=rng_b}
C {iopin.sym} -800 220 0 0 {name=p8 lab=vbn}
T {fb is joined to o one level up} -780 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 50 3 0 {name=MR l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 30 1 0 {name=l1 lab=m}
T {range switch in its own well at m,
30u for about 100 Ohm} -620 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 30 3 0 {name=RB w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Rin_b 5.46k, with MR 5.56k} -330 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -100 3 0 {name=RA w=1u l=194.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Rin_a 50k, always in} -330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -250 3 0 {name=RF w=1u l=108.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Rf 28k} -330 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=M1 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -100 0 1 {name=l2 lab=VSS}
T {40u x 1u for flicker and
0.9 mV pair offset sigma} 20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 0 0 {name=M2 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -100 0 1 {name=l3 lab=VSS}
T {matches M1} 320 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -600 0 1 {name=M3 l=0.75u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -600 0 0 {name=l4 lab=VDD}
T {wide for low Vsg, keeps M1
saturated at high VG; 0.75u
for the output's flicker corner} -200 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -600 0 0 {name=M4 l=0.75u w=60u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -600 0 1 {name=l5 lab=VDD}
T {matches M3} 320 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 220 0 0 {name=M5 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 220 0 1 {name=l6 lab=VSS}
T {8 unit fingers, 80 uA} 260 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -150 3 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1.0 pF, sets the high-range GBW} 430 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 930 -150 3 0 {name=RZ w=2u l=4.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {600 Ohm nulling for both Miller caps} 700 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 50 3 0 {name=CC2A model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
T {2.65 pF, in series
with CC2B} 500 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 70 3 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 50 1 0 {name=l7 lab=VSS}
C {lab_pin.sym} 660 90 3 0 {name=l8 lab=rng_b}
T {on in the low range, sits at 0 V
for full gate drive} 600 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 870 50 3 0 {name=CC2B model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
T {adds 1.33 pF for
loop factor 0.64} 920 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 130 0 0 {name=RY1 w=0.5u l=394u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {200k, holds MS at 0 V} 400 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 130 0 0 {name=RY2 w=0.5u l=394u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RY1} 800 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -350 0 0 {name=M6 l=0.2u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -350 0 1 {name=l9 lab=VDD}
T {Vsg near M3 for M2 headroom,
gm 6 mS} 1140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=M7 l=1u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 300 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1060 300 0 0 {name=l11 lab=vbn}
T {40 unit fingers, 400 uA} 1140 230 0 0 0.2 0.2 {}
C {lab_wire.sym} -90 -100 0 0 {name=l12 lab=vg}
C {lab_wire.sym} -350 30 0 0 {name=l13 lab=range_drain}
C {lab_wire.sym} 150 -550 0 0 {name=l14 lab=mirror}
C {lab_wire.sym} 360 -350 0 0 {name=l15 lab=stage1}
C {lab_wire.sym} 75 -20 0 0 {name=l16 lab=tail}
