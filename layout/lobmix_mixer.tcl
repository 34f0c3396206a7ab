# DEVICE SIZES
set gm_w 4.0;     set gm_nf 4       ;# per unit, two units per Gm device
set sw_w 4.0;     set sw_nf 3       ;# per unit, two units per switch
set bl_w 5.0;     set bl_l 0.5;  set bl_nf 8   ;# per unit, two units per bleed half
set rl_w 2.0;     set rl_l 18.2     ;# per unit, two units in parallel per RL
set rb_w 0.5;     set rb_l 19.2     ;# gate bias
set cp_w 17.2                       ;# Cpole plates

# STRAP SIZES
# Currents at ff_hot from the operating point: Gm 1.11 mA a side, bleed 0.83 mA a half,
# switches 0.28 mA a side, so VDD and VSS carry 2.21 mA. Metal3 and Metal4 take 2 mA/um and
# a via cut 0.4 mA.
set w_supply 2.4     ;# VDD, VSS
set w_x 1.2          ;# xp, xn under the Gm pair
set w_ct 1.0         ;# ctp, ctn

proc um {v} { return [format "%.3fum" [expr $v]] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc via {layers x y} {
    foreach layer $layers { rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}] }
}
# Via area of w by h centred on x, y; Magic fills it with cuts at a 0.41 um pitch
proc vias {layers x y w h} {
    foreach layer $layers { rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}] }
}
proc pin {name layer x y} {
    box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# DEVICE CELLS
# Each size is generated once and every unit is a copy placed by its origin.
proc devcell {generator args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}
proc place {def x y {flip 0}} {
    getcell $def child 0 0 parent [um $x] [um $y]
    if {$flip} { sideways }
}

load lobmix_mixer

# The PMOS stripes stop short of the gate bars, or their Metal2 ends fall within 0.21 um of them.
set mosopts {guard 1 viasrc 100 viadrn 100 viagate 100 conn_gates 1}
set pmosopts {guard 1 viasrc 80 viadrn 80 viagate 100 conn_gates 1}
set gm_cell [devcell sg13_lv_nmos w $gm_w l 0.13 nf $gm_nf {*}$mosopts]
set sw_cell [devcell sg13_lv_nmos w $sw_w l 0.13 nf $sw_nf {*}$mosopts]
set bl_cell [devcell sg13_lv_pmos w $bl_w l $bl_l nf $bl_nf {*}$pmosopts]
set rl_cell [devcell rppd w $rl_w l $rl_l bar 0 guard 0]
set rb_cell [devcell rppd w $rb_w l $rb_l bar 0 guard 0]
set cp_cell [devcell cap_cmim w $cp_w l $cp_w]

# UNIT GEOMETRY
# Stripe pitch, guard ring centre and gate bar follow the generator's drawing.
set gm_pitch [expr {0.255 * $gm_nf * 2 + 1.02}]
set sw_pitch [expr {0.255 * $sw_nf * 2 + 1.02}]
set bl_fp    [expr {$bl_l + 0.38}]
set bl_pitch [expr {$bl_fp * $bl_nf + 1.02}]
set gm_half [expr {$gm_w / 2.0}]
set sw_half [expr {$sw_w / 2.0}]
set bl_half [expr {$bl_w / 2.0}]

# ROWS AND CHANNELS, BOTTOM TO TOP
# Track centres step by half of each width plus a 0.4 um gap.
set y_vss [expr {$w_supply / 2}]
set y_rfp [expr {$y_vss + $w_supply / 2 + 0.6}];  set y_rfn [expr {$y_rfp + 0.8}]
set y_gm [expr {$y_rfn + 0.8 + $gm_half + 0.77}]
set y_xpa [expr {$y_gm + $gm_half + 1.47 + $w_x / 2}];  set y_xna [expr {$y_xpa + $w_x + 0.4}]
set y_q1 [expr {$y_xna + $w_x / 2 + 0.6 + $sw_half + 0.77}]
set y_mpb [expr {$y_q1 + $sw_half + 1.67}]
set y_mnb [expr {$y_mpb + 0.8}]
# The shields stand 1.2 um off the M and X tracks beside them. At 0.4 um mn and xp, the
# only tracks with a shield beside them, carried 2 to 3 fF more to VSS than mp and xn.
set y_shield_low [expr {$y_mpb + 2.4}]
set y_lop [expr {$y_mpb + 3.2}];  set y_lon [expr {$y_mpb + 4.0}]
set y_shield_high [expr {$y_mpb + 4.8}]
set y_xpb [expr {$y_mpb + 6.4}];  set y_xnb [expr {$y_mpb + 7.2}]
set y_q2 [expr {$y_xnb + 0.8 + $sw_half + 0.77}]
set y_mpc [expr {$y_q2 + $sw_half + 1.67}];  set y_mnc [expr {$y_mpc + 0.8}]
set y_rl [expr {$y_mnc + 1.0 + $rl_l / 2.0 + 0.61}]
set y_vdd [expr {$y_rl + $rl_l / 2.0 + 1.21 + $w_supply / 2}]
set y_bl [expr {$y_vdd + $w_supply / 2 + 0.6 + $bl_half + 1.05}]
set y_ctp [expr {$y_bl + $bl_half + 1.85 + $w_ct / 2}];  set y_ctn [expr {$y_ctp + $w_ct + 0.4}]
set y_bg [expr {$y_ctn + $w_ct / 2 + 0.6}]

set x_spine 10.0      ;# substrate tie spine of the NMOS rows
set x_xjoin 11.5      ;# xp, xn between channels A and B
set x_mjoin 12.6      ;# mp, mn between channels B and C
set x_channel 13.1    ;# ends of the X and M tracks around the quad
set x_edge 30.2       ;# west and east edges, at the Cpole plates
set x_wide 24.5

# TRACKS
proc track {y x1 x2 {h 0.4}} { rect metal3 $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}] }
track $y_vss -$x_spine-0.3 [expr {$x_spine + 0.3}] $w_supply
foreach y [list $y_rfp $y_rfn] { track $y -$x_edge 5.5 }
foreach y [list $y_xpa $y_xna] { track $y -$x_channel $x_channel $w_x }
foreach y [list $y_mpb $y_mnb $y_xpb $y_xnb] { track $y -$x_channel $x_channel }
foreach y [list $y_mpc $y_mnc] { track $y -26.0 26.0 }
foreach y [list $y_ctp $y_ctn] { track $y -$x_wide $x_wide $w_ct }
track $y_bg -$x_wide $x_wide
track $y_vdd -$x_wide $x_wide $w_supply

