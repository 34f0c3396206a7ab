# DEVICE SIZES
set pair_w 5.0;   set pair_l 1.0;   set pair_nf 4    ;# per unit, two units per input device
set tail_w 2.0;   set tail_l 1.0;   set tail_nf 4    ;# two units for M5
set mir_w 6.0;    set mir_l 0.75;   set mir_nf 5     ;# per unit, two units per mirror device
set out_w 10.0;   set out_l 0.2;    set out_nf 6     ;# four units for M6
set sink_w 2.0;   set sink_l 1.0;   set sink_nf 10   ;# four units for M7
set rng_w 5.0;    set rng_l 0.13;   set rng_nf 6     ;# range PMOS, one unit
set sw_w 2.0;     set sw_l 0.13;    set sw_nf 1      ;# Miller switch
set ra_l 21.6;  set rf_l 21.74;  set rb_l 21.0      ;# Rin_a nine units, Rf five, Rin_b one
set ry_l 49.25                                      ;# eight units in series per RY
set rz_w 2.0;   set rz_l 4.4
set cc_w 26.0
set cm_w 21.0                                       ;# four units for each of CC2A and CC2B

proc um {v} { return [format "%.3fum" [expr $v]] }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {layers x y} {
    foreach layer $layers { rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}] }
}
proc pin {name layer x y} {
    box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# DEVICE CELLS
proc devcell {generator args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}
proc place {def x y} {
    getcell $def child 0 0 parent [um $x] [um $y]
}

load lobmix_ifhalf

# Stripes at 80 % keep their Metal2 ends 0.21 um from the gate bars.
set mosopts {guard 1 viasrc 80 viadrn 80 viagate 100 conn_gates 1}
foreach {name kind} {pair nmos tail nmos mir pmos out pmos sink nmos rng pmos sw nmos} {
    set ${name}_cell [devcell sg13_lv_$kind w [set ${name}_w] l [set ${name}_l] nf [set ${name}_nf] {*}$mosopts]
    set ${name}_fp [expr {[set ${name}_l] + 0.38}]
    set ${name}_pitch [expr {[set ${name}_nf] * [set ${name}_fp] + 1.02}]
    set ${name}_ring [expr {[set ${name}_w] / 2 + 0.59}]
}
set ra_cell [devcell rppd w 1.0 l $ra_l bar 0 guard 0]
set rf_cell [devcell rppd w 1.0 l $rf_l bar 0 guard 0]
set rb_cell [devcell rppd w 1.0 l $rb_l bar 0 guard 0]
set ry_cell [devcell rppd w 0.5 l $ry_l bar 0 guard 0]
set rz_cell [devcell rppd w $rz_w l $rz_l bar 0 guard 0]
set cc_cell [devcell cap_cmim w $cc_w l $cc_w]
set cm_cell [devcell cap_cmim w $cm_w l $cm_w]

# ROWS AND TRACKS
set y_n 0.0                                          ;# input pair and M5
set y_vg 4.2;  set y_vr 5.0;  set y_mirror 5.8;  set y_stage1 6.6
set y_tail -4.2;  set y_vss -5.2
set y_n2 -8.0                                        ;# M7
set y_o_low -11.0;  set y_vbn_low -11.8
set y_p 11.7                                         ;# M3, M4
set y_vdd1 16.3;  set y_stage1b 17.5
set y_p2 24.6                                        ;# M6
set y_o_high 31.2;  set y_vdd2 32.2

proc track {y x1 x2 {h 0.4}} { rect metal3 $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}] }

