# Melora mixer core layout

# Run as: magic -dnull -noconsole -rcfile <kit magicrc> layout/mixer_core.tcl <out folder>
set out [lindex $argv end]
drc off
snap internal
load mixer_core -silent
box 0 0 0 0

# rectangles and vias in microns
proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}
proc via {layer x y {size 0.26}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# strap positions, mirrored about x = 0
# Each differential net has one strap on its own side; single nets have one on each side.
# The LO lines rise at the centre instead, where they cross OUTP and OUTN alike.
set strap_pitch 2.0
set strap_width 1.0
set inner 90.0
set left_order  {SRC DP BBP OUTP VFG VBP VG PRE VSS VDD}
set right_order {SRC DN BBN OUTN VFG VBP VG PRE VSS VDD}
array set straps {GP -1.0 GN 1.0}
foreach side {-1 1} order [list $left_order $right_order] {
    set index 0
    foreach net $order {
        lappend straps($net) [expr {$side * ($inner + $index * $strap_pitch)}]
        incr index
    }
}
set outer [expr {$inner + [llength $left_order] * $strap_pitch}]

# lanes: a Metal3 run from the row to each strap of its net, with a via3 at each strap
set lanes {}
proc lane {net y x0 x1 {height 0.5}} {
    global straps lanes
    set xs [concat $x0 $x1 $straps($net)]
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    rect metal3 [expr {$lo - 0.5}] [expr {$y - $height / 2}] [expr {$hi + 0.5}] [expr {$y + $height / 2}]
    foreach x $straps($net) { via via3 $x $y }
}

# device with its centre at (x, y)
proc place {name type x y w l nf gate} {
    box 0 0 0 0
    if {$gate eq "top"} { set topc 1; set botc 0 } else { set topc 0; set botc 1 }
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc $topc botc $botc \
        viasrc 80 viadrn 80 viagate 100 doports 1 full_metal 1 conn_gates 1
    select cell $name
    lassign [box values] x0 y0 x1 y1
    if {$type eq "sg13_lv_pmos" && $gate eq "top"} {
        set below [expr {$w / 2.0 + 0.405}]
    } else {
        set below [expr {$w / 2.0 + 0.275}]
    }
    move to [format %.3fum [expr {$x - ($x1 - $x0) / 2.0}]] [format %.3fum [expr {$y - $below}]]
    select clear
}

# strips of a device: drains at even positions, sources at odd
proc strips {x l nf kind} {
    set pitch [expr {$l + 0.38}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {($kind eq "drain") == ($k % 2 == 0)} {
            lappend list [expr {$x + ($k - $nf / 2.0) * $pitch}]
        }
    }
    return $list
}

# via2 from each strip of one kind to a lane at y
proc drop {x l nf kind y} {
    foreach sx [strips $x $l $nf $kind] { via via2 $sx $y 0.2 }
}

# via2 from the gate bar to the gate lane
proc gate {x w l nf y side} {
    set pitch [expr {$l + 0.38}]
    set bar [expr {$y + $side * ($w / 2.0 + 0.125)}]
    for {set k 0} {$k < $nf} {incr k 2} {
        via via2 [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}] $bar 0.2
    }
    return $bar
}

# dummy: gate, drain and source tied to a tap strip below
proc dummy {name type x y w l tap tapnet} {
    place $name $type $x $y $w $l 2 top
    set pitch [expr {$l + 0.38}]
    set half [expr {$pitch + 0.15}]
    rect metal2 [expr {$x - $half}] [expr {$tap - 0.2}] [expr {$x + $half}] [expr {$y + $w / 2.0 + 0.225}]
    via via1 $x $tap
}

# substrate or well tap strip, tied to the supply straps at both ends
proc tapstrip {type y x0 x1 net} {
    global straps
    rect $type $x0 [expr {$y - 0.18}] $x1 [expr {$y + 0.18}]
    set lo [expr {[tcl::mathfunc::min {*}$straps($net)] - 0.6}]
    set hi [expr {[tcl::mathfunc::max {*}$straps($net)] + 0.6}]
    rect metal1 $lo [expr {$y - 0.3}] $hi [expr {$y + 0.3}]
    foreach x $straps($net) {
        rect metal2 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
        rect metal3 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
        via via1 $x $y
        via via2 $x $y
        via via3 $x $y
    }
}

# row of devices from a pattern, centred on x = 0
# Each entry of nets gives drain, source and gate nets and the gate side of one device kind.
proc row {prefix type y w l nf gap pattern netlist lanes dummytype tapnet} {
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.3}]
    set count [llength $pattern]
    set span [expr {$count * $width + ($count - 1) * $gap}]
    set x [expr {-$span / 2.0 + $width / 2.0}]
    set tap [expr {$y - $w / 2.0 - 1.3}]
    set index 0
    foreach kind $pattern {
        lassign [dict get $netlist $kind] drain source gatenet side
        place ${prefix}_$index $type $x $y $w $l $nf $side
        drop $x $l $nf drain [dict get $lanes $drain]
        drop $x $l $nf source [dict get $lanes $source]
        gate $x $w $l $nf $y [expr {$side eq "top" ? 1 : -1}]
        set x [expr {$x + $width + $gap}]
        incr index
    }

    # dummies at both ends
    set dummy_width [expr {2 * $pitch + 0.3}]
    set xd [expr {$span / 2.0 + $gap + $dummy_width / 2.0}]
    dummy ${prefix}_dl $type -$xd $y $w $l $tap $tapnet
    dummy ${prefix}_dr $type $xd $y $w $l $tap $tapnet
    return [list [expr {$xd + $dummy_width / 2.0}] $tap]
}