# LO ENTRY AND SHIELDS
# The LO enters from the east edge, where the LO buffer abuts, away from the RF pins on the
# west edge. VSS tracks run beside the LO pair over its whole length, so logp and logn see
# the same X and M wiring. An uneven coupling there is mixed down to an output offset.
set x_lo_west [expr {-1.5 * $sw_pitch - 0.6}]
foreach y [list $y_lop $y_lon] { track $y $x_lo_west $x_edge }
foreach y [list $y_shield_low $y_shield_high] {
    track $y -$x_channel $x_edge
    foreach side {-1 1} { via {via1 via2} [expr {$side * $x_spine}] $y }
}

# MOS UNIT
# Stripes D S D ... carry Metal2 from the generator; outer "s" puts the sources on the even
# stripes. Drains join on a Metal3 bar above the centre, sources on one below it, hbar tall,
# so that each stripe takes a column of Via2 cuts; each bar drops to its track on a Metal4
# riser (wd and ws wide, doff off the centre) with a via array at both ends. Right-half
# units are mirrored, so their offsets change sign. dnet and snet are track centre and width.
proc mos_unit {def x y flip nf fp bar hbar wd ws dnet snet doff {outer d}} {
    place $def $x $y $flip
    set sign [expr {$flip ? -1 : 1}]
    set dxs {}; set sxs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + $sign * ($k - $nf / 2.0) * $fp}]
        if {($k % 2 == 0) == ($outer eq "d")} { lappend dxs $xs } else { lappend sxs $xs }
    }
    set xd [expr {$x + $sign * $doff}]
    set xs [expr {$x - $sign * $doff}]
    foreach {xlist yb net xv width} [list $dxs [expr {$y + $bar}] $dnet $xd $wd $sxs [expr {$y - $bar - $hbar}] $snet $xs $ws] {
        lassign $net ynet wnet
        set half [expr {$width / 2}]
        set lo [tcl::mathfunc::min [expr {[tcl::mathfunc::min {*}$xlist] - 0.19}] [expr {$xv - $half}]]
        set hi [tcl::mathfunc::max [expr {[tcl::mathfunc::max {*}$xlist] + 0.19}] [expr {$xv + $half}]]
        set yt [expr {$yb + $hbar}]
        rect metal3 $lo $yb $hi $yt
        foreach xv2 $xlist { rect via2 [expr {$xv2 - 0.18}] $yb [expr {$xv2 + 0.18}] $yt }
        rect via3 [expr {$xv - $half}] $yb [expr {$xv + $half}] $yt
        set y1 [tcl::mathfunc::min $yb [expr {$ynet - $wnet / 2}]]
        set y2 [tcl::mathfunc::max $yt [expr {$ynet + $wnet / 2}]]
        rect metal4 [expr {$xv - $half}] $y1 [expr {$xv + $half}] $y2
        vias via3 $xv $ynet $width [expr {$wnet - 0.02}]
    }
}
# Gate on Metal2 from a gate bar to its track
proc gate_drop {x yfrom yto width} {
    rect metal2 [expr {$x - $width / 2}] [tcl::mathfunc::min $yfrom $yto] [expr {$x + $width / 2}] [tcl::mathfunc::max $yfrom $yto]
}
# A dummy has every terminal on its own guard ring
proc dummy {def x y halfx halfy} {
    place $def $x $y
    rect metal1 [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
}

# GM PAIR: D M1 M2 M2 M1 D, ABBA, so both centroids sit on the axis
set gm_cols {-2.5 -1.5 -0.5 0.5 1.5 2.5}
set gm_nets {dummy xp xn xn xp dummy}
set gm_gate_width 0.72
foreach c $gm_cols n $gm_nets {
    set x [expr {$c * $gm_pitch}]
    set flip [expr {$x > 0}]
    if {$n eq "dummy"} { dummy $gm_cell $x $y_gm [expr {$gm_pitch / 2}] [expr {$gm_half + 0.51}]; continue }
    set dy [expr {$n eq "xp" ? $y_xpa : $y_xna}]
    set gy [expr {$n eq "xp" ? $y_rfp : $y_rfn}]
    mos_unit $gm_cell $x $y_gm $flip $gm_nf 0.51 0.2 1.6 0.8 1.2 [list $dy $w_x] [list $y_vss $w_supply] 0.75 s
    gate_drop $x [expr {$y_gm - $gm_half - 0.22}] [expr {$gy - 0.19}] $gm_gate_width
    via via2 $x $gy
}

# SWITCH QUAD: two rows, common centroid, each column one LO phase
set sw_cols {-2.5 -1.5 -0.5 0.5 1.5 2.5}
set q1 {dummy M3 M4 M5 M6 dummy}
set q2 {dummy M6 M5 M4 M3 dummy}
array set sw_drain [list M3 mp M4 mn M5 mp M6 mn]
array set sw_source [list M3 xp M4 xp M5 xn M6 xn]
array set sw_lo [list M3 lop M4 lon M5 lon M6 lop]
foreach c $sw_cols a $q1 b $q2 {
    set x [expr {$c * $sw_pitch}]
    set flip [expr {$x > 0}]
    if {$a eq "dummy"} {
        foreach y [list $y_q1 $y_q2] { dummy $sw_cell $x $y [expr {$sw_pitch / 2}] [expr {$sw_half + 0.51}] }
        continue
    }
    mos_unit $sw_cell $x $y_q1 $flip $sw_nf 0.51 0.2 1.6 0.8 0.8 [list [set y_$sw_drain($a)b] 0.4] [list [set y_$sw_source($a)a] $w_x] 0.6
    mos_unit $sw_cell $x $y_q2 $flip $sw_nf 0.51 0.2 1.6 0.8 0.8 [list [set y_$sw_drain($b)c] 0.4] [list [set y_$sw_source($b)b] 0.4] 0.6
    gate_drop $x [expr {$y_q1 + $sw_half + 0.12}] [expr {$y_q2 - $sw_half - 0.12}] 0.3
    via via2 $x [set y_$sw_lo($a)]
}

# SUBSTRATE TIES OF THE NMOS ROWS
foreach side {-1 1} {
    set xs [expr {$side * $x_spine}]
    rect metal1 [expr {$xs - 0.3}] [expr {$y_vss - 0.3}] [expr {$xs + 0.3}] [expr {$y_q2 + $sw_half + 0.59}]
    via {via1 via2} $xs $y_vss
    foreach {y pitch half} [list $y_gm $gm_pitch $gm_half $y_q1 $sw_pitch $sw_half $y_q2 $sw_pitch $sw_half] {
        set xr [expr {$side * 3 * $pitch}]
        rect metal1 [tcl::mathfunc::min $xr $xs] [expr {$y - $half - 0.59}] [tcl::mathfunc::max $xr $xs] [expr {$y + $half + 0.59}]
    }
}

# X AND M NODES BETWEEN CHANNELS
foreach side {-1 1} {
    set x [expr {$side * $x_xjoin}]
    rect metal4 [expr {$x - 0.4}] [expr {$y_xpa - $w_x / 2}] [expr {$x + 0.4}] [expr {$y_xnb + 0.2}]
    set x [expr {$side * $x_mjoin}]
    rect metal4 [expr {$x - 0.4}] [expr {$y_mpb - 0.2}] [expr {$x + 0.4}] [expr {$y_mnc + 0.2}]
}
vias via3 -$x_xjoin $y_xpa 0.8 [expr {$w_x - 0.02}];  vias via3 -$x_xjoin $y_xpb 0.8 0.38
vias via3 $x_xjoin $y_xna 0.8 [expr {$w_x - 0.02}];   vias via3 $x_xjoin $y_xnb 0.8 0.38
vias via3 -$x_mjoin $y_mpb 0.8 0.38;  vias via3 -$x_mjoin $y_mpc 0.8 0.38
vias via3 $x_mjoin $y_mnb 0.8 0.38;   vias via3 $x_mjoin $y_mnc 0.8 0.38

# LOADS: D R3 R4 R4 R3 D, ABBA, two parallel units per RL
# Each dummy is a real rppd of the same size, shorted by a Metal2 strap end to end and tied to VDD.
set rl_cols {-2.5 -1.5 -0.5 0.5 1.5 2.5}
set rl_nets {dummy mp mn mn mp dummy}
set rl_pitch [expr {$rl_w + 1.2}]
foreach c $rl_cols n $rl_nets {
    set x [expr {$c * $rl_pitch}]
    place $rl_cell $x $y_rl
    if {$n eq "dummy"} {
        rect metal2 [expr {$x - 0.4}] [expr {$y_rl - $rl_l / 2 - 0.3}] [expr {$x + 0.4}] [expr {$y_vdd + 0.4}]
        vias via2 $x $y_vdd 0.8 0.8
        continue
    }
    set yn [set y_${n}c]
    rect metal2 [expr {$x - 0.4}] [expr {$yn - 0.19}] [expr {$x + 0.4}] [expr {$y_rl - $rl_l / 2}]
    vias via2 $x $yn 0.8 0.38
    rect metal2 [expr {$x - 0.4}] [expr {$y_rl + $rl_l / 2}] [expr {$x + 0.4}] [expr {$y_vdd + 0.4}]
    vias via2 $x $y_vdd 0.8 0.8
}

# BLEED HALVES: D M7 M8 M8 M7 D, ABBA, in one n-well
set bl_cols {-2.5 -1.5 -0.5 0.5 1.5 2.5}
set bl_nets {dummy ctp ctn ctn ctp dummy}
foreach c $bl_cols n $bl_nets {
    set x [expr {$c * $bl_pitch}]
    set flip [expr {$x > 0}]
    if {$n eq "dummy"} { dummy $bl_cell $x $y_bl [expr {$bl_pitch / 2}] [expr {$bl_half + 0.51}]; continue }
    mos_unit $bl_cell $x $y_bl $flip $bl_nf $bl_fp 0.9 0.8 0.8 0.8 [list [set y_$n] $w_ct] [list $y_vdd $w_supply] 0.6
    gate_drop $x [expr {$y_bl + $bl_half + 0.12}] [expr {$y_bg + 0.19}] 1.16
    via via2 $x $y_bg
}
foreach side {-1 1} {
    set x [expr {$side * 3 * $bl_pitch}]
    rect metal1 [expr {$x - 0.2}] [expr {$y_vdd - 0.19}] [expr {$x + 0.2}] [expr {$y_bl - $bl_half - 0.43}]
    via {via1 via2} $x $y_vdd
}

# GATE BIAS: R1 to rfp, R2 to rfn, both tops to vgrf
set y_vgrf [expr {$y_rfp + $rb_l + 1.9}]
track $y_vgrf -$x_edge -14.2
foreach {x yn} [list -14.5 $y_rfp -16.5 $y_rfn] {
    set yc [expr {$yn + $rb_l / 2 + 0.24}]
    place $rb_cell $x $yc
    via via2 $x $yn
    rect metal2 [expr {$x - 0.19}] [expr {$yc + $rb_l / 2 + 0.05}] [expr {$x + 0.19}] [expr {$y_vgrf + 0.19}]
    via via2 $x $y_vgrf
}

# CPOLE: C1 left (top mp, bottom mn), C2 right (top mn, bottom mp)
set cp_half [expr {$cp_w / 2 + 0.6}]
set y_cp [expr {$y_mnc + 1.8 + $cp_half}]
foreach side {-1 1} top {mpc mnc} bottom {mnc mpc} {
    set xc [expr {$side * 21.0}]
    place $cp_cell $xc $y_cp
    set xt [expr {$xc - $side * 4.0}]
    set yv [expr {$y_mpc - 0.2}]
    rect metal6 [expr {$xt - 1.0}] [expr {$yv - 1.0}] [expr {$xt + 1.0}] [expr {$y_cp - $cp_w / 2 + 0.2}]
    rect via5 [expr {$xt - 0.5}] [expr {$yv - 0.5}] [expr {$xt + 0.5}] [expr {$yv + 0.5}]
    set xs [expr {$xt + $side * 1.5}]
    rect metal5 [expr {min($xt - 0.9, $xs - 0.3)}] [expr {$yv - 0.9}] [expr {max($xt + 0.9, $xs + 0.3)}] [expr {$y_mnc + 0.3}]
    via {via3 via4} $xs [set y_$top]
    set xb [expr {$xc + $side * 4.4}]
    rect metal5 [expr {$xb - 0.4}] [expr {[set y_$bottom] - 0.4}] [expr {$xb + 0.4}] [expr {$y_cp - $cp_half + 0.1}]
    via {via3 via4} $xb [set y_$bottom]
}

# PORTS
pin VDD metal3 -20.0 $y_vdd
pin VSS metal3 0.0 $y_vss
pin rfp metal3 [expr {-$x_edge + 0.3}] $y_rfp
pin rfn metal3 [expr {-$x_edge + 0.3}] $y_rfn
pin vgrf metal3 [expr {-$x_edge + 0.3}] $y_vgrf
pin logp metal3 [expr {$x_edge - 0.3}] $y_lop
pin logn metal3 [expr {$x_edge - 0.3}] $y_lon
pin xp metal3 -12.6 $y_xpa
pin xn metal3 12.6 $y_xna
pin ctp metal3 [expr {-$x_wide + 0.3}] $y_ctp
pin ctn metal3 [expr {$x_wide - 0.3}] $y_ctn
pin mp metal3 -25.7 $y_mpc
pin mn metal3 25.7 $y_mnc
pin bleed_gate metal3 [expr {-$x_wide + 0.3}] $y_bg

select top cell
gds write lobmix_mixer
quit -noprompt
