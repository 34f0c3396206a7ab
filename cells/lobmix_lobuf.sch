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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=M11 l=0.13u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -640 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {common load, 40 x M12, triode} 430 -628 0 0 0.2 0.2 {}
N 420 -670 420 -760 {}
C {lab_pin.sym} 380 -640 0 0 {name=l4 sig_type=std_logic lab=ci}
N 420 -610 420 -540 {}
N 320 -540 420 -540 {}
N 420 -540 620 -540 {}
C {sg13g2_pr/cap_cmim.sym} 620 -480 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {lotop bypass at 2 f_LO} 645 -488 0 0 0.2 0.2 {}
N 620 -540 620 -510 {}
C {lab_pin.sym} 620 -450 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 320 -480 0 0 {name=R2 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=10}
T {R_LO, 10 units: 81 Ohm, 5 mA for VDD/3} 130 -488 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -480 0 0 {name=R1 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=10}
T {R_LO, 10 units} 440 -488 0 0 0.2 0.2 {}
N 320 -540 320 -510 {}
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
N 320 -250 320 -160 {}
N 520 -250 520 -160 {}
N 320 -160 420 -160 {}
N 420 -160 520 -160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M3 l=0.5u w=800u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail, 40 x M5, saturated at the crossing} 430 -48 0 0 0.2 0.2 {}
N 420 -160 420 -90 {}
N 420 -30 420 140 {}
N 380 -60 380 80 {}
N 380 80 1060 80 {}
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
T {1/40 of the on pair device (0.8 um)} 1110 -388 0 0 0.2 0.2 {}
N 1100 -440 1100 -460 {}
N 1100 -460 1100 -430 {}
N 1060 -400 1040 -400 {}
N 1040 -400 1040 -760 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -280 0 0 {name=M5 l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -280 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {1/40 of the tail} 1110 -268 0 0 0.2 0.2 {}
N 1100 -370 1100 -310 {}
N 1100 -250 1100 140 {}
N 1060 -280 1060 -280 {}
N 1060 -280 1060 80 {}
N 1060 80 1900 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -640 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -640 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {mirror, long L} 1330 -628 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -640 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -640 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {mirror, long L} 1510 -628 0 0 0.2 0.2 {}
N 1320 -670 1320 -760 {}
N 1500 -670 1500 -760 {}
N 1280 -640 1280 -580 {}
N 1280 -580 1320 -580 {}
N 1320 -610 1320 -580 {}
N 1320 -580 1440 -580 {}
N 1440 -580 1440 -640 {}
N 1440 -640 1460 -640 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -460 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -460 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {pair: long, so the tail node sits low} 1330 -448 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -460 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -460 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {as M6} 1510 -448 0 0 0.2 0.2 {}
N 1320 -580 1320 -490 {}
N 1500 -610 1500 -520 {}
N 1500 -520 1500 -490 {}
N 1100 -460 1180 -460 {}
N 1180 -460 1280 -460 {}
N 1460 -460 1440 -460 {}
N 1440 -460 1440 -500 {}
N 1320 -430 1320 -400 {}
N 1500 -430 1500 -400 {}
N 1320 -400 1410 -400 {}
N 1410 -400 1500 -400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1390 -320 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1410 -320 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {10 uA from vbn} 1420 -308 0 0 0.2 0.2 {}
N 1410 -400 1410 -350 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -400 0 0 {name=M16 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {follower: opamp output 0.3 V above the tail gate} 1890 -388 0 0 0.2 0.2 {}
N 1840 -520 1840 -400 {}
N 1880 -430 1880 -760 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -200 0 0 {name=M17 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -200 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {80 uA, follower pole above crossover} 1890 -188 0 0 0.2 0.2 {}
N 1880 -370 1880 -300 {}
N 1880 -300 1880 -230 {}
N 1880 -170 1880 140 {}
C {lab_pin.sym} 1840 -200 0 0 {name=l26 sig_type=std_logic lab=vbn}
N 1880 -300 1940 -300 {}
N 1940 -300 1940 80 {}
N 1900 80 1940 80 {}
N 1940 80 2180 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -640 0 0 {name=M12 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -640 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {1/40 of M11} 2230 -628 0 0 0.2 0.2 {}
N 2220 -670 2220 -760 {}
C {lab_pin.sym} 2180 -640 0 0 {name=l28 sig_type=std_logic lab=ci}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -280 0 0 {name=M13 l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {1/40 of the tail current} 2230 -268 0 0 0.2 0.2 {}
N 2220 -610 2220 -480 {}
N 2220 -480 2220 -310 {}
N 2220 -250 2220 140 {}
N 2180 -280 2180 80 {}
N 2180 80 2360 80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -480 0 0 {name=M14 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -480 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {switch replica, 1/10 of a switch} 2410 -468 0 0 0.2 0.2 {}
N 2220 -480 2300 -480 {}
N 2300 -480 2360 -480 {}
N 2400 -510 2400 -760 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -280 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -280 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {switch current density} 2410 -268 0 0 0.2 0.2 {}
N 2400 -450 2400 -380 {}
N 2400 -380 2400 -310 {}
N 2400 -250 2400 140 {}
N 2360 -280 2360 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -640 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -640 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {bias for the tail} 2590 -628 0 0 0.2 0.2 {}
N 2580 -670 2580 -760 {}
N 2540 -640 2540 -580 {}
N 2540 -580 2580 -580 {}
N 2580 -610 2580 -580 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -160 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -160 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {10 uA from vbn} 2590 -148 0 0 0.2 0.2 {}
N 2580 -580 2580 -190 {}
N 2580 -130 2580 140 {}
C {lab_pin.sym} 2540 -160 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -640 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -640 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {tail, 10 uA} 2790 -628 0 0 0.2 0.2 {}
N 2780 -670 2780 -760 {}
N 2580 -580 2700 -580 {}
N 2700 -580 2700 -640 {}
N 2700 -640 2740 -640 {}
N 2780 -610 2780 -580 {}
N 2720 -580 2780 -580 {}
N 2780 -580 2900 -580 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -480 0 0 {name=M21 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -480 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {as M22} 2730 -468 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -480 0 0 {name=M22 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -480 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {pair, PMOS for inputs near 0.4 V} 2910 -468 0 0 0.2 0.2 {}
N 2720 -580 2720 -510 {}
N 2900 -580 2900 -510 {}
N 2400 -380 2640 -380 {}
N 2640 -380 2640 -480 {}
N 2640 -480 2680 -480 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -320 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -320 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {as M24} 2730 -308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -320 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -320 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {mirror, long L} 2910 -308 0 0 0.2 0.2 {}
N 2720 -450 2720 -400 {}
N 2720 -400 2720 -350 {}
N 2680 -320 2660 -320 {}
N 2660 -320 2660 -400 {}
N 2660 -400 2720 -400 {}
N 2660 -320 2660 -260 {}
N 2660 -260 2840 -260 {}
N 2840 -260 2840 -320 {}
N 2840 -320 2860 -320 {}
N 2900 -450 2900 -400 {}
N 2900 -400 2900 -350 {}
N 2720 -290 2720 140 {}
N 2900 -290 2900 140 {}
N 2900 -400 3000 -400 {}
C {sg13g2_pr/cap_cmim.sym} 2120 -500 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {level loop pole, with M11 gate} 2145 -508 0 0 0.2 0.2 {}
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
N 3160 -190 3060 -190 {}
N 3060 -190 3060 -540 {}
N 3060 -540 2840 -540 {}
N 2840 -540 2840 -480 {}
N 2840 -480 2860 -480 {}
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