# MOS UNIT
# Drains join on a Metal3 bar above the centre and sources on one below it; each bar
# rises on Metal4 to its track.
proc mos_unit {def x y nf fp dnet_y snet_y doff soff} {
    place $def $x $y
    set dxs {}; set sxs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $fp}]
        if {$k % 2 == 0} { lappend dxs $xs } else { lappend sxs $xs }
    }
    foreach {xlist yb ynet xv} [list $dxs [expr {$y + 0.3}] $dnet_y [expr {$x + $doff}] $sxs [expr {$y - 0.7}] $snet_y [expr {$x + $soff}]] {
        set lo [tcl::mathfunc::min {*}$xlist $xv]
        set hi [tcl::mathfunc::max {*}$xlist $xv]
        rect metal3 [expr {$lo - 0.19}] $yb [expr {$hi + 0.19}] [expr {$yb + 0.4}]
        foreach xv2 $xlist { rect via2 [expr {$xv2 - 0.18}] $yb [expr {$xv2 + 0.18}] [expr {$yb + 0.4}] }
        rect via3 [expr {$xv - 0.18}] $yb [expr {$xv + 0.18}] [expr {$yb + 0.4}]
        set y1 [tcl::mathfunc::min $yb $ynet]
        set y2 [tcl::mathfunc::max [expr {$yb + 0.4}] $ynet]
        rect metal4 [expr {$xv - 0.18}] [expr {$y1 - 0.19}] [expr {$xv + 0.18}] [expr {$y2 + 0.19}]
        via via3 $xv $ynet
    }
}
# Gate on Metal2 from the gate bar, above (side 1) or below (side -1), to its track. The
# drop lies on one finger and is as wide as that finger's via landing on the bar.
proc gate_drop {x y half side ytrack l} {
    set edge [expr {$y + $side * ($half + 0.12)}]
    set width [expr {max($l - 0.22, 0.2)}]
    rect metal2 [expr {$x - $width / 2}] [tcl::mathfunc::min $edge $ytrack] [expr {$x + $width / 2}] [tcl::mathfunc::max $edge $ytrack]
    via via2 $x $ytrack
}
# A dummy has every terminal on its own guard ring
proc dummy {def x y halfx halfy} {
    place $def $x $y
    rect metal1 [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
}
# Guard ring to a supply track on Metal1 and a via stack
proc ring_tie {x yring ytrack} {
    rect metal1 [expr {$x - 0.3}] $yring [expr {$x + 0.3}] $ytrack
    via {via1 via2} $x $ytrack
}

# INPUT PAIR: D M1 M2 M2 M1 D, common centroid
set cols {-2.5 -1.5 -0.5 0.5 1.5 2.5}
foreach c $cols n {dummy inv ref ref inv dummy} {
    set x [expr {$c * $pair_pitch}]
    if {$n eq "dummy"} {
        dummy $pair_cell $x $y_n [expr {$pair_pitch / 2}] [expr {$pair_ring + 0.03}]
        ring_tie $x [expr {$y_n - $pair_ring}] $y_vss
        continue
    }
    set gx [expr {$x - $pair_fp / 2}]
    if {$n eq "inv"} {
        mos_unit $pair_cell $x $y_n $pair_nf $pair_fp $y_mirror $y_tail 0.69 -0.69
        gate_drop $gx $y_n [expr {$pair_w / 2}] 1 $y_vg $pair_l
    } else {
        mos_unit $pair_cell $x $y_n $pair_nf $pair_fp $y_stage1 $y_tail 0.69 -0.69
        gate_drop $gx $y_n [expr {$pair_w / 2}] 1 $y_vr $pair_l
    }
}
set x_pair_edge [expr {3 * $pair_pitch}]

# M5: D M5 M5 D beside the pair
set x_t0 [expr {$x_pair_edge + 1.0 + $tail_pitch / 2}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$x_t0 + $k * $tail_pitch}]
    if {$k == 0 || $k == 3} {
        dummy $tail_cell $x $y_n [expr {$tail_pitch / 2}] [expr {$tail_ring + 0.03}]
        ring_tie $x [expr {$y_n - $tail_ring}] $y_vss
        continue
    }
    mos_unit $tail_cell $x $y_n $tail_nf $tail_fp $y_tail $y_vss 0.69 -0.69
    gate_drop [expr {$x - $tail_fp / 2}] $y_n [expr {$tail_w / 2}] 1 $y_vg $tail_l
}
set x_tail_edge [expr {$x_t0 + 3.5 * $tail_pitch}]

