drc off
snap internal

# start from an empty cell: a saved one from an earlier run would be loaded and added to
foreach stale [glob -nocomplain *.mag] {file delete $stale}
load lobmix_lobuf

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$cell $name {*}$args
    select top cell
    edit
}

# MOS with the lower-left corner of its outline at (x, y); stripe i is a drain for even i
proc mos {kind name w l nf x y} {
    global dev
    place sg13_lv_$kind $name $x $y w $w l $l nf $nf guard 1 viasrc 80 viadrn 80 viagate 100 conn_gates 1
    set pitch [expr {$l + 0.38}]
    set cx [expr {$x + $nf * $pitch / 2.0 + 0.51}]
    set cy [expr {$y + $w / 2.0 + 0.59}]
    set dev($name) [list $cx $cy $pitch $nf $w $x $y [expr {$x + $nf * $pitch + 1.02}] [expr {$y + $w + 1.18}]]
}

proc cx {name} {global dev; lindex $dev($name) 0}
proc cy {name} {global dev; lindex $dev($name) 1}
proc left {name} {global dev; lindex $dev($name) 5}
proc right {name} {global dev; lindex $dev($name) 7}
proc bottom {name} {global dev; lindex $dev($name) 6}
proc top {name} {global dev; lindex $dev($name) 8}
proc stripe {name i} {
    global dev
    lassign $dev($name) cx cy pitch nf
    expr {$cx - $nf * $pitch / 2.0 + $i * $pitch}
}
proc gate_top {name} {global dev; lassign $dev($name) cx cy p nf w; expr {$cy + $w / 2.0 + 0.22}}
proc gate_bottom {name} {global dev; lassign $dev($name) cx cy p nf w; expr {$cy - $w / 2.0 - 0.22}}

# via2 on the drain (even) or source (odd) stripes, or all of them, between y1 and y2
proc stripe_vias {name which y1 y2} {
    global dev
    set nf [lindex $dev($name) 3]
    for {set i 0} {$i <= $nf} {incr i} {
        if {$which == "drain" && $i % 2} continue
        if {$which == "source" && !($i % 2)} continue
        set xs [stripe $name $i]
        rect via2 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
    }
}

# Metal2 stripes lengthened to y1..y2 (short fingers), so that two via2 rows fit
proc stretch {name y1 y2} {
    global dev
    set nf [lindex $dev($name) 3]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [stripe $name $i]
        rect metal2 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
    }
}

# via2 on a gate bar (top or bottom), with a Metal3 pad
proc gate_via {name side x1 x2} {
    set y [expr {$side == "top" ? [gate_top $name] : [gate_bottom $name]}]
    rect via2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    rect metal3 [expr {$x1 - 0.05}] [expr {$y - 0.12}] [expr {$x2 + 0.05}] [expr {$y + 0.12}]
}

# guard-ring tap from Metal1 to a Metal3 pad at (x, y)
proc tap {x y} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# via3 array with Metal3 and Metal4 over x1..x2, y1..y2
proc via3 {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 $x1 $y1 $x2 $y2
}

# rppd unit with the lower-left corner of its outline at (x, y); ends at y + 0.19 and y + 6.67
proc res {name w l x y} {
    global dev
    place rppd $name $x $y w $w l $l bar 0 guard 0
    set cx [expr {$x + $w / 2.0}]
    set cy [expr {$y + $l / 2.0 + 0.43}]
    set dev($name) [list $cx [expr {$cy + $l / 2.0 + 0.24}] [expr {$cy - $l / 2.0 - 0.24}]]
}
proc res_top {name} {global dev; lindex $dev($name) 1}
proc res_bottom {name} {global dev; lindex $dev($name) 2}
proc res_x {name} {global dev; lindex $dev($name) 0}

# via2 and a Metal3 pad on a resistor end, half-width hw
proc res_via {name end hw} {
    set x [res_x $name]
    set y [expr {$end == "top" ? [res_top $name] : [res_bottom $name]}]
    rect via2 [expr {$x - $hw}] [expr {$y - 0.1}] [expr {$x + $hw}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - $hw - 0.05}] [expr {$y - 0.19}] [expr {$x + $hw + 0.05}] [expr {$y + 0.19}]
}

proc label_net {net layer x1 y1 x2 y2 {port 0}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.2 0 0 0 c $layer
    if {$port} {port make}
}

