# DEVICE SIZES
set pair_w 6.0;  set pair_l 2.0;  set pair_nf 4    ;# per unit, two units per input device
set load_w 8.0;  set load_l 4.0;  set load_nf 2    ;# per unit, two units per mirror device
set tail_w 2.0;  set tail_l 1.0;  set tail_nf 2    ;# one unit per tail
set rs_l 49.25                                     ;# eight units in series per sense resistor
set rd_l 32.5                                      ;# four units in series
set rl_l 15.0
set cs_w 14.0
set cv_w 24.0                                      ;# four units for CV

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

load lobmix_cmfb

# Stripes at 80 % keep their Metal2 ends 0.21 um from the gate bars.
set mosopts {guard 1 viasrc 80 viadrn 80 viagate 100 conn_gates 1}
set pmosopts {guard 1 viasrc 80 viadrn 80 viagate 100 conn_gates 1}
set pair_cell [devcell sg13_lv_nmos w $pair_w l $pair_l nf $pair_nf {*}$mosopts]
set tail_cell [devcell sg13_lv_nmos w $tail_w l $tail_l nf $tail_nf {*}$mosopts]
set load_cell [devcell sg13_lv_pmos w $load_w l $load_l nf $load_nf {*}$pmosopts]
set rs_cell [devcell rppd w 0.5 l $rs_l bar 0 guard 0]
set rd_cell [devcell rppd w 0.5 l $rd_l bar 0 guard 0]
set rl_cell [devcell rppd w 0.5 l $rl_l bar 0 guard 0]
set cs_cell [devcell cap_cmim w $cs_w l $cs_w]
set cv_cell [devcell cap_cmim w $cv_w l $cv_w]

# UNIT GEOMETRY
# Stripes sit at a pitch of L + 0.38; the guard ring's centre lies 0.51 beyond the outer
# stripes and 0.59 beyond the channel, so units at twice that distance share their rings.
proc finger_pitch {l} { return [expr {$l + 0.38}] }
set pair_fp [finger_pitch $pair_l]
set load_fp [finger_pitch $load_l]
set tail_fp [finger_pitch $tail_l]
set pair_pitch [expr {$pair_nf * $pair_fp + 1.02}]
set load_pitch [expr {$load_nf * $load_fp + 1.02}]
set tail_pitch [expr {$tail_nf * $tail_fp + 1.02}]
set pair_ring [expr {$pair_w / 2 + 0.59}]
set load_ring [expr {$load_w / 2 + 0.59}]
set tail_ring [expr {$tail_w / 2 + 0.59}]

# ROWS AND TRACKS
set y_n 0.0                          ;# NMOS row: input pair and tails
set y_vref 4.8;  set y_sense 5.6;  set y_mirror 6.4;  set y_vr 7.2
set y_refsrc -4.8;  set y_sensesrc -5.6;  set y_vss -6.6
set y_p 13.0                         ;# PMOS row: mirror
set y_load 18.8;  set y_vdd 19.8
set y_op 4.8;  set y_on 4.0          ;# below the sense resistors

proc track {y x1 x2 {h 0.4}} { rect metal3 $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}] }

