# Start from an empty cell, never from a copy left by an earlier build.
file delete msb_array.mag
drc off
snap internal
load msb_array

# PITCHES AND ROWS (um)
set pitch 1.4                     ;# strip pitch
set cellwidth [expr {10 * $pitch}] ;# ten strip columns a cell
set edge [expr {2 * $pitch}]      ;# two dummy columns each side
set width [expr {2 * $edge + 15 * $cellwidth}]

set ytap1 0.8                     ;# substrate tap, bottom
set yhalfp 2.0
set yhalfn 2.9
set ytrim 4.2                     ;# trim switch diffusion, 1 um tall
set ytrimsw 5.9                   ;# trim sw bar
set yband2 6.6                    ;# first leg track under MMN
set ydum 10.8                     ;# dum landing under MMN
set ymmn 11.8
set ysw 18.1                      ;# main sw bar
set ymmp 18.65
set ytap2 25.35
set yband1 26.6
set yfield 29.6
set fingerw 5.75

# strip lengths drawn, as the schematic gives them
set mainlength 32.53
set longlength 501.6
set shortlength 250.3
set head 2.16
proc span {length} {expr {2 * $::head + $length - 0.16}}
set ytop [expr {$yfield + 2 * [span $shortlength] + 1.0}]
set ytrack [expr {$ytop + 0.6}]
set yvref [expr {$ytrack + 3.4}]
set height [expr {$yvref + 3.3}]

# Thermometer cell k sits at position order(k). The order keeps the running
# sum of linear and quadratic position offsets small along the code.
set order {11 3 4 14 6 1 8 12 7 0 9 5 13 2 10}

# PAINTING
# Coordinates are um; the internal grid is 5 nm.
proc rect {layer x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v * 200)}}]
    paint $layer
}

proc vline {layer x y0 y1 {w 0.2}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y0, $y1)}] [expr {$x + $w / 2}] [expr {max($y0, $y1)}]
}

proc hline {layer y x0 x1 {w 0.4}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $w / 2}] [expr {max($x0, $x1)}] [expr {$y + $w / 2}]
}

# One via centred at (x, y) with pads on both metals.
array set cut {via1 {metal1 metal2 0.26 0.32 0.32} via2 {metal2 metal3 0.28 0.38 0.38}
    via3 {metal3 metal4 0.32 0.4 0.34}}