# M7: four units below, drains on o, gates on vbn from below
for {set k 0} {$k < 4} {incr k} {
    set x [expr {($k - 1.5) * $sink_pitch}]
    mos_unit $sink_cell $x $y_n2 $sink_nf $sink_fp $y_o_low $y_vss 0.69 -0.69
    gate_drop [expr {$x - $sink_fp / 2}] $y_n2 [expr {$sink_w / 2}] -1 $y_vbn_low $sink_l
}
ring_tie [expr {-2 * $sink_pitch}] [expr {$y_n2 + $sink_ring}] $y_vss
ring_tie [expr {2 * $sink_pitch}] [expr {$y_n2 + $sink_ring}] $y_vss

# MIRROR: D M3 M4 M4 M3 D in one n-well
foreach c $cols n {dummy diode out out diode dummy} {
    set x [expr {$c * $mir_pitch}]
    if {$n eq "dummy"} {
        dummy $mir_cell $x $y_p [expr {$mir_pitch / 2}] [expr {$mir_ring + 0.03}]
        ring_tie $x [expr {$y_p + $mir_ring}] $y_vdd1
        continue
    }
    set dy [expr {$n eq "diode" ? $y_mirror : $y_stage1}]
    mos_unit $mir_cell $x $y_p $mir_nf $mir_fp $dy $y_vdd1 -1.13 1.13
    gate_drop $x $y_p [expr {$mir_w / 2}] -1 $y_mirror $mir_l
}

# M6: D M6 M6 M6 M6 D in its own n-well
for {set k 0} {$k < 6} {incr k} {
    set x [expr {($k - 2.5) * $out_pitch}]
    if {$k == 0 || $k == 5} {
        dummy $out_cell $x $y_p2 [expr {$out_pitch / 2}] [expr {$out_ring + 0.03}]
        ring_tie $x [expr {$y_p2 + $out_ring}] $y_vdd2
        continue
    }
    mos_unit $out_cell $x $y_p2 $out_nf $out_fp $y_o_high $y_vdd2 0.29 -0.29
    gate_drop [expr {$x - $out_fp / 2}] $y_p2 [expr {$out_w / 2}] -1 $y_stage1b $out_l
}

# SIDE RISERS: stage1, VDD, o and vbn join their tracks on Metal4
proc riser {x y1 y2 {w 0.6} {cuts 1}} {
    rect metal4 [expr {$x - $w / 2}] [expr {min($y1, $y2) - 0.3}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + 0.3}]
    for {set k 0} {$k < $cuts} {incr k} {
        set xc [expr {$x + ($k - ($cuts - 1) / 2.0) * 0.6}]
        via via3 $xc $y1
        via via3 $xc $y2
    }
}
set x_stage1_riser [expr {-3 * $mir_pitch - 1.0}]
riser $x_stage1_riser $y_stage1 $y_stage1b
set x_vdd_riser [expr {3 * $mir_pitch + 1.0}]
riser $x_vdd_riser $y_vdd1 $y_vdd2 1.0 2
set x_o_riser [expr {$x_tail_edge + 2.0}]
riser $x_o_riser $y_o_low $y_o_high 1.2 2
set x_vbn_riser [expr {$x_tail_edge + 0.8}]
riser $x_vbn_riser $y_vg $y_vbn_low