# MOS UNIT
# Drains join on a Metal3 bar above the centre and sources on one below it; each bar
# rises on Metal4 to its track, beside the stripes so that no via3 sits on a via2.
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
# drop covers one finger's via landing on the bar, or the two would leave a notch.
proc gate_drop {x y half side ytrack l} {
    set edge [expr {$y + $side * ($half + 0.12)}]
    set width [expr {$l - 0.22}]
    rect metal2 [expr {$x - $width / 2}] [tcl::mathfunc::min $edge $ytrack] [expr {$x + $width / 2}] [tcl::mathfunc::max $edge $ytrack]
    via via2 $x $ytrack
}
# A dummy has every terminal on its own guard ring
proc dummy {def x y halfx halfy} {
    place $def $x $y
    rect metal1 [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
}

# INPUT PAIR: D M1 M2 M2 M1 D, common centroid
set pair_cols {-2.5 -1.5 -0.5 0.5 1.5 2.5}
set pair_nets {dummy ref sense sense ref dummy}
foreach c $pair_cols n $pair_nets {
    set x [expr {$c * $pair_pitch}]
    if {$n eq "dummy"} {
        dummy $pair_cell $x $y_n [expr {$pair_pitch / 2}] [expr {$pair_ring + 0.03}]
        rect metal1 [expr {$x - 0.3}] $y_vss [expr {$x + 0.3}] [expr {$y_n - $pair_ring}]
        via {via1 via2} $x $y_vss
        continue
    }
    if {$n eq "ref"} {
        mos_unit $pair_cell $x $y_n $pair_nf $pair_fp $y_mirror $y_refsrc 1.19 -1.19
        gate_drop [expr {$x - $pair_fp / 2}] $y_n [expr {$pair_w / 2}] 1 $y_vref $pair_l
    } else {
        mos_unit $pair_cell $x $y_n $pair_nf $pair_fp $y_vr $y_sensesrc 1.19 -1.19
        gate_drop [expr {$x - $pair_fp / 2}] $y_n [expr {$pair_w / 2}] 1 $y_sense $pair_l
    }
}
set x_pair_edge [expr {3 * $pair_pitch}]

# TAILS: D M5 M6 D
set x_tail0 [expr {$x_pair_edge + 1.0 + $tail_pitch / 2}]
set tail_nets {dummy ref sense dummy}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$x_tail0 + $k * $tail_pitch}]
    set n [lindex $tail_nets $k]
    if {$n eq "dummy"} {
        dummy $tail_cell $x $y_n [expr {$tail_pitch / 2}] [expr {$tail_ring + 0.03}]
        rect metal1 [expr {$x - 0.3}] $y_vss [expr {$x + 0.3}] [expr {$y_n - $tail_ring}]
        via {via1 via2} $x $y_vss
        continue
    }
    set dy [expr {$n eq "ref" ? $y_refsrc : $y_sensesrc}]
    mos_unit $tail_cell $x $y_n $tail_nf $tail_fp $dy $y_vss 0.69 -0.69
    gate_drop [expr {$x - $tail_fp / 2}] $y_n [expr {$tail_w / 2}] 1 $y_vref $tail_l
}
set x_tail_edge [expr {$x_tail0 + 3.5 * $tail_pitch}]

# MIRROR: D M3 M4 M4 M3 D in one n-well
set load_cols {-2.5 -1.5 -0.5 0.5 1.5 2.5}
set load_nets {dummy load vr vr load dummy}
foreach c $load_cols n $load_nets {
    set x [expr {$c * $load_pitch}]
    if {$n eq "dummy"} {
        dummy $load_cell $x $y_p [expr {$load_pitch / 2}] [expr {$load_ring + 0.03}]
        rect metal1 [expr {$x - 0.3}] [expr {$y_p + $load_ring}] [expr {$x + 0.3}] $y_vdd
        via {via1 via2} $x $y_vdd
        continue
    }
    mos_unit $load_cell $x $y_p $load_nf $load_fp [set y_$n] $y_vdd 2.19 -2.19
    gate_drop [expr {$x + $load_fp / 2}] $y_p [expr {$load_w / 2}] -1 $y_mirror $load_l
}

# RL: load to mirror, right of the mirror row
set x_rl [expr {3 * $load_pitch + 2.5}]
set y_rl [expr {($y_mirror + $y_load) / 2}]
place $rl_cell $x_rl $y_rl
set rl_end [expr {$rl_l / 2 + 0.24}]
rect metal2 [expr {$x_rl - 0.19}] [expr {$y_rl - $rl_end}] [expr {$x_rl + 0.19}] [expr {$y_mirror + 0.19}]
via via2 $x_rl $y_mirror
rect metal2 [expr {$x_rl - 0.19}] [expr {$y_load - 0.19}] [expr {$x_rl + 0.19}] [expr {$y_rl + $rl_end}]
via via2 $x_rl $y_load

# RD: four units below the tails, reference_source to sense_source
set rd_end [expr {$rd_l / 2 + 0.24}]
set y_rd [expr {$y_vss - 1.5 - $rd_end}]
set x_rd0 [expr {$x_tail0 + 1.0}]   ;# clear of the tail dummy's tie to VSS
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$x_rd0 + 1.6 * $k}]
    place $rd_cell $x $y_rd
    if {$k < 3} {
        set yl [expr {$k % 2 == 0 ? $y_rd - $rd_end : $y_rd + $rd_end}]
        rect metal2 [expr {$x - 0.19}] [expr {$yl - 0.19}] [expr {$x + 1.6 + 0.19}] [expr {$yl + 0.19}]
    }
}
foreach {k ytrack} [list 0 $y_refsrc 3 $y_sensesrc] {
    set x [expr {$x_rd0 + 1.6 * $k}]
    rect metal2 [expr {$x - 0.19}] [expr {$y_rd + $rd_end - 0.19}] [expr {$x + 0.19}] [expr {$ytrack + 0.19}]
    via via2 $x $ytrack
}