proc via {type x y} {
    lassign $::cut($type) lower upper size padlow padhigh
    foreach {layer half} [list $lower [expr {$padlow / 2}] $upper [expr {$padhigh / 2}] $type [expr {$size / 2}]] {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Pins are painted here and labelled at the end, in the schematic's port order.
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    set ::pins($name) [list $layer $x0 $y0 $x1 $y1]
}

# RESISTOR STRIPS
# A strip is xpc heads of 2.16 um around a 0.35 um body; Magic extracts
# l as the body plus 0.16 um. Every strip drawn is logged for the centroids.
set strips {}
proc strip {cell name x y0 length} {
    set body [expr {$y0 + $::head}]
    set top [expr {$body + $length - 0.16}]
    rect xpc [expr {$x - 0.175}] $y0 [expr {$x + 0.175}] $body
    rect xhrpoly [expr {$x - 0.175}] $body [expr {$x + 0.175}] $top
    rect xpc [expr {$x - 0.175}] $top [expr {$x + 0.175}] [expr {$top + $::head}]
    foreach {inner outer} [list $body $y0 $top [expr {$top + $::head}]] {
        set sign [expr {$outer < $inner ? -1 : 1}]
        rect viali [expr {$x - 0.095}] [expr {$inner + $sign * 0.085}] [expr {$x + 0.095}] [expr {$outer - $sign * 0.09}]
        rect metal1 [expr {$x - 0.16}] [expr {$inner + $sign * 0.025}] [expr {$x + 0.16}] [expr {$outer - $sign * 0.03}]
    }
    lappend ::strips [list $cell $name $x [expr {($y0 + $top + $::head) / 2}] $length]
    return [list [expr {$y0 + $::head / 2}] [expr {$top + $::head / 2}]]
}

# NFET ROWS
# Fingers are vertical, regions 0.33 um wide between 0.15 um gates, and the
# gates join in a poly bar along one side, contacted over its length.
proc fingers {x y w nf barside} {
    set length [expr {$nf * 0.48 + 0.33}]
    rect ndiff $x $y [expr {$x + $length}] [expr {$y + $w}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + 0.33 + $k * 0.48}]
        if {$barside eq "top"} {
            rect poly $gx [expr {$y - 0.13}] [expr {$gx + 0.15}] [expr {$y + $w + 0.55}]
        } else {
            rect poly $gx [expr {$y - 0.55}] [expr {$gx + 0.15}] [expr {$y + $w + 0.13}]
        }
    }
    set barx0 [expr {$x + 0.33}]
    set barx1 [expr {$x + $length - 0.33}]
    set bary [expr {$barside eq "top" ? $y + $w + 0.2 : $y - 0.55}]
    rect poly $barx0 $bary $barx1 [expr {$bary + 0.35}]
    rect locali $barx0 [expr {$bary + 0.09}] $barx1 [expr {$bary + 0.26}]
    rect pc [expr {$barx0 + 0.08}] [expr {$bary + 0.09}] [expr {$barx1 - 0.08}] [expr {$bary + 0.26}]
    rect viali [expr {$barx0 + 0.08}] [expr {$bary + 0.09}] [expr {$barx1 - 0.08}] [expr {$bary + 0.26}]
    set regions {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + 0.165 + $i * 0.48}]
        rect locali [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$y + $w + 0.02}]
        rect ndc [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $w - 0.06}]
        rect viali [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $w - 0.06}]
        lappend regions $cx
    }
    return [list $regions [expr {$bary + 0.175}] $barx0]
}

# Main switch: drains even, stacked up to the bus on metal4; sources odd,
# run on metal1 to the sw bar. Returns the gate bar's centre line.
proc mainswitch {x y side} {
    lassign [fingers $x $y $::fingerw 16 $side] regions ybar barx0
    set x1 [expr {$x + 16 * 0.48 + 0.33}]
    set ytop [expr {$y + $::fingerw}]
    foreach cx $regions i [lsearch -all $regions *] {
        if {$i % 2 == 0} {
            rect metal1 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] $ytop
            rect via1 [expr {$cx - 0.13}] [expr {$y + 0.03}] [expr {$cx + 0.13}] [expr {$ytop - 0.03}]
        } elseif {$side eq "top"} {
            rect metal1 [expr {$cx - 0.115}] [expr {$::ysw - 0.25}] [expr {$cx + 0.115}] $ytop
        } else {
            rect metal1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] [expr {$::ysw + 0.25}]
        }
    }
    foreach layer {metal2 metal3} {rect $layer $x $y $x1 $ytop}
    rect via2 [expr {$x + 0.05}] [expr {$y + 0.05}] [expr {$x1 - 0.05}] [expr {$ytop - 0.05}]
    rect via3 [expr {$x + 0.05}] [expr {$y + 0.05}] [expr {$x1 - 0.05}] [expr {$ytop - 0.05}]
    rect metal1 [expr {$barx0 + 0.02}] [expr {$ybar - 0.115}] [expr {$x1 - 0.35}] [expr {$ybar + 0.115}]
    return $ybar
}