# INPUT RESISTORS: D A F A F A A B A A F A F A F A D, unit for unit in series
# A (Rin_a) runs m to vg, F (Rf) fb to vg, B (Rin_b) range_drain to vg. Links of A sit on
# Metal3 at the pads and links of F 1 um further out; the vg ends meet 2 um out at the top.
set r_order {D A F A F A A B A A F A F A F A D}
set r_pitch 2.6
set r_half 11.25
set x_r0 [expr {-3 * $mir_pitch - 4.0 - 16 * $r_pitch}]
set y_r [expr {$y_stage1b + 2.0 + $r_half}]
set y_rtop [expr {$y_r + $r_half}]
set y_rbot [expr {$y_r - $r_half}]
array set r_cell [list A $ra_cell F $rf_cell B $rb_cell D $rb_cell]
array set r_len [list A $ra_l F $rf_l B $rb_l D $rb_l]
set previous(A) ""; set previous(F) ""
set count(A) 0; set count(F) 0
for {set i 0} {$i < 17} {incr i} {
    set x [expr {$x_r0 + $i * $r_pitch}]
    set kind [lindex $r_order $i]
    place $r_cell($kind) $x $y_r
    set top [expr {$y_r + $r_len($kind) / 2 + 0.24}]
    set bot [expr {$y_r - $r_len($kind) / 2 - 0.24}]
    set pad($i,top) $top; set pad($i,bot) $bot
    if {$kind eq "D"} {
        rect metal2 [expr {$x - 0.4}] $bot [expr {$x + 0.4}] $top
        continue
    }
    if {$kind eq "B"} { set x_rb $x; set i_rb $i; continue }
    incr count($kind)
    set out [expr {$kind eq "A" ? 0.0 : 1.0}]
    if {$previous($kind) ne ""} {
        # odd units start at the bottom and end at the top
        set at_top [expr {$count($kind) % 2 == 0}]
        set xp $previous($kind)
        set j $prev_i($kind)
        set yl [expr {$at_top ? $y_rtop + 0.24 + $out : $y_rbot - 0.24 - $out}]
        foreach {xe yp} [list $xp [expr {$at_top ? $pad($j,top) : $pad($j,bot)}] $x [expr {$at_top ? $top : $bot}]] {
            rect metal2 [expr {$xe - 0.4}] $yp [expr {$xe + 0.4}] $yl
            via via2 $xe $yl
        }
        rect metal3 [expr {$xp - 0.19}] [expr {$yl - 0.2}] [expr {$x + 0.19}] [expr {$yl + 0.2}]
    } else {
        set first($kind) $x
        set first_i($kind) $i
    }
    set previous($kind) $x
    set prev_i($kind) $i
}
# vg: the last A, the last F and B meet 2 um out at the top
set y_vgrail [expr {$y_rtop + 2.24}]
foreach i [list $prev_i(A) $prev_i(F) $i_rb] {
    set x [expr {$x_r0 + $i * $r_pitch}]
    rect metal2 [expr {$x - 0.4}] $pad($i,top) [expr {$x + 0.4}] $y_vgrail
    via via2 $x $y_vgrail
}
set x_vg_riser [expr {-3 * $mir_pitch - 2.0}]
rect metal3 [expr {$x_rb - 0.19}] [expr {$y_vgrail - 0.2}] [expr {$x_vg_riser + 0.3}] [expr {$y_vgrail + 0.2}]
riser $x_vg_riser $y_vg $y_vgrail

# ends at the bottom: m (first A), fb (first F), range_drain (B)
set y_m [expr {$y_rbot - 3.0}];  set y_fb [expr {$y_rbot - 3.8}];  set y_rd [expr {$y_rbot - 4.6}]
foreach {i ytrack} [list $first_i(A) $y_m $first_i(F) $y_fb $i_rb $y_rd] {
    set x [expr {$x_r0 + $i * $r_pitch}]
    rect metal2 [expr {$x - 0.4}] $ytrack [expr {$x + 0.4}] $pad($i,bot)
    via via2 $x $ytrack
}

