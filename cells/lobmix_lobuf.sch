v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML PAIR} -400 -420 0 0 0.40 0.40 {}
T {The tail copies the replica 20:1, so I*R_LO follows VDD/3.} -400 -480 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=20}
C {lab_pin.sym} 200 -330 0 0 {name=l1 lab=lotop}
C {lab_pin.sym} 200 -270 0 0 {name=l2 lab=logp}
T {R_LO, 20 replica units} 245 -292 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R2 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=20}
C {lab_pin.sym} 400 -330 0 0 {name=l3 lab=lotop}
C {lab_pin.sym} 400 -270 0 0 {name=l4 lab=logn}
T {R_LO, 20 replica units} 445 -292 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 300 -420 0 0 {name=R4 w=16e-6 l=1.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -450 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 300 -390 0 0 {name=l61 lab=lotop}
T {25 Ohm common load: the tail current drops the LO high level 55 to 75 mV below VDD, so the on switch stays saturated at the LO peak fast and hot} 345 -430 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -160 0 0 {name=M2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -190 0 1 {name=l5 lab=logp}
C {lab_pin.sym} 360 -160 0 0 {name=l6 lab=lon}
C {lab_pin.sym} 400 -130 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 400 -160 0 1 {name=l8 lab=VSS}
T {full switching at 0.2 V peak} 425 -152 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -160 0 0 {name=M1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -190 0 1 {name=l9 lab=logn}
C {lab_pin.sym} 160 -160 0 0 {name=l10 lab=lop}
C {lab_pin.sym} 200 -130 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 200 -160 0 1 {name=l12 lab=VSS}
T {full switching at 0.2 V peak} 225 -152 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -40 0 0 {name=M3 l=0.5u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -70 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 260 -40 0 0 {name=l14 lab=ti}
C {lab_pin.sym} 300 -10 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 300 -40 0 1 {name=l16 lab=VSS}
T {2.5 mA, 20 replica units} 325 -32 0 0 0.20 0.20 {}
T {SWING REPLICA} -400 80 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=R3 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 700 -270 0 0 {name=l18 lab=replica}
T {replica unit of R_LO} 745 -292 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -160 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -190 0 1 {name=l19 lab=replica}
C {lab_pin.sym} 660 -160 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 700 -130 0 1 {name=l21 lab=replica_tail}
C {lab_pin.sym} 700 -160 0 1 {name=l22 lab=VSS}
T {1/20 of the on device} 725 -152 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -40 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -70 0 1 {name=l23 lab=replica_tail}
C {lab_pin.sym} 660 -40 0 0 {name=l24 lab=ti}
C {lab_pin.sym} 700 -10 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 700 -40 0 1 {name=l26 lab=VSS}
T {1/20 of the tail} 725 -32 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 180 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 210 0 1 {name=l27 lab=ota_mirror}
C {lab_pin.sym} 860 180 0 0 {name=l28 lab=ota_mirror}
C {lab_pin.sym} 900 150 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 900 180 0 1 {name=l30 lab=VDD}
T {OTA mirror, long L for gain} 925 188 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 180 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 210 0 1 {name=l31 lab=to}
C {lab_pin.sym} 1040 180 0 0 {name=l32 lab=ota_mirror}
C {lab_pin.sym} 1080 150 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1080 180 0 1 {name=l34 lab=VDD}
T {OTA mirror, long L for gain} 1105 188 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 280 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 250 0 1 {name=l35 lab=ota_mirror}
C {lab_pin.sym} 860 280 0 0 {name=l36 lab=replica}
C {lab_pin.sym} 900 310 0 1 {name=l37 lab=ota_tail}
C {lab_pin.sym} 900 280 0 1 {name=l38 lab=VSS}
T {OTA pair, long L for gain and matching} 925 288 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 280 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 250 0 1 {name=l39 lab=to}
C {lab_pin.sym} 1040 280 0 0 {name=l40 lab=vref_lo}
C {lab_pin.sym} 1080 310 0 1 {name=l41 lab=ota_tail}
C {lab_pin.sym} 1080 280 0 1 {name=l42 lab=VSS}
T {OTA pair, long L for gain and matching} 1105 288 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 380 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 990 350 0 1 {name=l43 lab=ota_tail}
C {lab_pin.sym} 950 380 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 990 410 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 990 380 0 1 {name=l46 lab=VSS}
T {10 uA unit} 1015 388 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 500 40 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 10 0 0 {name=l47 lab=ti}
C {lab_pin.sym} 500 70 0 0 {name=l48 lab=VSS}
T {dominant pole, holds the gate at LO rate} 545 48 0 0 0.20 0.20 {}
C {iopin.sym} -400 300 0 0 {name=p49 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p50 lab=VSS}
C {iopin.sym} -400 340 0 0 {name=p51 lab=lop}
C {iopin.sym} -400 360 0 0 {name=p52 lab=lon}
C {iopin.sym} -400 380 0 0 {name=p53 lab=vbn}
C {iopin.sym} -400 400 0 0 {name=p54 lab=vref_lo}
C {iopin.sym} -400 410 0 0 {name=p57 lab=to}
C {iopin.sym} -400 415 0 0 {name=p58 lab=ti}
T {to and ti are joined one level up; the stability bench opens the swing loop there} -380 460 0 0 0.2 0.2 {}
C {iopin.sym} -400 420 0 0 {name=p55 lab=logp}
C {iopin.sym} -400 440 0 0 {name=p56 lab=logn}