# input pair M1/M2, four rows in common centroid
set pair [dict create A {DP SRC BBP top} B {DN SRC BBN bottom}]
set rows_pair {{0 {A B B A A B B A}} {9 {B A A B B A A B}} {18 {B A A B B A A B}} {27 {A B B A A B B A}}}
set index 0
foreach entry $rows_pair {
    lassign $entry y pattern
    set lanes_here [dict create DP [expr {$y + 1.2}] SRC $y DN [expr {$y - 1.2}]]
    lassign [row pair$index sg13_lv_nmos $y 5 0.5 20 0.6 $pattern $pair $lanes_here sg13_lv_nmos VSS] edge tap
    tapstrip psc $tap [expr {-$edge - 0.5}] [expr {$edge + 0.5}] VSS
    lane DP [expr {$y + 1.2}] -$edge $edge 0.6
    lane SRC $y -$edge $edge 0.6
    lane DN [expr {$y - 1.2}] -$edge $edge 0.6
    lane BBP [expr {$y + 2.625}] -$edge $edge 0.3
    lane BBN [expr {$y - 2.625}] -$edge $edge 0.3
    incr index
}

# shared footer, between the pair and the bleeders
set y 37
set footer [dict create F {SRC VSS VFG top}]
lassign [row footer sg13_lv_nmos $y 5 0.13 12 0.6 {F F F F F F F F F F} $footer \
    [dict create SRC [expr {$y + 0.8}] VSS [expr {$y - 0.8}]] sg13_lv_nmos VSS] edge tap
tapstrip psc $tap [expr {-$edge - 0.5}] [expr {$edge + 0.5}] VSS
lane SRC [expr {$y + 0.8}] -$edge $edge 0.8
lane VSS [expr {$y - 0.8}] -$edge $edge 0.8
lane VFG [expr {$y + 2.625}] -$edge $edge 0.3

# bleeders M3/M4, two rows in common centroid, in one n-well
set bleed [dict create C {DP VDD VBP top} D {DN VDD VBP top}]
set rows_bleed {{47 {C D D C C D D C}} {56 {D C C D D C C D}}}
set index 0
foreach entry $rows_bleed {
    lassign $entry y pattern
    set lanes_here [dict create DP [expr {$y + 1.2}] VDD $y DN [expr {$y - 1.2}]]
    lassign [row bleed$index sg13_lv_pmos $y 5 0.5 6 0.6 $pattern $bleed $lanes_here sg13_lv_pmos VDD] edge tap
    set bleed_edge $edge
    tapstrip nsc $tap [expr {-$edge - 0.5}] [expr {$edge + 0.5}] VDD
    lane DP [expr {$y + 1.2}] -$edge $edge 0.6
    lane VDD $y -$edge $edge 0.6
    lane DN [expr {$y - 1.2}] -$edge $edge 0.6
    lane VBP [expr {$y + 2.625}] -$edge $edge 0.3
    incr index
}
rect nwell [expr {-$bleed_edge - 1.5}] 42.2 [expr {$bleed_edge + 1.5}] 59.6

# switch quad, two rows
# The second row swaps the output and source lanes, so that each LO line runs beside OUTP
# in one row and beside OUTN in the other.
set quad [dict create 5 {OUTP DP GP top} 6 {OUTN DP GN bottom} 7 {OUTP DN GN bottom} 8 {OUTN DN GP top}]
set rows_quad {
    {68 {5 6 7 8 8 7 6 5 5 6 7 8 8 7 6 5} {OUTP 2.0 OUTN 0.7 DP -0.7 DN -2.0}}
    {77 {8 7 6 5 5 6 7 8 8 7 6 5 5 6 7 8} {OUTN 2.0 OUTP 0.7 DN -0.7 DP -2.0}}
}
set index 0
foreach entry $rows_quad {
    lassign $entry y pattern offsets
    set lanes_here [dict create]
    dict for {net offset} $offsets { dict set lanes_here $net [expr {$y + $offset}] }
    lassign [row quad$index sg13_lv_nmos $y 6 0.5 2 0.6 $pattern $quad $lanes_here sg13_lv_nmos VSS] edge tap
    tapstrip psc $tap [expr {-$edge - 0.5}] [expr {$edge + 0.5}] VSS
    dict for {net ylane} $lanes_here { lane $net $ylane -$edge $edge 0.5 }
    lane GP [expr {$y + 3.125}] -$edge $edge 0.3
    lane GN [expr {$y - 3.125}] -$edge $edge 0.3
    incr index
}