# cmim with the lower-left corner at (x, y); bottom plate taken down to a Metal4 pad at the
# returned point, top plate up on TopMetal1 and down to a Metal4 pad above the capacitor
proc cap {name w x y {stub 1}} {
    place cap_cmim $name $x $y w $w l $w
    set cx [expr {$x + ($w + 1.2) / 2.0}]
    set cy [expr {$y + ($w + 1.2) / 2.0}]
    set edge [expr {$w / 2.0}]
    set xb [expr {$cx + $edge + 0.3}]
    set yb [expr {$cy + $edge - 1.0}]
    if {$stub} {
        rect via4 [expr {$xb - 0.1}] [expr {$yb - 0.2}] [expr {$xb + 0.1}] [expr {$yb + 0.2}]
        rect metal4 [expr {$xb - 0.1}] [expr {$yb - 0.2}] [expr {$xb + 0.1}] [expr {$yb + 0.2}]
    }
    return [list $cx $cy $xb $yb]
}
proc cap_top {cx cy w xt yt} {
    set edge [expr {$w / 2.0}]
    rect metal6 [expr {$xt - 1.0}] [expr {min($yt, $cy + $edge - 2.0) - 1.0}] [expr {$xt + 1.0}] [expr {max($yt, $cy + $edge - 2.0) + 1.0}]
    rect metal5 [expr {$xt - 0.8}] [expr {$yt - 0.8}] [expr {$xt + 0.8}] [expr {$yt + 0.8}]
    rect via5 [expr {$xt - 0.5}] [expr {$yt - 0.5}] [expr {$xt + 0.5}] [expr {$yt + 0.5}]
    rect via4 [expr {$xt - 0.5}] [expr {$yt - 0.5}] [expr {$xt + 0.5}] [expr {$yt + 0.5}]
    rect metal4 [expr {$xt - 0.6}] [expr {$yt - 0.6}] [expr {$xt + 0.6}] [expr {$yt + 0.6}]
}

# CML CORE
# One column: the tail row with its replica sinks at the bottom, the LO pair, the two LO buses,
# R_LO, the lotop strap, the common load and its bypass capacitor. Straps are sized for the
# ff_hot current (5.8 mA): Metal3 and Metal4 at least 3 um where the whole current flows.

# TAIL ROW
# M3 as two 40-finger halves around the three two-finger replica sinks, a two-finger dummy at
# each end; 1600 um, so that the tail keeps its saturation margin at the LO crossing
set y 4.0
set x 2.5
foreach {name nf} {xdtl 2 xm3a 40 xm5 2 xm13 2 xm15 2 xm3b 40 xdtr 2} {
    mos nmos $name 20 0.4 $nf $x $y
    set x [expr {[right $name] + 0.6}]
}
set tail_left [left xm3a]
set tail_right [right xm3b]

# VSS plate over the sources and the bottom gate bars, drain bar of the tail above the centre
set ytc [cy xm3a]
set vss_top [expr {$ytc - 2.6}]
rect metal3 0 0 87 $vss_top
foreach name {xm3a xm5 xm13 xm15 xm3b} {
    stripe_vias $name source [expr {$ytc - 7.7}] [expr {$ytc - 2.8}]
}
foreach name {xdtl xdtr} {
    stripe_vias $name all [expr {$ytc - 7.7}] [expr {$ytc - 2.8}]
    gate_via $name bottom [expr {[stripe $name 0]}] [expr {[stripe $name 2]}]
}
set tail_y1 [expr {$ytc + 2.6}]
set tail_y2 [expr {$ytc + 7.7}]
rect metal3 [stripe xm3a 0] $tail_y1 [stripe xm3b 40] $tail_y2
foreach name {xm3a xm3b} {
    stripe_vias $name drain [expr {$tail_y1 + 0.1}] [expr {$tail_y2 - 0.1}]
}
foreach name {xdtl xm3a xm5 xm13 xm15 xm3b xdtr} {
    tap [left $name] [bottom $name]
}
tap [right xdtr] [bottom xdtr]

# replica drains in the middle band, each down on Metal4 and east under the column
set band1 [expr {$ytc - 2.0}]
set band2 [expr {$ytc + 2.0}]
set lane 0.5
foreach name {xm5 xm13 xm15} {
    set xs [stripe $name 0]
    foreach i {0 2} {
        set xd [stripe $name $i]
        rect via2 [expr {$xd - 0.1}] $band1 [expr {$xd + 0.1}] $band2
    }
    rect metal3 [expr {$xs - 0.25}] $band1 [expr {[stripe $name 2] + 0.25}] $band2
    via3 [expr {$xs - 0.25}] $band1 [expr {$xs + 0.25}] $band2
    rect metal4 [expr {$xs - 0.25}] $lane [expr {$xs + 0.25}] $band2
    set replica_lane($name) $lane
    set replica_x($name) $xs
    set lane [expr {$lane + 0.9}]
}

# tail gate: the top gate bars joined on Metal2, out on Metal3 east of the row
set ygt [gate_top xm3a]
rect metal2 [stripe xm3a 0] [expr {$ygt - 0.1}] [expr {[right xm3b] + 0.2}] [expr {$ygt + 0.1}]
set tg_x [expr {[stripe xm3b 40] - 0.2}]
rect via2 [expr {$tg_x - 0.2}] [expr {$ygt - 0.1}] [expr {$tg_x + 0.2}] [expr {$ygt + 0.1}]
set tg_y $ygt
rect metal3 [expr {$tg_x - 0.25}] [expr {$tg_y - 0.25}] 87 [expr {$tg_y + 0.25}]