# SENSE RESISTORS: D A B A B ... A B D, eight units a side in series
# A runs op to sense and B runs on to sense. Each side's links alternate top and bottom and
# skip the other side's unit, so A links sit on Metal3 at the pads and B links 1 um further out.
set rs_end [expr {$rs_l / 2 + 0.24}]
set rs_pitch 1.6
set x_rs0 [expr {-3 * $pair_pitch - 4.0 - 17 * $rs_pitch}]
set y_rs [expr {$y_mirror + 3.0 + $rs_end}]
set y_top [expr {$y_rs + $rs_end}]
set y_bot [expr {$y_rs - $rs_end}]
for {set i 0} {$i < 18} {incr i} {
    set x [expr {$x_rs0 + $i * $rs_pitch}]
    place $rs_cell $x $y_rs
    if {$i == 0 || $i == 17} {
        rect metal2 [expr {$x - 0.19}] [expr {$y_bot - 0.19}] [expr {$x + 0.19}] [expr {$y_top + 0.19}]
        continue
    }
    set side [expr {$i % 2 == 1 ? "A" : "B"}]
    set unit [expr {($i - 1) / 2}]
    set out [expr {$side eq "A" ? 0.0 : 1.0}]
    # link to the next unit of the same side: even units at the top, odd at the bottom
    if {$unit < 7} {
        set y [expr {$unit % 2 == 0 ? $y_top + $out : $y_bot - $out}]
        set yp [expr {$unit % 2 == 0 ? $y_top : $y_bot}]
        foreach xe [list $x [expr {$x + 2 * $rs_pitch}]] {
            rect metal2 [expr {$xe - 0.19}] [tcl::mathfunc::min $y $yp] [expr {$xe + 0.19}] [tcl::mathfunc::max $y $yp]
            via via2 $xe $y
        }
        rect metal3 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 2 * $rs_pitch + 0.19}] [expr {$y + 0.2}]
    }
}
# ends: A1 to op, B1 to on, A8 and B8 to sense, all at the bottom
set x_a1 [expr {$x_rs0 + $rs_pitch}]
set x_b1 [expr {$x_rs0 + 2 * $rs_pitch}]
set x_a8 [expr {$x_rs0 + 15 * $rs_pitch}]
set x_b8 [expr {$x_rs0 + 16 * $rs_pitch}]
foreach {x ytrack} [list $x_a1 $y_op $x_b1 $y_on $x_a8 $y_sense $x_b8 $y_sense] {
    rect metal2 [expr {$x - 0.19}] [expr {$ytrack - 0.19}] [expr {$x + 0.19}] [expr {$y_bot + 0.19}]
    via via2 $x $ytrack
}
# the dummies' shorted ends go to VSS on Metal4
foreach x [list $x_rs0 [expr {$x_rs0 + 17 * $rs_pitch}]] {
    via {via2 via3} $x $y_top
    rect metal4 [expr {$x - 0.18}] [expr {$y_vss - 0.19}] [expr {$x + 0.18}] [expr {$y_top + 0.19}]
    via via3 $x $y_vss
}

# CAPACITORS
# Top plates (TopMetal1) reach their track through one TopVia1 beside the plate and a
# Metal5 riser; bottom plates (Metal5) rise to theirs directly.
proc top_plate {xc yc half xv yv ytrack} {
    rect metal6 [expr {$xv - 1.0}] [expr {$yv + 1.0}] [expr {$xv + 1.0}] [expr {$yc + $half - 2.0}]
    rect via5 [expr {$xv - 0.5}] [expr {$yv - 0.5}] [expr {$xv + 0.5}] [expr {$yv + 0.5}]
    rect metal5 [expr {$xv - 0.9}] [expr {$yv - 0.9}] [expr {$xv + 0.9}] [expr {$yv + 0.9}]
    rect metal5 [expr {$xv - 0.3}] [tcl::mathfunc::min $yv $ytrack] [expr {$xv + 0.3}] [tcl::mathfunc::max $yv $ytrack]
    via {via3 via4} $xv $ytrack
}
proc bottom_plate {x ytop ytrack} {
    rect metal5 [expr {$x - 0.4}] [tcl::mathfunc::min $ytop $ytrack] [expr {$x + 0.4}] [tcl::mathfunc::max $ytop $ytrack]
    via {via3 via4} $x $ytrack
}

