v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML PAIR AND COMMON LOAD} 180 -900 0 0 0.4 0.4 {}
T {SWING REPLICA AND LOOP} 980 -900 0 0 0.4 0.4 {}
T {HIGH-LEVEL REPLICA AND LOOP} 2080 -900 0 0 0.4 0.4 {}
T {The pair, tail and common load are 40 times their replicas, so lotop follows rtop and the swing follows the replica.} 180 -960 0 0 0.2 0.2 {}
N 100 -760 3260 -760 {}
C {lab_pin.sym} 100 -760 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 100 140 3260 140 {}
C {lab_pin.sym} 100 140 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=M11 l=0.13u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -640 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {common load, 40 x M12, triode} 430 -628 0 0 0.2 0.2 {}
N 420 -670 420 -760 {}
C {lab_pin.sym} 380 -640 0 0 {name=l4 sig_type=std_logic lab=ci}
N 420 -610 420 -540 {lab=lotop}
N 320 -540 420 -540 {lab=lotop}
N 420 -540 620 -540 {lab=lotop}
C {sg13g2_pr/cap_cmim.sym} 620 -480 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {lotop bypass at 2 f_LO} 645 -488 0 0 0.2 0.2 {}
N 620 -540 620 -510 {lab=lotop}
C {lab_pin.sym} 620 -450 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 320 -480 0 0 {name=R2 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=10}
T {R_LO, 10 units: 81 Ohm, 5 mA for VDD/3} 130 -488 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -480 0 0 {name=R1 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=10}
T {R_LO, 10 units} 440 -488 0 0 0.2 0.2 {}
N 320 -540 320 -510 {lab=lotop}
N 520 -540 520 -510 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=M1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {pair: 2 um fingers, fast turn-off} 330 -268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=M2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {as M1} 530 -268 0 0 0.2 0.2 {}
N 320 -450 320 -380 {}
N 320 -380 320 -310 {}
N 520 -450 520 -380 {}
N 520 -380 520 -310 {}
N 320 -380 250 -380 {}
N 250 -380 250 -420 {}
N 520 -380 700 -380 {}
N 280 -280 200 -280 {}
N 480 -280 460 -280 {}
N 460 -280 460 -200 {}
N 460 -200 200 -200 {}
N 320 -250 320 -160 {lab=tail}
N 520 -250 520 -160 {lab=tail}
N 320 -160 420 -160 {lab=tail}
N 420 -160 520 -160 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M3 l=0.4u w=1600u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail, 40 x M5, wide so that it stays saturated at the crossing} 430 -48 0 0 0.2 0.2 {}
N 420 -160 420 -90 {lab=tail}
N 420 -30 420 140 {}
N 380 -60 380 80 {lab=tg}
N 380 80 1060 80 {lab=tg}
C {sg13g2_pr/rppd.sym} 1100 -710 0 0 {name=R3 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_LO unit} 1125 -718 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -630 0 0 {name=R5 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_LO unit} 1125 -638 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -550 0 0 {name=R6 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R_LO unit} 1125 -558 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -470 0 0 {name=R7 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {four in series: 1/40 of R1} 1125 -478 0 0 0.2 0.2 {}
N 1100 -760 1100 -740 {}
N 1100 -680 1100 -660 {}
N 1100 -600 1100 -580 {}
N 1100 -520 1100 -500 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -400 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -400 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {1/40 of a pair half, gates on the LO as the pair} 1110 -388 0 0 0.2 0.2 {}
N 1100 -440 1100 -460 {lab=replica}
N 1100 -460 1100 -430 {lab=replica}
C {lab_pin.sym} 1060 -400 0 0 {name=l50 sig_type=std_logic lab=lop}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -400 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -400 0 0 {name=l51 sig_type=std_logic lab=lon}
C {lab_pin.sym} 980 -400 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 980 -430 1100 -430 {lab=replica}
N 980 -370 1100 -370 {lab=replica_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -280 0 0 {name=M5 l=0.4u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -280 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {1/40 of the tail} 1110 -268 0 0 0.2 0.2 {}
N 1100 -370 1100 -310 {lab=replica_tail}
N 1100 -250 1100 140 {}
N 1060 -280 1060 -280 {lab=tg}
N 1060 -280 1060 80 {lab=tg}
N 1060 80 1900 80 {lab=tg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -640 0 0 {name=M8 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -640 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {mirror, wide for a low Vdsat} 1330 -628 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -640 0 0 {name=M9 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -640 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {mirror, long L} 1510 -628 0 0 0.2 0.2 {}
N 1320 -670 1320 -760 {}
N 1500 -670 1500 -760 {}
N 1280 -640 1280 -580 {lab=ota_mirror}
N 1280 -580 1320 -580 {lab=ota_mirror}
N 1320 -610 1320 -580 {lab=ota_mirror}
N 1320 -580 1440 -580 {lab=ota_mirror}
N 1440 -580 1440 -640 {lab=ota_mirror}
N 1440 -640 1460 -640 {lab=ota_mirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -460 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -460 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {pair: long, so the tail node sits low} 1330 -448 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -460 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -460 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {as M6} 1510 -448 0 0 0.2 0.2 {}
N 1320 -580 1320 -490 {lab=ota_mirror}
N 1500 -610 1500 -520 {}
N 1500 -520 1500 -490 {}
N 1100 -460 1180 -460 {lab=replica}
N 1180 -460 1280 -460 {lab=replica}
N 1460 -460 1440 -460 {}
N 1440 -460 1440 -500 {}
N 1320 -430 1320 -400 {lab=ota_tail}
N 1500 -430 1500 -400 {lab=ota_tail}
N 1320 -400 1410 -400 {lab=ota_tail}
N 1410 -400 1500 -400 {lab=ota_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1390 -320 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1410 -320 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {10 uA from vbn} 1420 -308 0 0 0.2 0.2 {}
N 1410 -400 1410 -350 {lab=ota_tail}
N 1410 -290 1410 140 {}
C {lab_pin.sym} 1370 -320 0 0 {name=l21 sig_type=std_logic lab=vbn}
N 1500 -520 1600 -520 {}
N 1680 -520 1720 -520 {}
N 1720 -520 1780 -520 {}
N 1780 -520 1840 -520 {}
C {sg13g2_pr/cap_cmim.sym} 1720 -440 0 0 {name=C1 model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
T {as C4} 1745 -448 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1780 -440 0 0 {name=C4 model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
T {swing loop pole, two halves} 1805 -448 0 0 0.2 0.2 {}
N 1720 -520 1720 -470 {}
N 1720 -410 1720 140 {}
N 1780 -520 1780 -470 {}
N 1780 -410 1780 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -400 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {follower: opamp output 0.3 V above the tail gate} 1890 -388 0 0 0.2 0.2 {}
N 1840 -520 1840 -400 {}
N 1880 -430 1880 -760 {}
C {sg13g2_pr/rppd.sym} 1880 -200 0 0 {name=R8 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 100 uA, follower pole above crossover; a resistor, so no sink leaves saturation at ff_hot} 1905 -208 0 0 0.2 0.2 {}
N 1880 -370 1880 -300 {lab=tg}
N 1880 -300 1880 -230 {lab=tg}
N 1880 -170 1880 140 {}
N 1880 -300 1940 -300 {lab=tg}
N 1940 -300 1940 80 {lab=tg}
N 1900 80 1940 80 {lab=tg}
N 1940 80 2180 80 {lab=tg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -640 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -640 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {1/40 of M11} 2230 -628 0 0 0.2 0.2 {}
N 2220 -670 2220 -760 {}
C {lab_pin.sym} 2180 -640 0 0 {name=l28 sig_type=std_logic lab=ci}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -280 0 0 {name=M13 l=0.4u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {1/40 of the tail current} 2230 -268 0 0 0.2 0.2 {}
N 2220 -610 2220 -480 {lab=rtop}
N 2220 -480 2220 -420 {lab=rtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -390 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -390 0 0 {name=l53 sig_type=std_logic lab=lop}
C {lab_pin.sym} 2220 -390 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {as M4 and M25: M13 at the tail Vds} 2060 -428 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -390 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -390 0 0 {name=l55 sig_type=std_logic lab=lon}
C {lab_pin.sym} 2340 -390 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 2220 -420 2340 -420 {lab=rtop}
N 2220 -360 2340 -360 {lab=level_tail}
N 2220 -360 2220 -310 {lab=level_tail}
C {lab_wire.sym} 2220 -335 0 0 {name=l57 sig_type=std_logic lab=level_tail}
N 2220 -250 2220 140 {}
N 2180 -280 2180 80 {lab=tg}
N 2180 80 2360 80 {lab=tg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -480 0 0 {name=M14 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -480 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {switch replica, 14 um in four fingers: this width centres the X error over the corners} 2410 -468 0 0 0.2 0.2 {}
N 2220 -480 2300 -480 {lab=rtop}
N 2300 -480 2360 -480 {lab=rtop}
N 2400 -510 2400 -760 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -200 0 0 {name=M15 l=0.4u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -200 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {1/40 of the tail, in the tail's own fingers} 2410 -188 0 0 0.2 0.2 {}
N 2400 -450 2400 -380 {lab=rx}
N 2400 -380 2400 -350 {lab=rx}
N 2400 -350 2400 -230 {lab=rx}
N 2400 -170 2400 140 {}
N 2360 -200 2360 80 {lab=tg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -640 0 0 {name=M18 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -640 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {bias for the tail} 2590 -628 0 0 0.2 0.2 {}
N 2580 -670 2580 -760 {}
N 2540 -640 2540 -580 {lab=vbp2}
N 2540 -580 2580 -580 {lab=vbp2}
N 2580 -610 2580 -580 {lab=vbp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -160 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -160 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {10 uA from vbn} 2590 -148 0 0 0.2 0.2 {}
N 2580 -580 2580 -190 {lab=vbp2}
N 2580 -130 2580 140 {}
C {lab_pin.sym} 2540 -160 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -640 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -640 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {tail, 2.5 uA: level loop crossover near 10 MHz at ff_hot} 2790 -628 0 0 0.2 0.2 {}
N 2780 -670 2780 -760 {}
N 2580 -580 2700 -580 {lab=vbp2}
N 2700 -580 2700 -640 {lab=vbp2}
N 2700 -640 2740 -640 {lab=vbp2}
N 2780 -610 2780 -580 {lab=ota2_tail}
N 2720 -580 2780 -580 {lab=ota2_tail}
N 2780 -580 2900 -580 {lab=ota2_tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -480 0 0 {name=M21 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -480 0 1 {name=l36 sig_type=std_logic lab=ota2_tail}
T {as M22} 2730 -468 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -480 0 0 {name=M22 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -480 0 1 {name=l37 sig_type=std_logic lab=ota2_tail}
T {pair, own well at the source: the tail keeps its Vdsat with inputs near 0.4 V} 2910 -468 0 0 0.2 0.2 {}
N 2720 -580 2720 -510 {lab=ota2_tail}
N 2900 -580 2900 -510 {lab=ota2_tail}
N 2400 -380 2640 -380 {lab=rx}
N 2640 -380 2640 -480 {lab=rx}
N 2640 -480 2680 -480 {lab=rx}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -320 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -320 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {as M24} 2730 -308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -320 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -320 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {mirror, long L} 2910 -308 0 0 0.2 0.2 {}
N 2720 -450 2720 -400 {lab=ota2_mirror}
N 2720 -400 2720 -350 {lab=ota2_mirror}
N 2680 -320 2660 -320 {lab=ota2_mirror}
N 2660 -320 2660 -400 {lab=ota2_mirror}
N 2660 -400 2720 -400 {lab=ota2_mirror}
N 2660 -320 2660 -260 {lab=ota2_mirror}
N 2660 -260 2840 -260 {lab=ota2_mirror}
N 2840 -260 2840 -320 {lab=ota2_mirror}
N 2840 -320 2860 -320 {lab=ota2_mirror}
N 2900 -450 2900 -400 {}
N 2900 -400 2900 -350 {}
N 2720 -290 2720 140 {}
N 2900 -290 2900 140 {}
N 2900 -400 3000 -400 {}
C {sg13g2_pr/cap_cmim.sym} 2120 -500 0 0 {name=C3 model=cap_cmim w=20e-6 l=10e-6 m=1 spiceprefix=X}
T {level loop pole, with M11 gate; two halves} 2145 -508 0 0 0.2 0.2 {}
N 2080 -560 2120 -560 {}
N 2120 -560 2120 -530 {}
N 2120 -470 2120 140 {}
C {sg13g2_pr/rppd.sym} 3160 -710 0 0 {name=R30 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider unit, 35 kOhm in all} 3185 -718 0 0 0.2 0.2 {}
N 3160 -680 3160 -660 {}
C {sg13g2_pr/rppd.sym} 3160 -630 0 0 {name=R31 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider unit, 35 kOhm in all} 3185 -638 0 0 0.2 0.2 {}
N 3160 -600 3160 -580 {}
C {sg13g2_pr/rppd.sym} 3160 -550 0 0 {name=R32 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider unit, 35 kOhm in all} 3185 -558 0 0 0.2 0.2 {}
N 3160 -520 3160 -500 {}
C {sg13g2_pr/rppd.sym} 3160 -470 0 0 {name=R33 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider unit, 35 kOhm in all} 3185 -478 0 0 0.2 0.2 {}
N 3160 -440 3160 -420 {}
C {sg13g2_pr/rppd.sym} 3160 -390 0 0 {name=R34 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider unit, 35 kOhm in all} 3185 -398 0 0 0.2 0.2 {}
N 3160 -360 3160 -340 {}
C {sg13g2_pr/rppd.sym} 3160 -310 0 0 {name=R35 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider unit, 35 kOhm in all} 3185 -318 0 0 0.2 0.2 {}
N 3160 -280 3160 -260 {}
C {sg13g2_pr/rppd.sym} 3160 -230 0 0 {name=R36 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider unit, 35 kOhm in all} 3185 -238 0 0 0.2 0.2 {}
N 3160 -200 3160 -180 {}
C {sg13g2_pr/rppd.sym} 3160 -150 0 0 {name=R37 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4/11 VDD: X target at the LO peak} 3185 -158 0 0 0.2 0.2 {}
N 3160 -120 3160 -100 {}
C {sg13g2_pr/rppd.sym} 3160 -70 0 0 {name=R38 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider unit, 35 kOhm in all} 3185 -78 0 0 0.2 0.2 {}
N 3160 -40 3160 -20 {}
C {sg13g2_pr/rppd.sym} 3160 10 0 0 {name=R39 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider unit, 35 kOhm in all} 3185 2 0 0 0.2 0.2 {}
N 3160 40 3160 60 {}
C {sg13g2_pr/rppd.sym} 3160 90 0 0 {name=R40 w=1e-6 l=12.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider unit, 35 kOhm in all} 3185 82 0 0 0.2 0.2 {}
N 3160 -760 3160 -740 {}
N 3160 120 3160 140 {}
N 3160 -190 3060 -190 {lab=vk}
N 3060 -190 3060 -540 {lab=vk}
N 3060 -540 2840 -540 {lab=vk}
N 2840 -540 2840 -480 {lab=vk}
N 2840 -480 2860 -480 {lab=vk}
C {iopin.sym} 200 -120 0 0 {name=p42 lab=VDD}
C {iopin.sym} 200 -60 0 0 {name=p43 lab=VSS}
C {iopin.sym} 200 -280 0 0 {name=p10 lab=lop}
C {iopin.sym} 200 -200 0 0 {name=p11 lab=lon}
C {iopin.sym} 1300 -260 0 0 {name=p44 lab=vbn}
C {iopin.sym} 1440 -500 0 1 {name=p19 lab=vref_lo}
C {iopin.sym} 1600 -520 0 0 {name=p22 lab=to}
C {iopin.sym} 1680 -520 0 1 {name=p23 lab=ti}
C {iopin.sym} 3000 -400 0 0 {name=p40 lab=co}
C {iopin.sym} 2080 -560 0 1 {name=p41 lab=ci}
C {iopin.sym} 700 -380 0 0 {name=p9 lab=logp}
C {iopin.sym} 250 -420 0 0 {name=p8 lab=logn}
C {lab_wire.sym} 370 -540 0 0 {name=l100 sig_type=std_logic lab=lotop}
C {lab_wire.sym} 470 -160 0 0 {name=l101 sig_type=std_logic lab=tail}
C {lab_wire.sym} 720 80 0 0 {name=l102 sig_type=std_logic lab=tg}
C {lab_wire.sym} 1140 -460 0 0 {name=l103 sig_type=std_logic lab=replica}
C {lab_wire.sym} 1100 -340 0 0 {name=l104 sig_type=std_logic lab=replica_tail}
C {lab_wire.sym} 1380 -580 0 0 {name=l105 sig_type=std_logic lab=ota_mirror}
C {lab_wire.sym} 1360 -400 0 0 {name=l106 sig_type=std_logic lab=ota_tail}
C {lab_wire.sym} 2260 -480 0 0 {name=l107 sig_type=std_logic lab=rtop}
C {lab_wire.sym} 2520 -380 0 0 {name=l108 sig_type=std_logic lab=rx}
C {lab_wire.sym} 2640 -580 0 0 {name=l109 sig_type=std_logic lab=vbp2}
C {lab_wire.sym} 2750 -580 0 0 {name=l110 sig_type=std_logic lab=ota2_tail}
C {lab_wire.sym} 2750 -260 0 0 {name=l111 sig_type=std_logic lab=ota2_mirror}
C {lab_wire.sym} 2950 -540 0 0 {name=l112 sig_type=std_logic lab=vk}
C {sg13g2_pr/cap_cmim.sym} 2160 -500 0 0 {name=C5 model=cap_cmim w=20e-6 l=10e-6 m=1 spiceprefix=X}
N 2120 -560 2160 -560 {lab=ci}
N 2160 -560 2160 -530 {lab=ci}
C {lab_pin.sym} 2160 -470 0 1 {name=l63 sig_type=std_logic lab=VSS}