# PAIR ROW
# M1 (a, drains logn) and M2 (b, drains logp) as two eight-finger units each, abba, guard rings
# abutted so that one tap holds them all
set y [expr {[top xm3a] + 1.8}]
# centred at 44 um, so that each a unit lies under a gap between two logp stubs of R_LO
set x [expr {44.0 - 12.24}]
foreach {name nf} {xdpl 2 xm1a 8 xm2a 8 xm2b 8 xm1b 8 xdpr 2} {
    mos nmos $name 2 0.13 $nf $x $y
    set x [right $name]
}
set pcy [cy xm1a]
foreach name {xdpl xm1a xm2a xm2b xm1b xdpr} {
    stretch $name [expr {$pcy - 0.86}] [expr {$pcy + 0.86}]
}
tap [expr {[left xdpl] - 0.3}] $pcy
rect metal3 [expr {[left xdpl] - 0.55}] [expr {$pcy - 0.25}] [expr {[stripe xdpl 0] + 0.1}] [expr {$pcy + 0.25}]
# drain and source bars 0.74 um wide and 0.24 um apart: lines wider than 0.39 um need 0.24 um
# beside them over a run above 1 um (SG13G2 Layout Rules, section 5.17, rule Mn.e)
set drain_y1 [expr {$pcy + 0.12}]
set drain_y2 [expr {$pcy + 0.86}]
set source_y1 [expr {$pcy - 0.86}]
set source_y2 [expr {$pcy - 0.12}]
foreach name {xm1a xm2a xm2b xm1b} {
    rect metal3 [expr {[stripe $name 0] - 0.1}] $drain_y1 [expr {[stripe $name 8] + 0.1}] $drain_y2
    rect metal3 [expr {[stripe $name 1] - 0.1}] $source_y1 [expr {[stripe $name 7] + 0.1}] $source_y2
    stripe_vias $name drain [expr {$drain_y1 + 0.05}] [expr {$drain_y2 - 0.05}]
    stripe_vias $name source [expr {$source_y1 + 0.05}] [expr {$source_y2 - 0.05}]

    # tail to the unit's sources: Metal4, 2 um
    set xc [cx $name]
    via3 [expr {$xc - 1.0}] [expr {$tail_y1 + 0.3}] [expr {$xc + 1.0}] [expr {$tail_y2 - 0.3}]
    via3 [expr {$xc - 1.0}] [expr {$source_y1 + 0.05}] [expr {$xc + 1.0}] [expr {$source_y2 - 0.05}]
    rect metal4 [expr {$xc - 1.0}] [expr {$tail_y1 + 0.3}] [expr {$xc + 1.0}] [expr {$source_y2 - 0.05}]
}

# pair dummies: gate bar joined to the drain stripe on Metal2, every stripe to VSS
foreach name {xdpl xdpr} {
    set xs [stripe $name 0]
    rect metal2 [expr {$xs - 0.1}] [expr {[gate_bottom $name] - 0.1}] [expr {[stripe $name 2] + 0.1}] [expr {$pcy - 0.76}]
    rect metal3 [expr {$xs - 0.1}] $source_y1 [expr {[stripe $name 2] + 0.1}] $drain_y2
    stripe_vias $name all [expr {$source_y1 + 0.05}] [expr {$drain_y2 - 0.05}]
    set xc [cx $name]
    via3 [expr {$xc - 0.5}] [expr {$source_y1 + 0.05}] [expr {$xc + 0.5}] [expr {$drain_y2 - 0.05}]
    via3 [expr {$xc - 0.5}] [expr {$vss_top - 3.0}] [expr {$xc + 0.5}] [expr {$vss_top - 0.5}]
    rect metal4 [expr {$xc - 0.5}] [expr {$vss_top - 3.0}] [expr {$xc + 0.5}] $drain_y2
}

# LO inputs: lop on the top gate bars of the a units, lon on the bottom bars of the b units
set lop_y [gate_top xm1a]
foreach name {xm1a xm1b} {
    gate_via $name top [stripe $name 0] [stripe $name 8]
}
rect metal3 [expr {[stripe xm1a 0] - 0.05}] [expr {$lop_y - 0.12}] 87 [expr {$lop_y + 0.45}]
set lon_y [gate_bottom xm2a]
foreach name {xm2a xm2b} {
    gate_via $name bottom [stripe $name 0] [stripe $name 8]
}
rect metal3 [expr {[stripe xm2a 0] - 0.05}] [expr {$lon_y - 0.45}] 87 [expr {$lon_y + 0.12}]

# LO BUSES
# logp below logn with a VSS shield between; each 1.5 um for 2.9 mA at ff_hot
set busp_y1 [expr {$lop_y + 1.3}]
set busp_y2 [expr {$busp_y1 + 1.5}]
set shield_y1 [expr {$busp_y2 + 0.5}]
set shield_y2 [expr {$shield_y1 + 0.5}]
set busn_y1 [expr {$shield_y2 + 0.5}]
set busn_y2 [expr {$busn_y1 + 1.5}]