# Trim pair: sw | gate p | leg | gate n | dum, with the gate pads below.
proc trimpair {x} {
    set y $::ytrim
    rect ndiff $x $y [expr {$x + 1.25}] [expr {$y + 1.0}]
    foreach gx [list [expr {$x + 0.31}] [expr {$x + 0.79}]] {
        set cx [expr {$gx + 0.075}]
        rect poly $gx [expr {$y - 0.4}] [expr {$gx + 0.15}] [expr {$y + 1.13}]
        rect poly [expr {$cx - 0.135}] [expr {$y - 0.6}] [expr {$cx + 0.135}] [expr {$y - 0.2}]
        rect locali [expr {$cx - 0.085}] [expr {$y - 0.575}] [expr {$cx + 0.085}] [expr {$y - 0.225}]
        rect pc [expr {$cx - 0.085}] [expr {$y - 0.485}] [expr {$cx + 0.085}] [expr {$y - 0.315}]
        rect viali [expr {$cx - 0.085}] [expr {$y - 0.485}] [expr {$cx + 0.085}] [expr {$y - 0.315}]
        via via1 $cx [expr {$y - 0.4}]
    }
    foreach cx [list [expr {$x + 0.17}] [expr {$x + 0.625}] [expr {$x + 1.08}]] {
        rect locali [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$y + 1.02}]
        rect ndc [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + 0.94}]
        rect viali [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + 0.94}]
    }
    rect metal1 [expr {$x + 0.055}] $y [expr {$x + 0.285}] [expr {$::ytrimsw + 0.2}]
    set leg [expr {$x + 0.625}]
    rect metal1 [expr {$leg - 0.13}] $y [expr {$leg + 0.13}] [expr {$y + 1.0}]
    rect via1 [expr {$leg - 0.13}] [expr {$y + 0.03}] [expr {$leg + 0.13}] [expr {$y + 0.97}]
    rect metal2 [expr {$leg - 0.13}] $y [expr {$leg + 0.13}] [expr {$y + 1.0}]
    set dum [expr {$x + 1.08}]
    rect metal1 [expr {$dum - 0.13}] $y [expr {$dum + 0.13}] [expr {$y + 1.0}]
    rect via1 [expr {$dum - 0.13}] [expr {$y + 0.03}] [expr {$dum + 0.13}] [expr {$y + 0.97}]
    rect metal2 [expr {$dum - 0.14}] $y [expr {$dum + 0.14}] [expr {$y + 1.0}]
    rect via2 [expr {$dum - 0.14}] [expr {$y + 0.05}] [expr {$dum + 0.14}] [expr {$y + 0.95}]
    rect metal3 [expr {$dum - 0.165}] $y [expr {$dum + 0.165}] [expr {$y + 1.0}]
    rect via3 [expr {$dum - 0.16}] [expr {$y + 0.03}] [expr {$dum + 0.16}] [expr {$y + 0.97}]
    return [list [expr {$x + 0.385}] $leg [expr {$x + 0.865}]]
}

