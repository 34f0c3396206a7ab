drc off
snap internal

# start from an empty cell: a saved one from an earlier run would be loaded and added to
foreach stale [glob -nocomplain *.mag] {file delete $stale}
load lobmix_lobuf
set gap 2.5
set x 0
set ybase 0
set risers {}
set top 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

# via stack from a resistor end (the generator's Metal2) to a Metal4 riser
proc stack2 {net x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    riser $net $x $y
}

proc place {cell name args} {
    global x ybase
    box ${x}um ${ybase}um ${x}um ${ybase}um
    magic::gencell sg13g2::$cell $name {*}$args
    select top cell
    edit
    select cell $name
    set b [box values]
    select clear
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}] [lindex $b 2] [lindex $b 3]]
}

# MOS with source, drain and gate vias; terminals: drain, gate, source, bulk
proc mos {kind name w l nf netd netg nets netb {strap 0}} {
    global x gap top
    set c [place sg13_lv_$kind $name w $w l $l nf $nf guard 1 viasrc 80 viadrn 80 viagate 100 conn_gates 1]
    lassign $c cx cy right upper
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xlast [expr {$x0 + $nf * $pitch}]

    # strapped: drains joined on Metal3 above the centre, sources below, one riser each at
    # opposite ends, so that drain and source risers do not run side by side
    if {$strap} {
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$x0 + $i * $pitch}]
            set dy [expr {$i % 2 ? -1 : 1}]
            rect via2 [expr {$xs - 0.1}] [expr {$cy + ($dy > 0 ? 0.12 : -0.52)}] [expr {$xs + 0.1}] [expr {$cy + ($dy > 0 ? 0.52 : -0.12)}]
        }
        rect metal3 [expr {$x0 - 0.1}] [expr {$cy + 0.12}] [expr {$xlast + 0.1}] [expr {$cy + 0.52}]
        rect metal3 [expr {$x0 + $pitch - 0.1}] [expr {$cy - 0.52}] [expr {$xlast - $pitch + 0.1}] [expr {$cy - 0.12}]
        rect via3 [expr {$x0 - 0.1}] [expr {$cy + 0.12}] [expr {$x0 + 0.1}] [expr {$cy + 0.52}]
        riser $netd $x0 [expr {$cy + 0.32}]
        set xs [expr {$xlast - $pitch}]
        rect via3 [expr {$xs - 0.1}] [expr {$cy - 0.52}] [expr {$xs + 0.1}] [expr {$cy - 0.12}]
        riser $nets $xs [expr {$cy - 0.32}]
    }
    for {set i 0} {$i <= $nf && !$strap} {incr i} {
        set xs [expr {$x0 + $i * $pitch}]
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
    set gy [expr {$cy + $w / 2.0 + 0.22}]
    set xg [expr {$x0 - 0.82}]
    set xv [expr {$nf == 1 ? $cx - 0.2 : $x0}]
    rect metal2 $xv [expr {$gy - 0.1}] [expr {$xv + 0.4}] [expr {$gy + 0.3}]
    set gyb [expr {$cy - $w / 2.0 - 0.22}]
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

    set x [expr {$xlast + 0.59 + $gap + 1.2}]
    if {$upper > $top} {set top $upper}
}

# rppd unit; returns centre and end heights
proc unit {name w l} {
    global top
    set c [place rppd $name w $w l $l bar 0 guard 0]
    lassign $c cx cy right upper
    if {$upper > $top} {set top $upper}
    return [list $cx [expr {$cy + $l / 2.0 + 0.24}] [expr {$cy - $l / 2.0 - 0.24}]]
}

# series string, joined alternately at the bottom and top ends; taps {index net} name a joint
proc chain {prefix w l count first last taps} {
    global x gap
    set ends {}
    for {set i 0} {$i < $count} {incr i} {
        lappend ends [unit ${prefix}$i $w $l]
        set x [expr {$x + $w + 1.2}]
    }
    set half [expr {$w / 2.0 - 0.02}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $ends $i] xa ta ba
        lassign [lindex $ends [expr {$i + 1}]] xb tb bb
        set y [expr {$i % 2 ? $ta : $ba}]
        rect metal1 [expr {$xa - $half}] [expr {$y - 0.145}] [expr {$xb + $half}] [expr {$y + 0.145}]
        foreach {index net} $taps {
            if {$index == $i} {stack2 $net $xa $y}
        }
    }
    lassign [lindex $ends 0] xa ta ba
    stack2 $first [expr {$xa + $w / 4.0}] $ta
    lassign [lindex $ends end] xa ta ba
    set y [expr {$count % 2 ? $ba : $ta}]
    stack2 $last [expr {$xa - $w / 4.0}] $y
    set x [expr {$x + $gap}]
}