# R_LO
# ten 2 x 6 um units a side, pnnp repeated, a dummy at each end; tops on the lotop strap
set y [expr {$busn_y2 + 0.7}]
set x 3.0
set sides {d p n n p p n n p p n n p p n n p p n n p d}
for {set i 0} {$i < 22} {incr i} {
    res xr$i 2.0 6.0 $x $y
    set x [expr {$x + 3.2}]
}
set bus_x1 [expr {[res_x xr1] - 0.95}]
set bus_x2 [expr {[res_x xr20] + 0.95}]
rect metal3 $bus_x1 $busp_y1 $bus_x2 $busp_y2
rect metal3 $bus_x1 $busn_y1 $bus_x2 $busn_y2
rect metal3 7.0 $shield_y1 [expr {[res_x xr21] + 0.5}] $shield_y2
set lotop_y1 [expr {[res_top xr1] - 0.19}]
set lotop_y2 [expr {$lotop_y1 + 3.0}]
rect metal3 $bus_x1 $lotop_y1 $bus_x2 $lotop_y2
for {set i 1} {$i <= 20} {incr i} {
    set side [lindex $sides $i]
    set xr [res_x xr$i]
    res_via xr$i top 0.5
    res_via xr$i bottom 0.5
    set yb [res_bottom xr$i]
    if {$side == "n"} {
        rect metal3 [expr {$xr - 0.55}] $busn_y2 [expr {$xr + 0.55}] $yb
    } else {
        via3 [expr {$xr - 0.5}] [expr {$yb - 0.15}] [expr {$xr + 0.5}] [expr {$yb + 0.15}]
        via3 [expr {$xr - 0.5}] [expr {$busp_y1 + 0.3}] [expr {$xr + 0.5}] [expr {$busp_y2 - 0.3}]
        rect metal4 [expr {$xr - 0.5}] [expr {$busp_y1 + 0.3}] [expr {$xr + 0.5}] [expr {$yb + 0.15}]
    }
}

# R_LO dummies to VSS on Metal4: the west one to the exit shield, the east one to the bus shield
foreach {i ys} [list 0 [expr {$shield_y1 + 1.0}] 21 $shield_y1] {
    set xr [res_x xr$i]
    res_via xr$i top 0.5
    res_via xr$i bottom 0.5
    foreach yend [list [res_top xr$i] [res_bottom xr$i]] {
        via3 [expr {$xr - 0.5}] [expr {$yend - 0.15}] [expr {$xr + 0.5}] [expr {$yend + 0.15}]
    }
    rect metal4 [expr {$xr - 0.5}] [expr {$ys}] [expr {$xr + 0.5}] [expr {[res_top xr$i] + 0.15}]
}
set xr [res_x xr21]
via3 [expr {$xr - 0.5}] $shield_y1 [expr {$xr + 0.5}] $shield_y2
via3 [expr {$xr - 0.5}] [expr {$vss_top - 3.0}] [expr {$xr + 0.5}] [expr {$vss_top - 0.5}]
rect metal4 [expr {$xr - 0.5}] [expr {$vss_top - 3.0}] [expr {$xr + 0.5}] $shield_y2

# pair drains up to the buses: a units to logn, b units to logp, 1.6 um Metal4; an a unit's
# strap crosses bus P, so it sits midway between the two logp stubs around it
set pstubs {}
for {set i 1} {$i <= 20} {incr i} {
    if {[lindex $sides $i] == "p"} {lappend pstubs [res_x xr$i]}
}
foreach {name y2} [list xm1a $busn_y2 xm2a $busp_y2 xm2b $busp_y2 xm1b $busn_y2] {
    set xc [cx $name]
    if {$y2 == $busn_y2} {
        set below [tcl::mathfunc::max {*}[lmap xp $pstubs {expr {$xp < $xc ? $xp : -1e9}}]]
        set above [tcl::mathfunc::min {*}[lmap xp $pstubs {expr {$xp > $xc ? $xp : 1e9}}]]
        set xc [expr {($below + $above) / 2.0}]
        if {$xc - 0.8 < [stripe $name 0] - 0.1 || $xc + 0.8 > [stripe $name 8] + 0.1} {error "drain strap of $name leaves its unit"}
    }
    via3 [expr {$xc - 0.8}] [expr {$drain_y1 + 0.05}] [expr {$xc + 0.8}] [expr {$drain_y2 - 0.05}]
    via3 [expr {$xc - 0.8}] [expr {$y2 - 1.2}] [expr {$xc + 0.8}] [expr {$y2 - 0.3}]
    rect metal4 [expr {$xc - 0.8}] [expr {$drain_y1 + 0.05}] [expr {$xc + 0.8}] [expr {$y2 - 0.3}]
}

# LO OUTPUTS
# logp and logn leave the west edge side by side, 0.5 um each, between two VSS shields
set exit_p [expr {$busp_y2 - 0.5}]
set exit_n [expr {$exit_p + 1.0}]
rect metal3 0 $exit_p $bus_x1 [expr {$exit_p + 0.5}]
rect metal3 0 $exit_n [expr {$bus_x1 - 0.6}] [expr {$exit_n + 0.5}]
rect metal3 [expr {$bus_x1 - 0.6}] $exit_n $bus_x1 $busn_y2
rect metal3 0 [expr {$exit_p - 1.0}] [expr {$bus_x1 - 0.6}] [expr {$exit_p - 0.5}]
rect metal3 0 [expr {$exit_n + 1.0}] [expr {$bus_x1 - 1.2}] [expr {$exit_n + 1.5}]
via3 0.3 [expr {$exit_p - 1.0}] 1.3 [expr {$exit_p - 0.5}]
via3 0.3 [expr {$exit_n + 1.0}] 1.3 [expr {$exit_n + 1.5}]
rect metal4 0.3 [expr {$vss_top - 3.0}] 1.3 [expr {$exit_n + 1.5}]
via3 0.3 [expr {$vss_top - 3.0}] 1.3 [expr {$vss_top - 0.5}]
set xr [res_x xr0]
rect metal3 [expr {$xr - 0.5}] [expr {$exit_n + 1.0}] [expr {$xr + 0.5}] [expr {$shield_y1 + 1.5}]
via3 [expr {$xr - 0.5}] [expr {$shield_y1 + 1.0}] [expr {$xr + 0.5}] [expr {$shield_y1 + 1.5}]
label_net logp metal3 0 $exit_p 0.5 [expr {$exit_p + 0.5}] 1
label_net logn metal3 0 $exit_n 0.5 [expr {$exit_n + 0.5}] 1