# CS1 (op) and CS2 (on) below the sense resistors, bottom plates on sense
set cs_half [expr {$cs_w / 2 + 0.6}]
set y_cs [expr {$y_vss - 4.0 - $cs_half}]
set x_cs1 [expr {$x_rs0 + 2.0 + $cs_half}]
set x_cs2 [expr {$x_cs1 + 2 * $cs_half + 3.0}]
foreach {xc ytrack} [list $x_cs1 $y_op $x_cs2 $y_on] {
    place $cs_cell $xc $y_cs
    top_plate $xc $y_cs $cs_half [expr {$xc - 3.0}] [expr {$y_cs + $cs_half + 1.5}] $ytrack
    bottom_plate [expr {$xc + 4.0}] [expr {$y_cs + $cs_half - 0.2}] $y_sense
}

# CV: a 2 x 2 block below the input pair, top plates joined on TopMetal1, bottoms on Metal5
set cv_half [expr {$cv_w / 2 + 0.6}]
set x_cv1 [expr {-$cv_half - 1.5}]
set x_cv2 [expr {$cv_half + 1.5}]
set y_cv1 [expr {$y_vss - 4.0 - $cv_half}]
set y_cv2 [expr {$y_cv1 - 2 * $cv_half - 3.0}]
foreach xc [list $x_cv1 $x_cv2] {
    foreach yc [list $y_cv1 $y_cv2] { place $cv_cell $xc $yc }
    rect metal6 [expr {$xc - 4.0}] [expr {$y_cv2 + $cv_half - 2.0}] [expr {$xc + 4.0}] [expr {$y_cv1 - $cv_half + 2.0}]
    rect metal5 [expr {$xc + 6.0}] [expr {$y_cv2 + $cv_half - 2.0}] [expr {$xc + 9.0}] [expr {$y_cv1 - $cv_half + 2.0}]
}
rect metal6 [expr {$x_cv1}] [expr {$y_cv1 - 4.0}] [expr {$x_cv2}] [expr {$y_cv1 + 4.0}]
top_plate $x_cv1 $y_cv1 $cv_half [expr {$x_cv1 - 4.0}] [expr {$y_cv1 + $cv_half + 1.5}] $y_vr
rect metal5 [expr {$x_cv1 + 4.0}] [expr {$y_cv2 - 4.0}] [expr {$x_cv2 - 4.0}] [expr {$y_cv2 + 4.0}]
bottom_plate [expr {$x_cv2 + 4.0}] [expr {$y_cv1 + $cv_half - 0.2}] $y_vss

# TRACKS
set x_left [expr {$x_rs0 - 1.0}]
set x_right [expr {$x_tail_edge + 1.0}]
track $y_vref [expr {-2 * $pair_pitch}] [expr {2 * $pair_pitch}]
track $y_vref [expr {$x_tail0 + 0.5 * $tail_pitch}] $x_right
track $y_sense $x_left [expr {$pair_pitch}]
track $y_mirror [expr {-2 * $load_pitch}] [expr {$x_rl + 0.3}]
track $y_vr [expr {$x_cv1 - 4.5}] [expr {2 * $pair_pitch}]
track $y_refsrc [expr {-2 * $pair_pitch}] [expr {$x_tail0 + $tail_pitch + 1.0}]
track $y_sensesrc [expr {-2 * $pair_pitch}] [expr {$x_tail0 + 2 * $tail_pitch + 1.0}]
track $y_vss $x_left $x_right 0.6
track $y_load [expr {-2 * $load_pitch}] [expr {$x_rl + 0.3}]
track $y_vdd [expr {-3 * $load_pitch}] [expr {3 * $load_pitch}] 0.6
track $y_op [expr {$x_a1 - 0.3}] [expr {$x_cs1 - 2.7}]
track $y_on [expr {$x_b1 - 0.3}] [expr {$x_cs2 - 2.7}]

# PORTS
pin VDD metal3 0.0 $y_vdd
pin VSS metal3 [expr {$x_left + 0.5}] $y_vss
pin op metal3 [expr {$x_a1 + 0.5}] $y_op
pin on metal3 [expr {$x_b1 + 0.5}] $y_on
pin vref_cm metal3 [expr {-2 * $pair_pitch + 0.5}] $y_vref
pin vr metal3 [expr {2 * $pair_pitch - 0.5}] $y_vr
pin vbn metal3 [expr {$x_right - 0.5}] $y_vref

select top cell
gds write lobmix_cmfb
quit -noprompt