# MSB CELL
# Columns: RL4, A (RS3 under RS2), B (RS4 under RS5), RL3, RL2, C (RM under
# RS6), RL1, RL0, RLH, RLT. Long strips carry their ladder node at the top
# and their leg at the bottom.
proc msbcell {k x0} {
    set p $::pitch
    for {set i 0} {$i < 10} {incr i} {set col($i) [expr {$x0 + 0.7 + $i * $p}]}
    for {set i 0} {$i < 9} {incr i} {set gap($i) [expr {$x0 + ($i + 1) * $p}]}
    set ybottom $::yfield
    set upper [expr {$ybottom + [span $::shortlength] + 1.0}]

    # strips
    foreach {i name} {0 RL4 3 RL3 4 RL2 6 RL1 7 RL0 8 RLH 9 RLT} {
        lassign [strip $k $name $col($i) $ybottom $::longlength] bottom($name) top($name)
    }
    lassign [strip $k RS3 $col(1) $ybottom $::shortlength] bottom(RS3) top(RS3)
    lassign [strip $k RS2 $col(1) $upper $::shortlength] bottom(RS2) top(RS2)
    lassign [strip $k RS4 $col(2) $ybottom $::shortlength] bottom(RS4) top(RS4)
    lassign [strip $k RS5 $col(2) $upper $::shortlength] bottom(RS5) top(RS5)
    lassign [strip $k RM $col(5) $ybottom $::mainlength] bottom(RM) top(RM)
    lassign [strip $k RS6 $col(5) $upper $::shortlength] bottom(RS6) top(RS6)

    # ladder joints in the field
    set ymid [expr {$upper - 0.5}]
    foreach {i g} {1 0 2 2} {
        rect metal1 [expr {$col($i) - 0.16}] [expr {$ymid - 2.0}] [expr {$col($i) + 0.16}] [expr {$ymid + 2.0}]
        hline metal1 $ymid $col($i) $gap($g) 0.32
        via via1 $gap($g) $ymid
    }
    hline metal1 $bottom(RS3) $col(1) $col(2) 0.32
    via via1 $gap(1) $bottom(RS3)
    hline metal1 $bottom(RS6) $col(5) $gap(5) 0.32
    via via1 $gap(5) $bottom(RS6)
    hline metal1 $top(RM) $col(5) $gap(4) 0.32
    via via1 $gap(4) $top(RM)

    # straps and top tracks: node2 node3 node4 node5 node6
    set track(node2) $::ytrack
    set track(node3) [expr {$::ytrack + 0.7}]
    set track(node4) [expr {$::ytrack + 1.4}]
    set track(node5) [expr {$::ytrack + 2.1}]
    set track(node6) [expr {$::ytrack + 2.8}]
    set track(vref) [expr {$::yvref + 0.5}]
    set taps [list node2 $gap(0) $ymid node3 $gap(1) $bottom(RS3) node4 $gap(2) $ymid \
        node6 $gap(5) $bottom(RS6) vref $gap(4) $top(RM) \
        vref $col(0) $top(RL4) vref $col(1) $top(RS2) node5 $col(2) $top(RS5) \
        node2 $col(3) $top(RL3) node3 $col(4) $top(RL2) node5 $col(5) $top(RS6) \
        node4 $col(6) $top(RL1) node5 $col(7) $top(RL0) node6 $col(8) $top(RLH) node6 $col(9) $top(RLT)]
    foreach {net x y} $taps {
        if {$y > $::ytop - 10} {via via1 $x $y}
        vline metal2 $x $y $track($net) 0.3
        via via2 $x $track($net)
        lappend reach($net) $x
    }
    foreach net {node2 node3 node4 node5 node6} {
        hline metal3 $track($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
    }

    # main pair: MMP over the sw bar, MMN under it
    set xdev [expr {$x0 + 0.5}]
    set ::switchx($k) $xdev
    set slot(mn) [expr {$x0 + 9.55}]
    set slot(mp) [expr {$x0 + 10.05}]
    set slot(leg4) [expr {$x0 + 10.95}]
    set slot(leg3) [expr {$x0 + 11.45}]
    set slot(leg2) [expr {$x0 + 12.35}]
    set slot(sw) [expr {$x0 + 12.85}]
    set slot(leg1) $col(6)
    set slot(leg0) $col(7)
    set slot(legh) $col(8)
    set slot(dum) $col(9)
    set ybar [mainswitch $xdev $::ymmp top]
    hline metal1 $ybar [expr {$xdev + 7.5}] $slot(mp) 0.23
    via via1 $slot(mp) $ybar
    vline metal2 $slot(mp) $ybar 0
    set ybar [mainswitch $xdev $::ymmn bottom]
    hline metal1 $ybar [expr {$xdev + 7.5}] $slot(mn) 0.23
    via via1 $slot(mn) $ybar
    vline metal2 $slot(mn) $ybar 0
    hline metal1 $::ysw $xdev [expr {$slot(sw) + 0.16}] 0.5
    via via1 $slot(sw) $::ysw

    # legs, sw and dum down from the field
    set jogs {leg4 0 leg3 3 leg2 4 sw 5}
    set y $::yband1
    foreach {net i} $jogs {
        set from $bottom([dict get {leg4 RL4 leg3 RL3 leg2 RL2 sw RM} $net])
        via via1 $col($i) $from
        vline metal2 $col($i) $from $y 0.3
        via via2 $col($i) $y
        hline metal3 $y $col($i) $slot($net)
        via via2 $slot($net) $y
        set y [expr {$y + 0.7}]
    }
    foreach {net name} {leg1 RL1 leg0 RL0 legh RLH dum RLT} {
        via via1 $slot($net) $bottom($name)
    }
    foreach {net name} {leg1 RL1 leg0 RL0 legh RLH} {set start($net) $bottom($name)}
    foreach {net j} {leg4 0 leg3 1 leg2 2} {set start($net) [expr {$::yband1 + $j * 0.7}]}
    foreach net {leg4 leg3 leg2 leg1 leg0 legh} i {0 1 2 3 4 5} {
        set to [expr {$::yband2 + $i * 0.7}]
        vline metal2 $slot($net) $start($net) $to
        via via2 $slot($net) $to
        lassign [trimpair [expr {$x0 + 0.2 + $i * 1.55}]] gatep leg gaten
        vline metal2 $leg $::ytrim $to 0.26
        via via2 $leg $to
        hline metal3 $to $leg $slot($net)
        lappend gates $gatep $gaten
    }
    vline metal2 $slot(sw) [expr {$::yband1 + 2.1}] $::ytrimsw
    via via1 $slot(sw) $::ytrimsw
    hline metal1 $::ytrimsw [expr {$x0 + 0.2}] [expr {$slot(sw) + 0.16}] 0.4
    vline metal2 $slot(dum) $bottom(RLT) $::ydum
    via via2 $slot(dum) $::ydum
    via via3 $slot(dum) $::ydum
    rect metal3 [expr {$slot(dum) - 0.25}] [expr {$::ydum - 0.25}] [expr {$slot(dum) + 0.25}] [expr {$::ydum + 0.25}]

    # gate lines to the bottom edge, the half step onto its buses
    set names {}
    foreach b {4 3 2 1 0} {
        lappend names "trimp\[[expr {5 * $k + $b}]\]" "trimn\[[expr {5 * $k + $b}]\]"
    }
    foreach x [lrange $gates 0 9] name $names {
        vline metal2 $x [expr {$::ytrim - 0.4}] 0
        pin $name metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
    }
    lassign [lrange $gates 10 11] hp hn
    vline metal2 $hp [expr {$::ytrim - 0.4}] $::yhalfp
    via via2 $hp $::yhalfp
    vline metal2 $hn [expr {$::ytrim - 0.4}] $::yhalfn
    via via2 $hn $::yhalfn
    pin "msbp\[$k\]" metal2 [expr {$slot(mp) - 0.1}] 0 [expr {$slot(mp) + 0.1}] 0.4
    pin "msbn\[$k\]" metal2 [expr {$slot(mn) - 0.1}] 0 [expr {$slot(mn) + 0.1}] 0.4
}

# ARRAY
for {set k 0} {$k < 15} {incr k} {
    msbcell $k [expr {$edge + [lindex $order $k] * $cellwidth}]
}

# EDGE DUMMIES
# A long strip beside the outer cells and a main-leg strip outside it, all
# tied to vss through a metal1 spine in the gap between them.
foreach {side outer inner spine} [list left 0.7 2.1 1.4 right [expr {$width - 0.7}] [expr {$width - 2.1}] [expr {$width - 1.4}]] {
    set ends [concat [strip dummy RD $outer $yfield $mainlength] [strip dummy RD $inner $yfield $longlength]]
    vline metal1 $spine [expr {$ytap1 + 0.1}] [lindex $ends end] 0.3
    foreach y [lrange $ends 0 1] {hline metal1 $y $spine $outer 0.32}
    foreach y [lrange $ends 2 3] {hline metal1 $y $spine $inner 0.32}
}

# SUBSTRATE TAPS
foreach y [list $ytap1 $ytap2] {
    rect psd 0.3 $y [expr {$width - 0.3}] [expr {$y + 0.5}]
    rect locali 0.3 [expr {$y + 0.165}] [expr {$width - 0.3}] [expr {$y + 0.335}]
    rect psc 0.38 [expr {$y + 0.165}] [expr {$width - 0.38}] [expr {$y + 0.335}]
    rect viali 0.38 [expr {$y + 0.165}] [expr {$width - 0.38}] [expr {$y + 0.335}]
    rect metal1 0.32 [expr {$y + 0.135}] [expr {$width - 0.32}] [expr {$y + 0.365}]
}

# BUSES
set xmid [expr {$width / 2}]
set sumbus [list 2.8 $ymmp [expr {$width - 2.8}] [expr {$yfield - 0.2}]]
set dumbus [list 2.8 [expr {$ytrim - 0.6}] [expr {$width - 2.8}] [expr {$ymmn + $fingerw}]]
rect metal4 {*}$sumbus
rect metal4 {*}$dumbus
rect metal3 0.3 $yvref [expr {$width - 0.3}] [expr {$yvref + 3.0}]
hline metal3 $yhalfp 0.3 [expr {$width - 0.3}]
hline metal3 $yhalfn 0.3 [expr {$width - 0.3}]

# PORTS
pin vref metal3 [expr {$xmid - 1}] $yvref [expr {$xmid + 1}] [expr {$yvref + 3.0}]
pin sum metal4 [expr {$xmid - 1}] [lindex $sumbus 1] [expr {$xmid + 1}] [lindex $sumbus 3]
pin dum metal4 [expr {$xmid - 1}] [lindex $dumbus 1] [expr {$xmid + 1}] [lindex $dumbus 3]
pin halfp metal3 0.3 [expr {$yhalfp - 0.2}] 1.0 [expr {$yhalfp + 0.2}]
pin halfn metal3 0.3 [expr {$yhalfn - 0.2}] 1.0 [expr {$yhalfn + 0.2}]
pin vss metal1 0.32 [expr {$ytap1 + 0.135}] 1.0 [expr {$ytap1 + 0.365}]

# FLOORPLAN
puts [format "array: %.1f x %.1f um, cell pitch %.1f um, strip pitch %.1f um" $width $height $cellwidth $pitch]
foreach {block y0 y1} [list "gate line ends, taps, half-step buses" 0 [expr {$ytrim - 0.6}] \
        "trim switches and leg jogs" [expr {$ytrim - 0.6}] [expr {$ymmn - 0.6}] \
        "main switches MMN, sw bar, MMP" [expr {$ymmn - 0.6}] [expr {$ymmp + $fingerw + 0.6}] \
        "tap and leg jogs" [expr {$ymmp + $fingerw + 0.6}] $yfield \
        "strip field" $yfield $ytop "ladder tracks and vref bus" $ytop $height] {
    puts [format "block: %-38s y %6.2f to %6.2f um (%.2f um)" $block $y0 $y1 [expr {$y1 - $y0}]]
}

# GRADIENTS
# A linear gradient g scales each strip by 1 + g x. At trim 10000 a cell
# sends 60 LSB through RM and 4 LSB through its ladder, so it moves by
# g (60 x_RM + 4 x_ladder), the ladder taken at the centroid of its strip
# currents. Shifts are against the mean of the 15 cells.
set current {RM 60 RL4 4 RS2 4 RL3 2 RS3 2 RL2 1 RS4 1 RL1 0.5 RS5 0.5 RL0 0.25 RS6 0.25 RLH 0.125 RLT 0.125}
foreach entry $strips {
    lassign $entry cell name x y
    if {$cell eq "dummy"} continue
    set weight [dict get $current $name]
    if {$name eq "RM"} {
        set main($cell) [list $x $y]
    } else {
        lassign [expr {[info exists ladder($cell)] ? $ladder($cell) : {0 0 0}}] sumx sumy total
        set ladder($cell) [list [expr {$sumx + $weight * $x}] [expr {$sumy + $weight * $y}] [expr {$total + $weight}]]
    }
}
set trimrange 3.75
foreach axis {x y} index {0 1} {
    set shifts {}
    for {set k 0} {$k < 15} {incr k} {
        lassign $ladder($k) sumx sumy total
        set centroid [expr {[lindex [list $sumx $sumy] $index] / $total}]
        lappend shifts [expr {1e-5 * (60 * [lindex $main($k) $index] + 4 * $centroid)}] ;# 1 %/mm is 1e-5 /um
    }
    set mean [expr {[tcl::mathop::+ {*}$shifts] / 15.0}]
    set worst 0.0
    set walk 0.0
    set sum 0.0
    foreach shift $shifts k [lsearch -all $shifts *] {
        set offset [expr {$shift - $mean}]
        set sum [expr {$sum + $offset}]
        if {abs($offset) > $worst} {set worst [expr {abs($offset)}]; set worstcell $k}
        set walk [expr {max($walk, abs($sum))}]
    }
    if {$worst < 1e-9} {
        puts [format "gradient %s: 1 %%/mm moves every cell alike (worst shift %.4f LSB)" $axis $worst]
    } else {
        puts [format "gradient %s: 1 %%/mm moves cell %d by %.4f LSB, %.4f LSB summed along the code; %.0f %%/mm would use the %.2f LSB trim" \
            $axis $worstcell $worst $walk [expr {$trimrange / $worst}] $trimrange]
    }
}

# BUS RESISTANCE
# Values of the high-resistance corner, extract style ngspice(hrhc), in the
# kit's Magic technology file (SkyWater SKY130: Open Source rules and DRC):
# metal4 56 mOhm/sq, a via3 or via2 cut 8 Ohm, a via1 cut 15 Ohm. Cut sizes,
# spacings and borders are that file's GDS output rules.
set sheet 0.056
proc cuts {length border size space} {
    expr {max(0, int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-6)))}
}
set plate [expr {16 * 0.48 + 0.33 - 0.1}]
set drainh [expr {$fingerw - 0.1}]
set stack [expr {8.0 / ([cuts $plate 0.06 0.2 0.2] * [cuts $drainh 0.06 0.2 0.2]) \
    + 8.0 / ([cuts $plate 0.04 0.2 0.2] * [cuts $drainh 0.04 0.2 0.2]) \
    + 15.0 / (9 * [cuts 0.26 0.055 0.15 0.17] * [cuts [expr {$fingerw - 0.06}] 0.055 0.15 0.17])}]