# resistor with its centre at (x, y); returns the heights of its two pads
proc resistor {name type x y w l} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l m 1 nx 1 bar 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [format %.3fum [expr {$x - ($x1 - $x0) / 2.0}]] [format %.3fum [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
    set pad [expr {$l / 2.0 + 0.24}]
    return [list [expr {$y + $pad}] [expr {$y - $pad}] [expr {$y - $l / 2.0 - 1.17}]]
}

# Metal2 stub from a pad to a lane, with a via2 on the lane
proc stub {x from to} {
    rect metal2 [expr {$x - 0.15}] [tcl::mathfunc::min $from $to] [expr {$x + 0.15}] [tcl::mathfunc::max $from $to]
    via via2 $x $to 0.3
}

# feedback resistors and keepers, two series segments each in common centroid, and the
# keeper bypass switches at the ends
set y 92
set top_lanes [dict create DP 96.0 DN 96.7 BBP 97.4 BBN 98.1 VG 98.8]
set mid_lanes [dict create RF1 88.0 RF2 87.3 RK1 86.6 RK2 85.9]
set mid_tap 84.8
# name type width length top-net resistor
set segments {
    RK1A rhigh 1 4.4 VG RK1
    RF1A rppd 4 1.4 DP RF1
    RF2A rppd 4 1.4 DN RF2
    RK2A rhigh 1 4.4 VG RK2
    RK2B rhigh 1 4.4 BBN RK2
    RF2B rppd 4 1.4 BBN RF2
    RF1B rppd 4 1.4 BBP RF1
    RK1B rhigh 1 4.4 BBP RK1
}
set total 0.0
foreach {name type w l net res} $segments { set total [expr {$total + $w + 1.48 + 1.0}] }
set x [expr {-$total / 2.0}]
set mids [dict create]
foreach {name type w l net res} $segments {
    set width [expr {$w + 1.48}]
    set xc [expr {$x + $width / 2.0}]
    lassign [resistor $name $type $xc $y $w $l] top bottom ring
    stub $xc $top [dict get $top_lanes $net]
    stub $xc $bottom [dict get $mid_lanes $res]
    dict lappend mids $res $xc
    rect metal1 [expr {$xc - $width / 2.0 + 0.1}] $mid_tap [expr {$xc - $width / 2.0 + 0.26}] [expr {$ring + 0.26}]
    set x [expr {$x + $width + 1.0}]
}
set res_edge [expr {$total / 2.0}]
foreach res {RF1 RF2 RK1 RK2} {
    lassign [dict get $mids $res] a b
    rect metal3 [expr {$a - 0.3}] [expr {[dict get $mid_lanes $res] - 0.2}] [expr {$b + 0.3}] [expr {[dict get $mid_lanes $res] + 0.2}]
}

# keeper bypass switches
set byp [dict create L {BBP VG PRE top} R {BBN VG PRE top}]
set xb [expr {$res_edge + 4.0}]
place byp_l sg13_lv_nmos -$xb $y 5 0.13 8 top
place byp_r sg13_lv_nmos $xb $y 5 0.13 8 top
drop -$xb 0.13 8 drain [expr {$y + 1.0}]
drop $xb 0.13 8 drain [expr {$y + 1.0}]
drop -$xb 0.13 8 source [expr {$y - 1.0}]
drop $xb 0.13 8 source [expr {$y - 1.0}]
gate -$xb 5 0.13 8 $y 1
gate $xb 5 0.13 8 $y 1
set byp_edge [expr {$xb + 2.5}]
lane BBP [expr {$y + 1.0}] -$byp_edge [expr {2.5 - $xb}] 0.5
lane BBN [expr {$y + 1.0}] [expr {$xb - 2.5}] $byp_edge 0.5
lane VG [expr {$y - 1.0}] -$byp_edge $byp_edge 0.5
lane PRE [expr {$y + 2.625}] -$byp_edge $byp_edge 0.3
tapstrip psc $mid_tap [expr {-$byp_edge - 0.5}] [expr {$byp_edge + 0.5}] VSS
dict for {net ylane} $top_lanes {
    lane $net $ylane -$res_edge $res_edge 0.4
}

# straps and port labels
set top 100.0
foreach net [array names straps] {
    set bottom [expr {$net in {GP GN} ? 63.0 : -5.0}]
    foreach x $straps($net) {
        rect metal4 [expr {$x - $strap_width / 2.0}] $bottom [expr {$x + $strap_width / 2.0}] $top
    }
    set x [lindex $straps($net) 0]
    box [format %.3fum [expr {$x - 0.5}]] [format %.3fum [expr {$top - 1.0}]] [format %.3fum [expr {$x + 0.5}]] [format %.3fum $top]
    label $net c metal4
}

# ports in the schematic's order
set order 1
foreach net {VDD VSS BBP BBN OUTP OUTN GP GN VBP VG VFG PRE DP DN} {
    findlabel $net
    port make $order
    incr order
}

# write the views
select top cell
cd $out
save mixer_core
gds write mixer_core
quit -noprompt