# RANGE PMOS in its own n-well, ring on m, and the MILLER SWITCH beside it
set x_mr [expr {$x_r0 + 6.0}]
set y_mr [expr {$y_rd - 2.0 - $rng_ring - 0.5}]
set y_rngb [expr {$y_mr - $rng_ring - 1.2}]
mos_unit $rng_cell $x_mr $y_mr $rng_nf $rng_fp $y_rd $y_m 0.765 -0.765
gate_drop [expr {$x_mr - $rng_fp / 2}] $y_mr [expr {$rng_w / 2}] -1 $y_rngb $rng_l
set x_mr_tie [expr {$x_mr + $rng_pitch / 2}]
ring_tie $x_mr_tie [expr {$y_mr + $rng_ring}] $y_m
set y_ma 3.4;  set y_mb 2.6
set x_ms [expr {$x_mr + 6.0}]
mos_unit $sw_cell $x_ms $y_mr $sw_nf $sw_fp $y_ma $y_mb -0.8 0.8
gate_drop $x_ms $y_mr [expr {$sw_w / 2}] -1 $y_rngb $sw_l
# the single finger's upper gate landing is too small alone (M2.d)
rect metal2 [expr {$x_ms - 0.39}] [expr {$y_mr + $sw_w / 2 + 0.12}] [expr {$x_ms + 0.39}] [expr {$y_mr + $sw_w / 2 + 0.5}]
ring_tie [expr {$x_ms + 0.765}] [expr {$y_mr - $sw_ring}] $y_vss

# RY1 AND RY2: D A B A B ... A B D, eight units a side in series, as in the CMFB
# A runs from the Miller node ma to VSS and B from mb to VSS.
set ry_end [expr {$ry_l / 2 + 0.24}]
set ry_pitch 1.6
set x_ry0 [expr {$x_r0 - 3.0 - 17 * $ry_pitch}]
set y_ry [expr {6.0 + $ry_end}]
set y_ytop [expr {$y_ry + $ry_end}]
set y_ybot [expr {$y_ry - $ry_end}]
for {set i 0} {$i < 18} {incr i} {
    set x [expr {$x_ry0 + $i * $ry_pitch}]
    place $ry_cell $x $y_ry
    if {$i == 0 || $i == 17} {
        rect metal2 [expr {$x - 0.19}] [expr {$y_ybot - 0.19}] [expr {$x + 0.19}] [expr {$y_ytop + 0.19}]
        via {via2 via3} $x $y_ytop
        rect metal4 [expr {$x - 0.18}] [expr {$y_vss - 0.19}] [expr {$x + 0.18}] [expr {$y_ytop + 0.19}]
        via via3 $x $y_vss
        continue
    }
    set side [expr {$i % 2 == 1 ? "A" : "B"}]
    set unit [expr {($i - 1) / 2}]
    set out [expr {$side eq "A" ? 0.0 : 1.0}]
    if {$unit < 7} {
        set y [expr {$unit % 2 == 0 ? $y_ytop + $out : $y_ybot - $out}]
        set yp [expr {$unit % 2 == 0 ? $y_ytop : $y_ybot}]
        foreach xe [list $x [expr {$x + 2 * $ry_pitch}]] {
            rect metal2 [expr {$xe - 0.19}] [tcl::mathfunc::min $y $yp] [expr {$xe + 0.19}] [tcl::mathfunc::max $y $yp]
            via via2 $xe $y
        }
        rect metal3 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 2 * $ry_pitch + 0.19}] [expr {$y + 0.2}]
    }
}
set x_ya1 [expr {$x_ry0 + $ry_pitch}]
set x_yb1 [expr {$x_ry0 + 2 * $ry_pitch}]
foreach {x ytrack} [list $x_ya1 $y_ma $x_yb1 $y_mb [expr {$x_ry0 + 15 * $ry_pitch}] $y_vss [expr {$x_ry0 + 16 * $ry_pitch}] $y_vss] {
    rect metal2 [expr {$x - 0.19}] [expr {$ytrack - 0.19}] [expr {$x + 0.19}] [expr {$y_ybot + 0.19}]
    via via2 $x $ytrack
}