set far -1
for {set k 0} {$k < 15} {incr k} {
    set reach [expr {max(abs($switchx($k) - $xmid), abs($switchx($k) + $plate + 0.1 - $xmid))}]
    if {$reach > $far} {set far $reach; set farcell $k}
}
set failed 0
foreach {bus box} [list sum $sumbus dum $dumbus] {
    lassign $box x0 y0 x1 y1
    set ohm [expr {$sheet * $far / ($y1 - $y0) + $stack}]
    puts [format "bus %s: %.2f Ohm from the tap to cell %d (%.1f um of %.2f um metal4, %.2f Ohm of vias)" \
        $bus $ohm $farcell $far [expr {$y1 - $y0}] $stack]
    if {$ohm > 1.0} {
        puts "bus $bus: above 1 Ohm"
        set failed 1
    }
}

# PORTS IN SCHEMATIC ORDER
set portorder {vref sum dum}
foreach bus {msbp msbn} {
    for {set k 14} {$k >= 0} {incr k -1} {lappend portorder "$bus\[$k\]"}
}
foreach bus {trimp trimn} {
    for {set k 74} {$k >= 0} {incr k -1} {lappend portorder "$bus\[$k\]"}
}
lappend portorder halfp halfn vss
foreach name $portorder {
    lassign $pins($name) layer x0 y0 x1 y1
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

select top cell
save msb_array
gds write msb_array

# EXTRACTION FOR SIMULATION
# Magic finds each main switch as 16 fingers; merged (M=16) they keep the
# schematic's device count. Couplings under 0.5 fF are left out: they hold 5%
# of the wiring capacitance, at most 1 fF of any net above 5 fF, and with all
# of them a transient through the array ran 1.7 times as long. The cell is
# read back first, because extracted as painted the strips came out as no
# device.
flush msb_array
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0.5
ext2spice merge conservative
ext2spice -o msb_array.spice
if {$failed} {exit 1}
quit -noprompt