# COMMON LOAD AND BYPASS
# M11 above the lotop strap, its drains joined to it on Metal3; C2 beside it, its top plate
# on lotop within a few microns of the R_LO tops
set y [expr {$lotop_y2 + 1.2}]
mos pmos xm11 4 0.13 40 40.0 $y
set ccy [cy xm11]
stripe_vias xm11 drain [expr {$ccy - 1.45}] [expr {$ccy - 0.2}]
rect metal3 [expr {[stripe xm11 0] - 0.1}] $lotop_y1 [expr {[stripe xm11 40] + 0.1}] [expr {$ccy - 0.15}]
set vdd_y1 [expr {$ccy + 0.25}]
stripe_vias xm11 source [expr {$vdd_y1 + 0.05}] [expr {$ccy + 1.45}]
set vdd_y2 [expr {[top xm11] + 3.5}]
rect metal3 [expr {[left xm11] - 0.3}] $vdd_y1 [expr {[right xm11] + 0.3}] [expr {[top xm11] + 0.3}]
rect metal3 [expr {[left xm11] - 0.3}] [expr {[top xm11] + 0.3}] 87 $vdd_y2
tap [left xm11] [top xm11]
tap [right xm11] [top xm11]

# ci from the bottom gate bar, out east on Metal2 and Metal3
set ygb [gate_bottom xm11]
rect metal2 [stripe xm11 40] [expr {$ygb - 0.1}] [expr {[right xm11] + 1.0}] [expr {$ygb + 0.1}]
set ci_x [expr {[right xm11] + 0.8}]
rect via2 [expr {$ci_x - 0.2}] [expr {$ygb - 0.1}] [expr {$ci_x + 0.2}] [expr {$ygb + 0.1}]
rect metal3 [expr {$ci_x - 0.25}] [expr {$ygb - 0.25}] 89.5 [expr {$ygb + 0.25}]
rect via3 89.1 [expr {$ygb - 0.2}] 89.3 [expr {$ygb + 0.2}]

lassign [cap xc2 20.0 12.0 $y 0] c2x c2y c2b_x c2b_y
cap_top $c2x $c2y 20.0 [expr {$c2x - 5.0}] [expr {$lotop_y1 + 1.5}]
via3 [expr {$c2x - 5.6}] [expr {$lotop_y1 + 0.9}] [expr {$c2x - 4.4}] [expr {$lotop_y1 + 2.1}]


# C2 bottom plate to VSS: west along the cap to the R_LO dummy strap
set xw [expr {$c2x - 10.3}]
rect via4 [expr {$xw - 0.1}] [expr {$c2b_y - 0.2}] [expr {$xw + 0.1}] [expr {$c2b_y + 0.2}]
rect metal4 [expr {[res_x xr0] - 0.5}] [expr {$c2b_y - 0.3}] [expr {$xw + 0.1}] [expr {$c2b_y + 0.3}]
rect metal4 [expr {[res_x xr0] - 0.5}] [res_top xr0] [expr {[res_x xr0] + 0.5}] [expr {$c2b_y + 0.3}]

# SMALL-SIGNAL DEVICES
# East of the core, under C1 and C4. Each terminal reaches Metal4 on a riser at its own x;
# straps are Metal3 at a height and over a span chosen here, and each listed riser runs to it.
set risers {}
set served {}
set segments {}
proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