proc cap {name w netp netm} {
    global x top gap
    set c [place cap_cmim $name w $w l $w]
    lassign $c cx cy right upper
    set edge [expr {$w / 2.0}]

    # bottom plate (Metal5) down to Metal4 in its margin
    set xb [expr {$cx + $edge + 0.3}]
    set yb [expr {$cy + $edge - 1.0}]
    rect via4 [expr {$xb - 0.1}] [expr {$yb - 0.2}] [expr {$xb + 0.1}] [expr {$yb + 0.2}]
    rect metal4 [expr {$xb - 0.1}] [expr {$yb - 0.2}] [expr {$xb + 0.1}] [expr {$yb + 0.2}]
    riser $netm $xb $yb

    # top plate (TopMetal1) out above the cap, down to Metal4
    set xt [expr {$cx - $edge / 2.0}]
    set yt [expr {$cy + $edge + 3.0}]
    rect metal6 [expr {$xt - 1.0}] [expr {$cy + $edge - 2.0}] [expr {$xt + 1.0}] [expr {$yt + 1.0}]
    rect metal5 [expr {$xt - 0.8}] [expr {$yt - 0.8}] [expr {$xt + 0.8}] [expr {$yt + 0.8}]
    rect via5 [expr {$xt - 0.5}] [expr {$yt - 0.5}] [expr {$xt + 0.5}] [expr {$yt + 0.5}]
    rect via4 [expr {$xt - 0.1}] [expr {$yt - 0.2}] [expr {$xt + 0.1}] [expr {$yt + 0.2}]
    rect metal4 [expr {$xt - 0.1}] [expr {$yt - 0.2}] [expr {$xt + 0.1}] [expr {$yt + 0.2}]
    riser $netp $xt $yt
    if {$yt + 1.0 > $top} {set top [expr {$yt + 1.0}]}
    set x [expr {$right + $gap + 1.0}]
}

# COMMON LOAD, TAIL AND REPLICAS
mos pmos xm11 4 0.13 40 lotop ci VDD VDD
mos pmos xm12 4 0.13 1 rtop ci VDD VDD
cap xc2 20.0 lotop VSS
mos nmos xm3 20 0.4 40 tail tg VSS VSS
mos nmos xm5 20 0.4 1 replica_tail tg VSS VSS
mos nmos xm13 20 0.4 1 level_tail tg VSS VSS
mos nmos xm15 20 0.4 1 rx tg VSS VSS
mos nmos xm4 0.8 0.13 1 replica lop replica_tail VSS
mos nmos xm25 0.8 0.13 1 replica lon replica_tail VSS
mos nmos xm26 0.8 0.13 1 rtop lop level_tail VSS
mos nmos xm27 0.8 0.13 1 rtop lon level_tail VSS
chain xrr 2.0 6.0 4 VDD replica {}

# SWING OPAMP AND FOLLOWER
mos nmos xm6 1 2 1 ota_mirror replica ota_tail VSS
mos nmos xm7 1 2 1 to vref_lo ota_tail VSS
mos pmos xm8 8 1 2 ota_mirror ota_mirror VDD VDD
mos pmos xm9 8 1 2 to ota_mirror VDD VDD
mos nmos xm10 2 1 1 ota_tail vbn VSS VSS
cap xc1 28.3 ti VSS
cap xc4 28.3 ti VSS
mos nmos xm16 8 1 3 VDD ti tg VSS
chain xr8 1.0 7.5 1 tg VSS {}

# HIGH-LEVEL LOOP
mos nmos xm14 4 0.13 3 VDD rtop rx VSS
mos pmos xm18 8 1 2 vbp2 vbp2 VDD VDD
mos nmos xm19 2 1 1 vbp2 vbn VSS VSS
mos pmos xm20 4 1 1 ota2_tail vbp2 VDD VDD
mos pmos xm21 8 2 2 ota2_mirror rx ota2_tail ota2_tail
mos pmos xm22 8 2 2 co vk ota2_tail ota2_tail
mos nmos xm23 2 2 1 ota2_mirror ota2_mirror VSS VSS
mos nmos xm24 2 2 1 co ota2_mirror VSS VSS
chain xrk 1.0 12.2 11 VDD VSS {6 vk}
cap xc3 20.0 ci VSS