# MILLER CAPACITORS
# CC2A (stage1 to ma) and CC2B (mb to cz) are four 21 um units each in 2 x 2 blocks; CC
# (stage1 to cz) stands beside them. Top plates join on TopMetal1, bottom plates on Metal5.
set cm_half [expr {$cm_w / 2 + 0.6}]
set cc_half [expr {$cc_w / 2 + 0.6}]
set cm_pitch [expr {2 * $cm_half + 1.5}]
set y_cap_top -17.0
set y_c1 [expr {$y_cap_top - $cm_half}]
set y_c2 [expr {$y_c1 - $cm_pitch}]
set x_a1 -61.0;  set x_a2 [expr {$x_a1 + $cm_pitch}]
set x_b1 -11.0;  set x_b2 [expr {$x_b1 + $cm_pitch}]
set x_cc 41.0;   set y_cc [expr {$y_cap_top - $cc_half}]
proc cap_block {def x1 x2 y1 y2 half} {
    foreach xc [list $x1 $x2] {
        foreach yc [list $y1 $y2] { place $def $xc $yc }
        rect metal6 [expr {$xc - 4.0}] [expr {$y2 + $half - 2.0}] [expr {$xc + 4.0}] [expr {$y1 - $half + 2.0}]
        rect metal5 [expr {$xc + 6.0}] [expr {$y2 + $half - 2.0}] [expr {$xc + 9.0}] [expr {$y1 - $half + 2.0}]
    }
    rect metal6 $x1 [expr {$y1 - 4.0}] $x2 [expr {$y1 + 4.0}]
    rect metal5 [expr {$x1 + 4.0}] [expr {$y2 - 4.0}] [expr {$x2 - 4.0}] [expr {$y2 + 4.0}]
}
cap_block $cm_cell $x_a1 $x_a2 $y_c1 $y_c2 $cm_half
cap_block $cm_cell $x_b1 $x_b2 $y_c1 $y_c2 $cm_half
place $cc_cell $x_cc $y_cc

# TopVia1 from a Metal5 island to a TopMetal1 strap that reaches into a top plate
proc top_via {xv yv yplate} {
    rect metal6 [expr {$xv - 1.0}] [expr {$yv + 1.0}] [expr {$xv + 1.0}] $yplate
    rect via5 [expr {$xv - 0.5}] [expr {$yv - 0.5}] [expr {$xv + 0.5}] [expr {$yv + 0.5}]
    rect metal5 [expr {$xv - 0.9}] [expr {$yv - 0.9}] [expr {$xv + 0.9}] [expr {$yv + 0.9}]
}
set y_island -14.5
set y_plate [expr {$y_c1 + $cm_w / 2 - 2.0}]

# stage1: CC2A's top plates rise on Metal5 to the stage1 track; CC joins them below the blocks
set x_st -29.5
top_via $x_st $y_island $y_plate
rect metal5 [expr {$x_st - 0.3}] $y_island [expr {$x_st + 0.3}] $y_stage1
via {via3 via4} $x_st $y_stage1
set y_under [expr {$y_c2 - $cm_half - 3.0}]
rect metal6 [expr {$x_a2 - 4.0}] [expr {$y_under - 1.0}] [expr {$x_cc + 4.0}] [expr {$y_under + 1.0}]
rect metal6 [expr {$x_a2 - 4.0}] $y_under [expr {$x_a2 + 4.0}] [expr {$y_c2 - $cm_half + 2.0}]
rect metal6 [expr {$x_cc - 4.0}] $y_under [expr {$x_cc + 4.0}] [expr {$y_cc - $cc_half + 2.0}]

# ma: CC2A's bottom plates from the ma track on Metal4
set x_ma -70.0
rect metal4 [expr {$x_ma - 0.3}] [expr {$y_island - 0.3}] [expr {$x_ma + 0.3}] [expr {$y_ma + 0.3}]
via via3 $x_ma $y_ma
via via4 $x_ma $y_island
rect metal5 [expr {$x_ma - 0.3}] $y_island [expr {$x_ma + 0.3}] [expr {$y_cap_top - 0.5}]

# mb: CC2B's top plates from the mb track on Metal4
set x_mb -26.0
set x_mbv -19.0
rect metal4 [expr {$x_mb - 0.3}] [expr {$y_island - 0.3}] [expr {$x_mb + 0.3}] [expr {$y_mb + 0.3}]
via via3 $x_mb $y_mb
via via4 $x_mb $y_island
rect metal5 [expr {$x_mb - 0.3}] [expr {$y_island - 0.3}] $x_mbv [expr {$y_island + 0.3}]
top_via $x_mbv $y_island $y_plate