proc small {kind name w l nf x y netd netg nets netb} {
    mos $kind $name $w $l $nf $x $y
    set cx [cx $name]
    set cy [cy $name]
    set pitch [expr {$l + 0.38}]
    set x0 [stripe $name 0]
    set xlast [stripe $name $nf]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [stripe $name $i]
        set net [expr {$i % 2 ? $nets : $netd}]
        rect via2 [expr {$xs - 0.1}] [expr {$cy - 0.2}] [expr {$xs + 0.1}] [expr {$cy + 0.2}]
        if {$nf == 1} {
            set side [expr {$i ? 1 : -1}]
            set xr [expr {$xs + 0.15 * $side}]
            foreach layer {metal2 metal3} {
                rect $layer [expr {$xs - 0.1 + 0.3 * ($side - 1) / 2.0}] [expr {$cy - 0.2}] [expr {$xs + 0.1 + 0.3 * ($side + 1) / 2.0}] [expr {$cy + 0.2}]
            }
        } else {
            set xr $xs
            rect metal3 [expr {$xs - 0.1}] [expr {$cy - 0.4}] [expr {$xs + 0.1}] [expr {$cy + 0.4}]
        }
        rect via3 [expr {$xr - 0.1}] [expr {$cy - 0.2}] [expr {$xr + 0.1}] [expr {$cy + 0.2}]
        riser $net $xr $cy
    }

    # gate from the upper gate bar, taken out to the left
    set gy [gate_top $name]
    set xg [expr {$x0 - 0.82}]
    set xv [expr {$nf == 1 ? $cx - 0.2 : $x0}]
    rect metal2 $xv [expr {$gy - 0.1}] [expr {$xv + 0.4}] [expr {$gy + 0.3}]
    set gyb [gate_bottom $name]
    rect metal2 $xv [expr {$gyb - 0.3}] [expr {$xv + 0.4}] [expr {$gyb + 0.1}]
    rect via2 $xv [expr {$gy - 0.1}] [expr {$xv + 0.4}] [expr {$gy + 0.1}]
    rect metal3 [expr {$xg - 0.1}] [expr {$gy - 0.2}] [expr {$xv + 0.4}] [expr {$gy + 0.2}]
    rect via3 [expr {$xg - 0.1}] [expr {$gy - 0.2}] [expr {$xg + 0.1}] [expr {$gy + 0.2}]
    riser $netg $xg $gy

    # bulk from the guard ring, taken out to the right
    set xb [expr {$xlast + 0.9}]
    rect metal1 [expr {$xlast + 0.43}] [expr {$cy - 0.25}] [expr {$xlast + 1.15}] [expr {$cy + 0.25}]
    rect via1 [expr {$xb - 0.15}] [expr {$cy - 0.1}] [expr {$xb + 0.15}] [expr {$cy + 0.1}]
    rect metal2 [expr {$xb - 0.25}] [expr {$cy - 0.25}] [expr {$xb + 0.25}] [expr {$cy + 0.25}]
    rect via2 [expr {$xb - 0.1}] [expr {$cy - 0.2}] [expr {$xb + 0.1}] [expr {$cy + 0.2}]
    rect metal3 [expr {$xb - 0.25}] [expr {$cy - 0.25}] [expr {$xb + 0.25}] [expr {$cy + 0.25}]
    rect via3 [expr {$xb - 0.1}] [expr {$cy - 0.2}] [expr {$xb + 0.1}] [expr {$cy + 0.2}]
    riser $netb $xb $cy
    return [expr {$xlast + 2.0}]
}

# rppd string joined alternately at the bottom and top ends; taps {index net} name a joint
proc chain {prefix w l count x y first last taps} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        res ${prefix}$i $w $l $x $y
        lappend names ${prefix}$i
        set x [expr {$x + $w + 1.2}]
    }
    set half [expr {$w / 2.0 - 0.02}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set a ${prefix}$i
        set b ${prefix}[expr {$i + 1}]
        set yj [expr {$i % 2 ? [res_top $a] : [res_bottom $a]}]
        rect metal1 [expr {[res_x $a] - $half}] [expr {$yj - 0.145}] [expr {[res_x $b] + $half}] [expr {$yj + 0.145}]
        foreach {index net} $taps {
            if {$index == $i} {end_riser $net [res_x $a] $yj}
        }
    }
    set a [lindex $names 0]
    end_riser $first [expr {[res_x $a] + $w / 4.0}] [res_top $a]
    set a [lindex $names end]
    set yj [expr {$count % 2 ? [res_bottom $a] : [res_top $a]}]
    end_riser $last [expr {[res_x $a] - $w / 4.0}] $yj
    return $x
}

# via stack from a resistor end (the generator's Metal2) to a Metal4 riser
proc end_riser {net x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    riser $net $x $y
}