# CHANNEL
# The tracks run above the first row. The pair and R_LO sit above the tracks and to the right
# of that row, so that the switch-gate nets reach their tracks in a few microns and no riser
# from above meets one from below.
set order {vk ota2_mirror ota2_tail vbp2 rx rtop level_tail ota_tail ota_mirror replica_tail replica ci co ti to vref_lo vbn tg VDD VSS tail lotop lon lop logn logp}
set y0 [expr {$top + 3.0}]
set ytrack {}
set y $y0
foreach net $order {
    dict set ytrack $net $y
    # wider spacing where the switch-gate nets run
    set y [expr {$y + ([lsearch -exact {tail lotop lon lop logn logp} $net] >= 0 ? 2.0 : 1.0)}]
}
set ybase [expr {$y + 2.0}]

# LO PAIR
# M1 (a) and M2 (b) as four four-finger units each, abba abba, with a dummy at each end
mos nmos xdl 2 0.13 2 VSS VSS VSS VSS
foreach unit {a b b a a b b a} index {0 1 2 3 4 5 6 7} {
    if {$unit == "a"} {
        mos nmos xm1_$index 2 0.13 4 logn lop tail VSS 1
    } else {
        mos nmos xm2_$index 2 0.13 4 logp lon tail VSS 1
    }
}
mos nmos xdr 2 0.13 2 VSS VSS VSS VSS

# R_LO
# ten units a side interleaved, a dummy at each end; tops joined on Metal1
set half 0.98
set units {}
foreach side {d p n p n p n p n p n p n p n p n p n p n d} index [lsearch -all [lrepeat 22 x] x] {
    set ends [unit xr_$index 2.0 6.0]
    lappend units [concat $side $ends]
    set x [expr {$x + 3.2}]
}
set first [lindex $units 1 1]
set last [lindex $units 20 1]
set ytop [lindex $units 1 2]
rect metal1 [expr {$first - $half}] [expr {$ytop - 0.145}] [expr {$last + $half}] [expr {$ytop + 0.145}]
foreach entry $units {
    lassign $entry side cx yt yb
    if {$side == "d"} {
        stack2 VSS [expr {$cx + 0.5}] $yt
        stack2 VSS [expr {$cx - 0.5}] $yb
        continue
    }
    stack2 [expr {$side == "p" ? "logp" : "logn"}] [expr {$cx - 0.5}] $yb
    stack2 lotop [expr {$cx + 0.5}] $yt
}
set x [expr {$x + $gap}]

# TRACKS
# one Metal3 track a net in the channel; each riser ends on its own net's track
set nets {}
foreach r $risers {
    set net [lindex $r 0]
    if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
}
set ports {VDD VSS lop lon vbn vref_lo to ti co ci logp logn}
foreach net $nets {
    if {[lsearch -exact $order $net] < 0} {error "no track for $net"}
}
foreach net $order {
    set yt [dict get $ytrack $net]
    set xs {}
    foreach r $risers {
        lassign $r rn rx ry
        if {$rn != $net} continue
        lappend xs $rx
        rect metal4 [expr {$rx - 0.1}] [expr {min($ry, $yt) - 0.2}] [expr {$rx + 0.1}] [expr {max($ry, $yt) + 0.2}]
        rect via3 [expr {$rx - 0.1}] [expr {$yt - 0.2}] [expr {$rx + 0.1}] [expr {$yt + 0.2}]
    }
    if {$xs == {}} {error "net $net has no riser"}
    set xmin [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set xmax [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect metal3 $xmin [expr {$yt - 0.25}] $xmax [expr {$yt + 0.25}]
    if {[lsearch -exact $ports $net] >= 0} {
        box ${xmin}um [expr {$yt - 0.25}]um [expr {$xmin + 0.5}]um [expr {$yt + 0.25}]um
        label $net FreeSans 0.2 0 0 0 c metal3
        port make
        puts "PORT $net $xmin $yt"
    } else {
        box ${xmin}um [expr {$yt - 0.25}]um [expr {$xmin + 0.5}]um [expr {$yt + 0.25}]um
        label $net FreeSans 0.2 0 0 0 c metal3
    }
}

select top cell
save lobmix_lobuf
gds write lobmix_lobuf.gds
quit -noprompt