# cz: CC2B's bottom plates to CC's on Metal5, and RZ from cz to o above CC
rect metal5 [expr {$x_b2 + $cm_half - 2.0}] [expr {$y_c1 - 4.0}] [expr {$x_cc - $cc_half + 2.0}] [expr {$y_c1 + 4.0}]
set rz_cell_half [expr {$rz_l / 2 + 0.24}]
set y_rz [expr {$y_cap_top + 0.6 + $rz_cell_half}]
place $rz_cell $x_cc $y_rz
rect metal2 [expr {$x_cc - 0.6}] [expr {$y_rz + $rz_cell_half}] [expr {$x_cc + 0.6}] $y_o_low
via via2 $x_cc $y_o_low
via {via2 via3 via4} $x_cc [expr {$y_rz - $rz_cell_half}]
rect metal5 [expr {$x_cc - 0.6}] [expr {$y_rz - $rz_cell_half}] [expr {$x_cc + 0.6}] [expr {$y_cap_top - 0.5}]

# TRACKS
set x_left [expr {$x_ry0 - 1.0}]
set x_right [expr {$x_o_riser + 1.0}]
track $y_vg [expr {$x_vg_riser - 0.3}] [expr {2.5 * $pair_pitch}]
track $y_vg [expr {$x_t0 + 0.5 * $tail_pitch}] [expr {$x_vbn_riser + 0.3}]
track $y_vr [expr {-1.5 * $pair_pitch}] [expr {1.5 * $pair_pitch}]
track $y_mirror [expr {-2 * $mir_pitch}] [expr {2 * $mir_pitch + 0.5}]
track $y_stage1 [expr {$x_st - 0.5}] [expr {1.5 * $pair_pitch}]
track $y_tail [expr {-2 * $pair_pitch}] [expr {$x_t0 + 2.5 * $tail_pitch}]
track $y_vss $x_left $x_right 0.6
track $y_o_low [expr {-2 * $sink_pitch}] [expr {max($x_o_riser, $x_cc) + 0.6}] 0.6
track $y_vbn_low [expr {-2 * $sink_pitch - 1.0}] [expr {$x_vbn_riser + 0.3}]
track $y_vdd1 [expr {-3 * $mir_pitch}] [expr {$x_vdd_riser + 0.5}] 0.8
track $y_stage1b [expr {$x_stage1_riser - 0.3}] [expr {2 * $out_pitch}]
track $y_o_high [expr {-2 * $out_pitch}] [expr {$x_o_riser + 0.6}] 0.6
track $y_vdd2 [expr {-3 * $out_pitch}] [expr {$x_vdd_riser + 0.5}] 0.8
track $y_m [expr {$x_r0 + $r_pitch - 0.3}] [expr {$x_mr_tie + 0.3}]
track $y_fb [expr {$x_r0 + 2 * $r_pitch - 0.3}] [expr {$x_r0 + 2 * $r_pitch + 1.5}]
track $y_rd [expr {$x_mr + 0.4}] [expr {$x_rb + 0.3}]
track $y_rngb [expr {$x_mr - $rng_fp / 2 - 0.3}] [expr {$x_ms + 1.5}]
track $y_ma [expr {$x_ya1 - 0.3}] [expr {$x_ms - 0.5}]
track $y_mb [expr {$x_yb1 - 0.3}] [expr {$x_mb + 0.3}]

# PORTS
pin VDD metal3 0.0 $y_vdd2
pin VSS metal3 [expr {$x_left + 0.5}] $y_vss
pin m metal3 [expr {$x_r0 + $r_pitch}] $y_m
pin fb metal3 [expr {$x_r0 + 2 * $r_pitch + 1.0}] $y_fb
pin vr metal3 0.0 $y_vr
pin o metal3 [expr {$x_o_riser}] $y_o_high
pin rng_b metal3 [expr {$x_ms + 1.0}] $y_rngb
pin vbn metal3 [expr {-2 * $sink_pitch - 0.5}] $y_vbn_low

select top cell
gds write lobmix_ifhalf
quit -noprompt