# Metal3 strap of a net at height y over x1..x2, with a riser from each terminal of the net
# that the strap serves (those with x inside the span and on the given side: below, above)
proc strap {net y x1 x2 {from {}}} {
    global risers served
    set found 0
    set vias {}
    foreach r $risers {
        lassign $r rn rx ry
        if {$rn != $net || $rx < $x1 || $rx > $x2} continue
        if {[llength $from] && ($ry < [lindex $from 0] || $ry > [lindex $from 1])} continue
        rect metal4 [expr {$rx - 0.1}] [expr {min($ry, $y) - 0.2}] [expr {$rx + 0.1}] [expr {max($ry, $y) + 0.2}]
        global segments
        lappend segments [list $net $rx [expr {min($ry, $y) - 0.2}] [expr {max($ry, $y) + 0.2}]]
        # a riser next to one already on this strap joins it on Metal4 instead of a via of its own
        set near {}
        foreach xv $vias {if {abs($xv - $rx) < 0.45} {set near $xv}}
        if {$near == {}} {
            rect via3 [expr {$rx - 0.1}] [expr {$y - 0.2}] [expr {$rx + 0.1}] [expr {$y + 0.2}]
            lappend vias $rx
        } else {
            rect metal4 [expr {min($near, $rx) - 0.1}] [expr {$y - 0.2}] [expr {max($near, $rx) + 0.1}] [expr {$y + 0.2}]
        }
        lappend served $r
        incr found
    }
    if {!$found} {error "strap $net at $y serves no terminal"}
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# ROW 1: NMOS
set x 90
set y 4.0
set x [small nmos xm4 0.8 0.13 1 $x $y replica lop replica_tail VSS]
set x [small nmos xm25 0.8 0.13 1 $x $y replica lon replica_tail VSS]
set x [small nmos xm26 0.8 0.13 1 $x $y rtop lop level_tail VSS]
set x [small nmos xm27 0.8 0.13 1 $x $y rtop lon level_tail VSS]
set x [small nmos xm14 3.5 0.13 4 $x $y VDD rtop rx VSS]
set x [small nmos xm6 1 2 1 $x $y ota_mirror replica ota_tail VSS]
set x [small nmos xm7 1 2 1 $x $y to vref_lo ota_tail VSS]
set x [small nmos xm10 2 1 1 $x $y ota_tail vbn VSS VSS]
set x [small nmos xm19 2 1 1 $x $y vbp2 vbn VSS VSS]
set x [small nmos xm23 2 2 1 $x $y ota2_mirror ota2_mirror VSS VSS]
set x [small nmos xm24 2 2 1 $x $y co ota2_mirror VSS VSS]
set row1_end $x

# ROW 2: PMOS, the level amplifier's pair in a well of its own
set y 25.0
set x 93
set x [small pmos xm12 4 0.13 1 $x $y rtop ci VDD VDD]
set x [expr {$x + 0.2}]
set x [expr {$x + 4.0}]
set x [small pmos xm8 8 1 2 $x $y ota_mirror ota_mirror VDD VDD]
set x [expr {$x + 0.2}]
set x [small pmos xm9 8 1 2 $x $y to ota_mirror VDD VDD]
set x [expr {$x + 0.2}]
set x [small pmos xm18 8 1 2 $x $y vbp2 vbp2 VDD VDD]
set x [expr {$x + 0.2}]
set x [small pmos xm20 4 1 1 $x $y ota2_tail vbp2 VDD VDD]
set x [expr {$x + 0.2}]
set x [expr {$x + 1.5}]
set x [small pmos xm21 8 2 2 $x $y ota2_mirror rx ota2_tail ota2_tail]
set x [expr {$x + 0.2}]
set x [small pmos xm22 8 2 2 $x $y co vk ota2_tail ota2_tail]
set x [expr {$x + 0.2}]
set row2_end $x

# ROW 3: follower, its load and the two resistor strings
set y 41.0
set x 90
set x [small nmos xm16 8 1 1 $x $y VDD ti tg VSS]
set x [chain xr8_ 1.0 15.0 1 $x $y tg VSS {}]
set x [chain xrr 2.0 6.0 4 [expr {$x + 0.8}] $y VDD replica {}]
set x [chain xrk 1.0 12.2 11 [expr {$x + 0.8}] $y VDD VSS {6 vk}]
set row3_end $x

# CAPACITORS
# C1 and C4 (ti) over the small-signal rows, C3 (ci) over the common load; every bottom plate
# is VSS and they are joined on Metal5, which also shields the rows below
lassign [cap xc1 28.3 96 0.0 0] c1x c1y
lassign [cap xc4 28.3 96 29.9 0] c4x c4y
rect metal5 97 29.3 124.5 30.1
rect metal6 [expr {$c1x - 2.0}] [expr {$c1y + 12.15}] [expr {$c1x + 2.0}] [expr {$c4y - 12.15}]
cap_top $c4x $c4y 28.3 $c4x [expr {$c4y + 17.15}]
set ti_y [expr {$c4y + 17.15}]
place cap_cmim xc3 33.6 56.3 w 20.0 l 10.0
place cap_cmim xc5 54.9 56.3 w 20.0 l 10.0
rect metal5 53.0 56.3 56.5 67.5
rect metal6 40.0 59.5 70.0 62.5
rect metal6 70.0 59.5 [expr {88.6 + 1.0}] 62.5
rect metal5 [expr {88.6 - 0.8}] [expr {61.0 - 0.8}] [expr {88.6 + 0.8}] [expr {61.0 + 0.8}]
rect via5 [expr {88.6 - 0.5}] [expr {61.0 - 0.5}] [expr {88.6 + 0.5}] [expr {61.0 + 0.5}]
rect via4 [expr {88.6 - 0.5}] [expr {61.0 - 0.5}] [expr {88.6 + 0.5}] [expr {61.0 + 0.5}]
rect metal4 [expr {88.6 - 0.6}] [expr {61.0 - 0.6}] [expr {88.6 + 0.6}] [expr {61.0 + 0.6}]
rect metal5 12.5 65.0 124.5 67.0
rect metal5 98 58.5 100 67.0

# CORE EXITS INTO THE COLUMN
# replica drains come in on Metal4 lanes under the core; tg, lop, lon, ci and VDD drop or rise
# to their straps on Metal4 at the column's west edge
foreach {name xr} {xm5 85.2 xm13 84.6 xm15 84} {
    set ly $replica_lane($name)
    rect metal4 [expr {$replica_x($name) - 0.25}] $ly [expr {$xr + 0.1}] [expr {$ly + 0.4}]
}
riser replica_tail 85.2 0.7
riser level_tail 84.6 1.6
riser rx 84 2.5
riser tg 86.5 $tg_y
riser lon 87.4 [expr {$lon_y - 0.16}]
riser lop 88 [expr {$lop_y + 0.16}]
riser VDD 88.6 34.0
riser VDD 88.6 45.0
rect metal4 88.5 33.8 88.7 45.2
riser replica 98 37.0
riser ci 89.2 61.0
rect metal3 86 [expr {$tg_y - 0.25}] 86.8 [expr {$tg_y + 0.25}]
rect metal3 87 [expr {$lon_y - 0.45}] 87.7 [expr {$lon_y + 0.12}]
rect metal3 87 [expr {$lop_y - 0.12}] 88.3 [expr {$lop_y + 0.45}]
foreach {x y} [list 86.5 $tg_y 87.4 [expr {$lon_y - 0.16}] 88 [expr {$lop_y + 0.16}]] {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}

foreach r $risers {puts "PRE $r"}
# STRAPS
# channel 1 between rows 1 and 2, channel 2 between rows 2 and 3, channel 3 above row 3
set row1 {3.0 10.0}
set row2 {25.0 35.0}
set row3 {40.0 55.0}
strap VSS 3.35 86 137 $row1
strap co 10.0 128.6 135.2
strap lon 10.9 87.3 99
strap lop 11.8 87.9 96
strap ota2_mirror 12.7 121.5 129.0
strap level_tail 13.6 83.9 100.5
strap ota_tail 14.5 108.9 117.0
strap replica 15.4 90.1 106.6
strap replica_tail 16.3 83.9 94.5
strap rtop 17.2 93.1 102
strap rx 18.1 83.9 122.2
strap VDD 19.9 88.5 119.7 {3.0 35.0}
strap ota_mirror 20.8 99.5 107.2
strap to 21.7 105.6 112.1
strap vbn 19.0 115.3 120.2
strap vref_lo 22.6 110.9 111.5
strap vbp2 23.5 110.0 120.9
strap ci 35.2 87.7 92.9
strap tg 36.1 86.4 97.6
strap replica 37.0 97.9 110 {37.0 48.0}
strap VSS 38.8 92.5 135.7 $row3
strap vk 39.7 124.0 129.6
strap ota2_tail 37.9 116 136.1
strap VDD 55.2 87 114.2 $row3
strap ti 61.8 89.5 [expr {$c4x + 0.2}]
rect via3 [expr {111 - 0.1}] 38.6 [expr {111 + 0.1}] 39.0
rect metal4 110.7 38.5 111.3 39.1
rect via4 110.8 38.6 111.2 39.0
rect via3 [expr {$c4x - 0.1}] [expr {$ti_y - 0.2}] [expr {$c4x + 0.1}] [expr {$ti_y + 0.2}]

# every terminal must meet a strap
set unserved 0
foreach r $risers {
    if {[lsearch -exact $served $r] < 0} {puts "UNSERVED $r"; set unserved 1}
}
if {$unserved} {error "terminals without a strap"}

# no two risers of different nets may meet
foreach a $segments {
    foreach b $segments {
        lassign $a na xa ya1 ya2
        lassign $b nb xb yb1 yb2
        if {$na == $nb || abs($xa - $xb) >= 0.41} continue
        if {$ya2 + 0.21 > $yb1 && $yb2 + 0.21 > $ya1} {error "risers of $na and $nb meet at x $xa"}
    }
}

foreach r $risers {puts "RISER $r"}

# PORTS
label_net VDD metal3 87 55.0 87.5 55.4 1
label_net VSS metal3 86 3.15 86.5 3.55 1
label_net lop metal3 87 [expr {$lop_y}] 87.4 [expr {$lop_y + 0.3}] 1
label_net lon metal3 87 [expr {$lon_y - 0.3}] 87.4 [expr {$lon_y}] 1
label_net vbn metal3 115.3 18.8 115.7 19.2 1
label_net vref_lo metal3 111.0 22.4 111.5 22.8 1
label_net to metal3 105.6 21.5 106 21.9 1
label_net co metal3 134.7 9.8 135.2 10.2 1
label_net ci metal3 87.7 35.0 88.1 35.4 1
label_net ti metal3 89.5 61.6 89.9 62.0 1

# NET LABELS
foreach {net x y} [list lotop 50.0 [expr {$lotop_y1 + 1.5}] tail 30.0 [expr {$tail_y1 + 2.5}] tg 87 36.1 \
        replica 91 15.4 replica_tail 91 16.3 level_tail 91 13.6 rtop 96 17.2 rx 91 18.1 \
        ota_mirror 101 20.8 ota_tail 111 14.5 vbp2 111 23.5 ota2_tail 121 37.9 ota2_mirror 123 12.7 vk 127 39.7] {
    label_net $net metal3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
}
puts "GEO tg_y $tg_y lop_y $lop_y lon_y $lon_y ci_y $ygb vdd $vdd_y1 $vdd_y2 vss_top $vss_top lanes [array get replica_lane] xm11 [left xm11] [right xm11] [top xm11] c2 $c2x $c2y lotop $lotop_y1 $lotop_y2 shield $shield_y1 busn $busn_y2 pcy $pcy ytc $ytc tailR [right xdtr] pair [left xdpl] [right xdpr]"
select top cell
save lobmix_lobuf
gds write lobmix_lobuf.gds
quit -noprompt
