v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} -400 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -300 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -270 0 1 {name=l1 lab=start}
C {lab_pin.sym} -380 -300 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -340 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -340 -300 0 1 {name=l4 lab=VDD}
T {weak pull-up, under 1 uA} -300 -264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -60 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 -90 0 1 {name=l5 lab=start}
C {lab_pin.sym} -380 -60 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} -340 -30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -340 -60 0 1 {name=l8 lab=VSS}
T {quarter unit, outpulls M5 once vbn is up} -300 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -180 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -210 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} -180 -180 0 0 {name=l10 lab=start}
C {lab_pin.sym} -140 -150 0 1 {name=l11 lab=vbn}
C {lab_pin.sym} -140 -180 0 1 {name=l12 lab=VSS}
T {kick into the core, off once start is low} -100 -144 0 0 0.2 0.2 {}
T {CONSTANT-GM CORE, K = 4} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -300 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -270 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} 20 -300 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 60 -330 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 60 -300 0 1 {name=l16 lab=VDD}
T {two vbp units, 20 uA per branch} 100 -264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 280 -300 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 320 -330 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 320 -300 0 1 {name=l20 lab=VDD}
T {two vbp units, vbp diode} 360 -264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -60 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -90 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 20 -60 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 60 -30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 60 -60 0 1 {name=l24 lab=VSS}
T {two vbn units, vbn diode} 100 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 280 -60 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 320 -30 0 1 {name=l27 lab=core_source}
C {lab_pin.sym} 320 -60 0 1 {name=l28 lab=VSS}
T {K = 4 times M1} 360 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=R0 w=1u l=18.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 70 0 0 {name=l29 lab=core_source}
C {lab_pin.sym} 320 130 0 0 {name=l30 lab=VSS}
T {sets 20 uA, gm of M1 is 1/R0} 380 136 0 0 0.2 0.2 {}
T {GM REPLICA AND X NODE} 560 -420 0 0 0.4 0.4 {}
T {The loop holds the R1 drop at VDD - vref_m, so the Gm current is VDD/RL like the switch current.} 560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -320 0 0 {name=R1 w=1u l=8.66u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -350 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 620 -290 0 0 {name=l32 lab=replica_drain}
T {near 2 RL, VDD/4 across it gives 125 uA, trimmed for loop offset} 680 -284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M8 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l33 lab=replica_drain}
C {lab_pin.sym} 580 -200 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l35 lab=replica_x}
C {lab_pin.sym} 620 -200 0 1 {name=l36 lab=VSS}
T {half-width switch at 125 uA, same density} 660 -164 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l37 lab=replica_x}
C {lab_pin.sym} 580 -60 0 0 {name=l38 lab=vgrf}
C {lab_pin.sym} 620 -30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 -60 0 1 {name=l40 lab=VSS}
T {one finger of the Gm device, 125 uA} 660 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l42 lab=gi}
C {lab_pin.sym} 1120 -270 0 1 {name=l43 lab=replica_shift}
C {lab_pin.sym} 1120 -300 0 1 {name=l44 lab=VSS}
T {shifts into the PMOS pair range} 1160 -264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -300 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 860 -300 0 0 {name=l46 lab=vref_m}
C {lab_pin.sym} 900 -270 0 1 {name=l47 lab=reference_shift}
C {lab_pin.sym} 900 -300 0 1 {name=l48 lab=VSS}
T {matches M11} 940 -264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -60 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l49 lab=replica_shift}
C {lab_pin.sym} 1080 -60 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1120 -30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1120 -60 0 1 {name=l52 lab=VSS}
T {unit sink} 1160 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -60 0 0 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -90 0 1 {name=l53 lab=reference_shift}
C {lab_pin.sym} 860 -60 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 900 -30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 900 -60 0 1 {name=l56 lab=VSS}
T {unit sink} 940 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -380 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -350 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 1580 -380 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1620 -410 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1620 -380 0 1 {name=l60 lab=VDD}
T {unit tail, 10 uA} 1660 -344 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -240 0 0 {name=M16 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -210 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} 1500 -240 0 0 {name=l62 lab=replica_shift}
C {lab_pin.sym} 1540 -270 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1540 -240 0 1 {name=l64 lab=VDD}
T {32u: deep weak inversion, a low Vsg leaves the tail in saturation at ss, 85 C} 1580 -204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -240 0 0 {name=M17 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -210 0 1 {name=l65 lab=vgrf}
C {lab_pin.sym} 1700 -240 0 0 {name=l66 lab=reference_shift}
C {lab_pin.sym} 1740 -270 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1740 -240 0 1 {name=l68 lab=VDD}
T {32u: deep weak inversion, a low Vsg leaves the tail in saturation at ss, 85 C} 1780 -204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -60 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -90 0 1 {name=l69 lab=mirror}
C {lab_pin.sym} 1500 -60 0 0 {name=l70 lab=mirror}
C {lab_pin.sym} 1540 -30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1540 -60 0 1 {name=l72 lab=VSS}
T {mirror load, unit size} 1580 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -60 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -90 0 1 {name=l73 lab=vgrf}
C {lab_pin.sym} 1700 -60 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 1740 -30 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1740 -60 0 1 {name=l76 lab=VSS}
T {mirror load, unit size} 1780 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -60 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -90 0 0 {name=l77 lab=vgrf}
C {lab_pin.sym} 1900 -30 0 0 {name=l78 lab=VSS}
T {0.6 pF dominant pole and filter} 1960 -24 0 0 0.2 0.2 {}
T {REFERENCE DIVIDER, 24 EQUAL UNITS} 2100 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2140 -360 0 0 {name=R10 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 -390 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2140 -330 0 0 {name=l80 lab=divider1}
C {sg13g2_pr/rppd.sym} 2140 -280 0 0 {name=R11 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 -310 0 0 {name=l81 lab=divider1}
C {lab_pin.sym} 2140 -250 0 0 {name=l82 lab=divider2}
C {sg13g2_pr/rppd.sym} 2140 -200 0 0 {name=R12 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 -230 0 0 {name=l83 lab=divider2}
C {lab_pin.sym} 2140 -170 0 0 {name=l84 lab=divider3}
C {sg13g2_pr/rppd.sym} 2140 -120 0 0 {name=R13 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 -150 0 0 {name=l85 lab=divider3}
C {lab_pin.sym} 2140 -90 0 0 {name=l86 lab=divider4}
C {sg13g2_pr/rppd.sym} 2140 -40 0 0 {name=R14 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 -70 0 0 {name=l87 lab=divider4}
C {lab_pin.sym} 2140 -10 0 0 {name=l88 lab=divider5}
C {sg13g2_pr/rppd.sym} 2140 40 0 0 {name=R15 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 10 0 0 {name=l89 lab=divider5}
C {lab_pin.sym} 2140 70 0 0 {name=l90 lab=vref_m}
C {sg13g2_pr/rppd.sym} 2140 120 0 0 {name=R16 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 90 0 0 {name=l91 lab=vref_m}
C {lab_pin.sym} 2140 150 0 0 {name=l92 lab=divider7}
C {sg13g2_pr/rppd.sym} 2140 200 0 0 {name=R17 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 170 0 0 {name=l93 lab=divider7}
C {lab_pin.sym} 2140 230 0 0 {name=l94 lab=vref_lo}
C {sg13g2_pr/rppd.sym} 2300 -360 0 0 {name=R18 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -390 0 0 {name=l95 lab=vref_lo}
C {lab_pin.sym} 2300 -330 0 0 {name=l96 lab=divider9}
C {sg13g2_pr/rppd.sym} 2300 -280 0 0 {name=R19 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -310 0 0 {name=l97 lab=divider9}
C {lab_pin.sym} 2300 -250 0 0 {name=l98 lab=divider10}
C {sg13g2_pr/rppd.sym} 2300 -200 0 0 {name=R20 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -230 0 0 {name=l99 lab=divider10}
C {lab_pin.sym} 2300 -170 0 0 {name=l100 lab=vref_cm}
C {sg13g2_pr/rppd.sym} 2300 -120 0 0 {name=R21 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -150 0 0 {name=l101 lab=vref_cm}
C {lab_pin.sym} 2300 -90 0 0 {name=l102 lab=divider12}
C {sg13g2_pr/rppd.sym} 2300 -40 0 0 {name=R22 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -70 0 0 {name=l103 lab=divider12}
C {lab_pin.sym} 2300 -10 0 0 {name=l104 lab=divider13}
C {sg13g2_pr/rppd.sym} 2300 40 0 0 {name=R23 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 10 0 0 {name=l105 lab=divider13}
C {lab_pin.sym} 2300 70 0 0 {name=l106 lab=divider14}
C {sg13g2_pr/rppd.sym} 2300 120 0 0 {name=R24 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 90 0 0 {name=l107 lab=divider14}
C {lab_pin.sym} 2300 150 0 0 {name=l108 lab=divider15}
C {sg13g2_pr/rppd.sym} 2300 200 0 0 {name=R25 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 170 0 0 {name=l109 lab=divider15}
C {lab_pin.sym} 2300 230 0 0 {name=l110 lab=divider16}
C {sg13g2_pr/rppd.sym} 2460 -360 0 0 {name=R26 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 -390 0 0 {name=l111 lab=divider16}
C {lab_pin.sym} 2460 -330 0 0 {name=l112 lab=divider17}
C {sg13g2_pr/rppd.sym} 2460 -280 0 0 {name=R27 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 -310 0 0 {name=l113 lab=divider17}
C {lab_pin.sym} 2460 -250 0 0 {name=l114 lab=divider18}
C {sg13g2_pr/rppd.sym} 2460 -200 0 0 {name=R28 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 -230 0 0 {name=l115 lab=divider18}
C {lab_pin.sym} 2460 -170 0 0 {name=l116 lab=divider19}
C {sg13g2_pr/rppd.sym} 2460 -120 0 0 {name=R29 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 -150 0 0 {name=l117 lab=divider19}
C {lab_pin.sym} 2460 -90 0 0 {name=l118 lab=divider20}
C {sg13g2_pr/rppd.sym} 2460 -40 0 0 {name=R30 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 -70 0 0 {name=l119 lab=divider20}
C {lab_pin.sym} 2460 -10 0 0 {name=l120 lab=divider21}
C {sg13g2_pr/rppd.sym} 2460 40 0 0 {name=R31 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 10 0 0 {name=l121 lab=divider21}
C {lab_pin.sym} 2460 70 0 0 {name=l122 lab=divider22}
C {sg13g2_pr/rppd.sym} 2460 120 0 0 {name=R32 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 90 0 0 {name=l123 lab=divider22}
C {lab_pin.sym} 2460 150 0 0 {name=l124 lab=divider23}
C {sg13g2_pr/rppd.sym} 2460 200 0 0 {name=R33 w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 170 0 0 {name=l125 lab=divider23}
C {lab_pin.sym} 2460 230 0 0 {name=l126 lab=VSS}
T {R10 to R33 are equal 3.2 kOhm units, 16 uA in all} 2100 320 0 0 0.2 0.2 {}
T {taps at 18/24, 16/24 and 13/24 of VDD} 2100 350 0 0 0.2 0.2 {}
C {iopin.sym} -400 -640 0 0 {name=p127 lab=VDD}
C {iopin.sym} -400 -620 0 0 {name=p128 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p129 lab=vbn}
C {iopin.sym} -400 -580 0 0 {name=p130 lab=vbp}
C {iopin.sym} -400 -560 0 0 {name=p131 lab=vgrf}
C {iopin.sym} -400 -540 0 0 {name=p132 lab=vref_m}
C {iopin.sym} -400 -520 0 0 {name=p133 lab=vref_lo}
C {iopin.sym} -400 -500 0 0 {name=p134 lab=vref_cm}
C {iopin.sym} -400 -480 0 0 {name=p135 lab=replica_drain}
C {iopin.sym} -400 -460 0 0 {name=p136 lab=gi}
T {replica_drain and gi are joined one level up; the stability bench opens the Gm replica loop there} -380 -440 0 0 0.2 0.2 {}
