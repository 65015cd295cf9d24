# Mixer core layout

drc off
locking disable

# read the kit's fixed HBT cell
gds readonly true
gds read npn13G2.gds
cellname rename (UNNAMED) mixer
load mixer

# Devices sit in two rows around one routing channel. Every terminal drops a straight
# stub into the channel, Metal2 from the row above and Metal4 from the row below, and
# each net runs along a Metal3 track there.

# paint a box given by any two corners
proc rect {layer x1 y1 x2 y2} {
    set left [format %.3f [expr {min($x1, $x2)}]]
    set right [format %.3f [expr {max($x1, $x2)}]]
    set bottom [format %.3f [expr {min($y1, $y2)}]]
    set top [format %.3f [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
    paint $layer
}

# paint a contact centred on a point
proc cut {layer x y {w 0.3} {h 0.3}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# widen a net's track to reach a stub
proc reach {net x} {
    global span landings
    lappend landings($net) $x
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# find a net's track at x
# The nets of a crossed pair change levels at the crossing, so each sees the other's
# surroundings on the far side of the quad's centre line.
proc track_y {net x} {
    global track crossing
    if {![info exists crossing($net)]} {return $track($net)}
    lassign $crossing($net) left right at
    return [expr {$x < $at ? $left : $right}]
}

# drop a Metal2 stub from the upper row to a track
proc stub_up_row {net x y layer} {
    global survey
    if {$survey} {
        reach $net $x
        return
    }
    set ty [track_y $net $x]
    if {$layer == 1} {cut via1 $x $y}
    rect metal2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via2 $x $ty
    reach $net $x
}

# raise a via stack and a Metal4 stub from the lower row to a track
# The middle metals get pads 0.5 um long along dir (1 up, -1 down) for their least area.
proc stub_low_row {net x y layer {dir 1}} {
    global survey
    if {$survey} {
        reach $net $x
        return
    }
    set ty [track_y $net $x]
    set far [expr {$y + $dir * 0.35}]
    if {$layer <= 1} {
        cut via1 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {min($y - 0.15, $far)}] [expr {$x + 0.15}] [expr {max($y + 0.15, $far)}]
    }
    if {$layer <= 2} {
        cut via2 $x $y
        rect metal3 [expr {$x - 0.15}] [expr {min($y - 0.15, $far)}] [expr {$x + 0.15}] [expr {max($y + 0.15, $far)}]
    }
    if {$layer <= 3} {cut via3 $x $y}
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    cut via3 $x $ty
    reach $net $x
}

# read a generated cell's rectangles from its .mag file, in um about its centre
proc mag_rects {def} {
    if {![file exists $def.mag]} {writeall force}
    set handle [open $def.mag]
    set scale 0.01
    set layer ""
    set rects {}
    set fixed {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer $x1 $y1 $x2 $y2]
        } elseif {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set fixed [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    set out {}
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        lappend out [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
    }
    return [list [lmap v $fixed {expr {$v * $scale}}] $out]
}

# place a generated device with its fixed box's lower-left corner at x y
proc place {kind name x y args} {
    global placed
    box values $x $y $x $y
    magic::gencell sg13g2::$kind $name {*}$args
    set placed($name) [list $kind $x $y]
}

# place one kit HBT cell with its origin at x y
proc hbt {name x y} {
    box values $x $y $x $y
    getcell npn13G2 child 0 0
    identify $name
}

# route an HBT next to the channel, stubs straight up over the cell
# A side of -1 mirrors the stubs about the cell's centre line. The collector and base stubs
# stand reach_c and reach_b out from the emitter's, on Metal1 run out from their bars.
proc hbt_near {x y collector base emitter {side 1} {reach_c 0.8} {reach_b 0.8}} {
    set c [expr {$x + $side * $reach_c}]
    set b [expr {$x - $side * $reach_b}]
    rect metal1 [expr {$x + $side * 0.8}] [expr {$y + 1.01}] [expr {$c + $side * 0.15}] [expr {$y + 1.25}]
    rect metal1 [expr {$x - $side * 0.8}] [expr {$y - 1.26}] [expr {$b - $side * 0.15}] [expr {$y - 1.02}]
    stub_low_row $collector $c [expr {$y + 1.16}] 1 1
    stub_low_row $emitter $x $y 2 1
    stub_low_row $base $b [expr {$y - 1.17}] 1 -1
}

# route an HBT of the second row, its stubs moved out past the first row's
proc hbt_far {x y collector base emitter {side 1}} {
    set c [expr {$x + $side * 0.6}]
    cut via1 $c [expr {$y + 1.13}] 0.3 0.24
    cut via2 $c [expr {$y + 1.13}] 0.3 0.24
    rect metal2 [expr {$c - 0.15}] [expr {$y + 1.01}] [expr {$c + 0.15}] [expr {$y + 1.51}]
    rect metal3 [expr {$c - $side * 0.15}] [expr {$y + 1.01}] [expr {$x + $side * 2.85}] [expr {$y + 1.25}]
    stub_low_row $collector [expr {$x + $side * 2.7}] [expr {$y + 1.13}] 3

    cut via2 $x $y
    rect metal3 [expr {$x - $side * 0.15}] [expr {$y - 0.15}] [expr {$x + $side * 1.85}] [expr {$y + 0.15}]
    stub_low_row $emitter [expr {$x + $side * 1.7}] $y 3

    set b [expr {$x - $side * 0.6}]
    cut via1 $b [expr {$y - 1.14}] 0.3 0.24
    cut via2 $b [expr {$y - 1.14}] 0.3 0.24
    rect metal2 [expr {$b - 0.15}] [expr {$y - 1.52}] [expr {$b + 0.15}] [expr {$y - 1.02}]
    rect metal3 [expr {$x - $side * 2.55}] [expr {$y - 1.26}] [expr {$b + $side * 0.15}] [expr {$y - 1.02}]
    stub_low_row $base [expr {$x - $side * 2.4}] [expr {$y - 1.14}] 3
}

# route a generated MOS of the upper row, every strip down, the gate over the top, the ring from the left
proc mos_route {name drain gate source body {drain_strap 0}} {
    global placed
    lassign $placed($name) kind x0 y0
    lassign [mag_rects [instance list celldef $name]] fixed rects
    lassign $fixed fx1 fy1 fx2 fy2
    set dx [expr {$x0 - $fx1}]
    set dy [expr {$y0 - $fy1}]
    set strips {}
    set covered {}
    set gate_top -1e9
    set ring_left 1e9
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer in {hvndiffc hvpdiffc}} {
            set sx [format %.3f [expr {($x1 + $x2) / 2 + $dx}]]
            set sy [expr {$y1 + $dy}]
            set st [expr {$y2 + $dy}]
            if {[dict exists $strips $sx]} {
                lassign [dict get $strips $sx] low high
                set sy [expr {min($sy, $low)}]
                set st [expr {max($st, $high)}]
            }
            dict set strips $sx [list $sy $st]
        } elseif {$layer eq "via1"} {
            lappend covered [list [expr {$x1 + $dx}] [expr {$x2 + $dx}]]
        } elseif {$layer eq "polycont" && $y1 > 0} {
            set gate_top [expr {max($gate_top, $y2 + $dy)}]
        } elseif {$layer in {hvpsubdiffcont hvnsubdiffcont} && ($x2 - $x1) < ($y2 - $y1)} {
            set ring_left [expr {min($ring_left, $x1 + $dx)}]
            set ring_bottom [expr {$y1 + $dy}]
        }
    }

    # drop every strip, drain first from the left
    # Sources on the body net join a Metal3 strap over the strips' top ends instead, so
    # no grounded stub runs beside each drain stub.
    set index 0
    set strapped {}
    set drains {}
    foreach sx [lsort -real [dict keys $strips]] {
        lassign [dict get $strips $sx] sy st
        set layer 1
        foreach span $covered {
            if {[lindex $span 0] <= $sx && $sx <= [lindex $span 1]} {set layer 2}
        }
        if {$index % 2 && $source eq $body} {
            lappend strapped [list $sx $layer]
            set strap_top $st
        } elseif {!($index % 2) && $drain_strap} {
            lappend drains $sx
            set drain_bottom $sy
        } else {
            stub_up_row [expr {$index % 2 ? $source : $drain}] $sx [expr {$sy + 0.15}] $layer
        }
        incr index
    }

    # join the drains on a Metal2 strap under the source strips' Metal2, then drop three stubs
    # One strap and three stubs carry less capacitance than a stub for every drain.
    if {[llength $drains]} {
        set strap_y [expr {$drain_bottom - 0.45}]
        foreach sx $drains {
            cut via1 $sx [expr {$drain_bottom + 0.15}]
            rect metal2 [expr {$sx - 0.15}] [expr {$strap_y - 0.15}] [expr {$sx + 0.15}] [expr {$drain_bottom + 0.3}]
        }
        rect metal2 [expr {[lindex $drains 0] - 0.15}] [expr {$strap_y - 0.15}] [expr {[lindex $drains end] + 0.15}] [expr {$strap_y + 0.15}]
        set middle [lindex $drains [expr {[llength $drains] / 2}]]
        foreach sx [list [lindex $drains 0] $middle [lindex $drains end]] {
            stub_up_row $drain $sx $strap_y 2
        }
    }

    # take the gate bar up, over the device and down its right side
    set xc [expr {$x0 + ($fx2 - $fx1) / 2}]
    set right [expr {$x0 + ($fx2 - $fx1) + 0.9}]
    set top [expr {$gate_top + 0.55}]
    rect metal1 [expr {$xc - 0.15}] [expr {$gate_top - 0.1}] [expr {$xc + 0.15}] [expr {$top + 0.15}]
    cut via1 $xc $top
    rect metal2 [expr {$xc - 0.15}] [expr {$top - 0.15}] [expr {$right + 0.15}] [expr {$top + 0.15}]
    stub_up_row $gate $right $top 2

    # tie the ring to the body net
    set bx [expr {$ring_left - 0.3}]
    set by [expr {$ring_bottom + 0.5}]
    rect metal1 [expr {$bx - 0.15}] [expr {$by - 0.2}] [expr {$ring_left + 0.16}] [expr {$by + 0.2}]
    stub_up_row $body $bx $by 1

    # strap the body-tied sources to the ring's stub
    if {[llength $strapped]} {
        set strap_y [expr {$strap_top - 0.15}]
        foreach strip $strapped {
            lassign $strip sx layer
            if {$layer == 1} {
                cut via1 $sx $strap_y
                rect metal2 [expr {$sx - 0.15}] [expr {$strap_y - 0.35}] [expr {$sx + 0.15}] [expr {$strap_y + 0.15}]
            }
            cut via2 $sx $strap_y
        }
        rect metal2 [expr {$bx - 0.15}] $by [expr {$bx + 0.15}] [expr {$strap_y + 0.15}]
        cut via2 $bx $strap_y
        rect metal3 [expr {$bx - 0.15}] [expr {$strap_y - 0.15}] [expr {[lindex $strapped end 0] + 0.15}] [expr {$strap_y + 0.15}]
    }
}

# draw straight rsil segments side by side, joined end to end in turn
# Returns the width used. Ends face the channel on the side given, and a negative pitch
# runs the chain leftwards from the segment at x.
proc rsil_chain {name nets x y w l count pitch side} {
    set top [expr {$y + $l + 0.7}]
    set ends {}
    for {set i 0} {$i < $count} {incr i} {
        set sx [expr {$x + $i * $pitch}]
        place rsil ${name}_[expr {$i + 1}] $sx $y w $w l $l bar 0 guard 0 vias 0
        set xc [expr {$sx + $w / 2}]
        set half [expr {max(0.25, $w / 2)}]

        # cover both end contacts, clear of the body
        rect metal1 [expr {$xc - $half}] [expr {$y - 0.15}] [expr {$xc + $half}] [expr {$y + 0.35}]
        rect metal1 [expr {$xc - $half}] [expr {$top - 0.35}] [expr {$xc + $half}] [expr {$top + 0.15}]
        lappend ends [list $xc [expr {$y + 0.1}] [expr {$top - 0.1}]]
    }

    # join the segment ends, far and near in turn
    set near [expr {$side eq "up" ? 1 : 2}]
    set far [expr {3 - $near}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set edge [expr {$i % 2 ? $near : $far}]
        set a [lindex $ends $i]
        set b [lindex $ends [expr {$i + 1}]]
        set cy [lindex $a $edge]
        rect metal1 [lindex $a 0] [expr {$cy - 0.25}] [lindex $b 0] [expr {$cy + 0.25}]
    }

    # drop both chain ends to the channel
    set first [lindex $ends 0]
    set last [lindex $ends end]
    set last_edge [expr {$count % 2 ? $far : $near}]
    lassign $nets one two
    set apart [expr {$count == 1 ? $w / 2 - 0.25 : 0}]
    set first_x [expr {[lindex $first 0] - $apart}]
    set last_x [expr {[lindex $last 0] + $apart}]
    if {$side eq "up"} {
        stub_up_row $one $first_x [lindex $first $near] 1
        stub_up_row $two $last_x [lindex $last $last_edge] 1
    } else {
        stub_low_row $one $first_x [lindex $first $near] 1
        stub_low_row $two $last_x [lindex $last $last_edge] 1
    }
    return [expr {$count * abs($pitch)}]
}

# draw a MIM capacitor of the lower row with both plates taken up to the channel
# x y is the lower-left corner of its bottom plate. side -1 puts the bottom plate's tab on the right.
proc mim {name top bottom x y size {side 1}} {
    place cap_cmim $name $x $y w $size l $size
    set half [expr {$size / 2 + 0.6}]
    set xc [expr {$x + $half}]
    set yc [expr {$y + $half}]
    set pad [expr {$y + 2 * $half + 2.0}]

    # bring the top plate through TopMetal1 and TopVia1 to a pad beside the bottom plate
    rect metal6 [expr {$xc - 1.0}] [expr {$yc}] [expr {$xc + 1.0}] [expr {$pad + 1.0}]
    cut via5 $xc $pad 1.0 1.0
    rect metal5 [expr {$xc - 0.5}] [expr {$pad - 0.5}] [expr {$xc + 0.5}] [expr {$pad + 1.2}]
    cut via4 $xc [expr {$pad + 0.9}]
    stub_low_row $top $xc [expr {$pad + 0.9}] 4

    # bring the bottom plate out on a Metal5 tab
    set tx [expr {$side > 0 ? $x + 1.0 : $x + 2 * $half - 1.0}]
    rect metal5 [expr {$tx - 0.5}] [expr {$y + 2 * $half - 0.1}] [expr {$tx + 0.5}] [expr {$pad + 1.2}]
    cut via4 $tx [expr {$pad + 0.9}]
    stub_low_row $bottom $tx [expr {$pad + 0.9}] 4
    return [expr {2 * $half}]
}

set rows {
# draw the lower row, left to right
set x 0.0

# tie the substrate to gnd
rect psd [expr {$x - 0.2}] [expr {$lower_y - 4.2}] [expr {$x + 0.8}] [expr {$lower_y + 0.2}]
rect psc $x [expr {$lower_y - 4.0}] [expr {$x + 0.6}] $lower_y
stub_low_row gnd [expr {$x + 0.3}] [expr {$lower_y - 0.4}] 1
set x [expr {$x + 3.0}]

# add the gate filter and gm base bias capacitors
set x [expr {$x + [mim xcgate ib gnd $x [expr {$lower_y - 26.0}] 20] + 4.0}]
set x [expr {$x + [mim xcvb vb_gm gnd $x [expr {$lower_y - 36.0}] 30] + 4.0}]

# interdigitate the gm pair ABBA, so both sides share one centroid
set cell_y [expr {$lower_y - 3.78}]
set x [expr {$x + 3.35}]
set pattern {a b b a a b b a a b b a a b b a a b b a}
set count(a) 0
set count(b) 0
foreach side $pattern {
    incr count($side)
    if {$side eq "a"} {
        hbt xq3_$count(a) $x $cell_y
        hbt_near $x $cell_y fold_p rf_p emit_p 1 1.4 1.4
    } else {
        hbt xq4_$count(b) $x $cell_y
        hbt_near $x $cell_y fold_n rf_n emit_n 1 1.4 1.4
    }
    set x [expr {$x + 6.3}]
}
set x [expr {$x + 1.0}]

# add the fold capacitors
set x [expr {$x + [mim xcfold_p fold_p quad_p $x [expr {$lower_y - 32.0}] 26] + 4.0}]
set x [expr {$x + [mim xcfold_n fold_n quad_n $x [expr {$lower_y - 32.0}] 26] + 4.0}]

# mirror the LO coupling capacitors about the quad
set x [expr {$x + [mim xclo_p lo_p base_p $x [expr {$lower_y - 19.0}] 13] + 4.0}]

# place the switching quad ABBA over BAAB with a dummy at each end of both rows
# A is Q5 and Q8 (base_p), B is Q6 and Q7 (base_n). Q5 and Q6 share one centroid, as do
# Q7 and Q8.
set quad {
    {xqd_1 xq5_1 xq7_1 xq6_1 xq8_1 xqd_2}
    {xqd_3 xq6_2 xq8_2 xq5_2 xq7_2 xqd_4}
}
set terminals {
    xq5 {if_p base_p quad_p} xq6 {if_n base_n quad_p}
    xq7 {if_p base_n quad_n} xq8 {if_n base_p quad_n} xqd {gnd gnd gnd}
}
set x [expr {$x + 3.35}]
set quad_x $x
set quad_centre [expr {$quad_x + 2.5 * 6.3}]
foreach row $quad style {near far} {
    set cx $quad_x
    foreach name $row {
        hbt $name $cx $cell_y
        set device [lindex [split $name _] 0]
        set side [expr {$cx < $quad_centre ? 1 : -1}]
        hbt_$style $cx $cell_y {*}[dict get $terminals $device] $side
        set cx [expr {$cx + 6.3}]
    }
    set cell_y [expr {$cell_y - 6.71}]
}
set cell_y [expr {$lower_y - 3.78}]
set x [expr {$quad_x + 5 * 6.3 + 3.35 + 4.0}]
set x [expr {$x + [mim xclo_n lo_n base_n $x [expr {$lower_y - 19.0}] 13 -1] + 4.0}]

# add the quad base bias capacitor
set x [expr {$x + [mim xcvquad vquad gnd $x [expr {$lower_y - 32.0}] 26] + 4.0}]

# add the gm base diode and the quad base reference
set x [expr {$x + 3.35}]
hbt xqvb $x $cell_y
hbt_near $x $cell_y vcc vcc vb_diode 1 1.4 1.4
set x [expr {$x + 6.3}]
hbt xqquad_ref $x $cell_y
hbt_near $x $cell_y vquad quad_mb quad_me 1 1.4 1.4
set x [expr {$x + 3.35 + 3.0}]

# draw the quad base reference divider
set low [expr {$lower_y - 45.6}]
set x [expr {$x + [rsil_chain xrquad_ref_top {vquad quad_mb} $x $low 0.5 44.385 6 2.0 down] + 1.5}]
set x [expr {$x + [rsil_chain xrquad_ref_bottom {quad_mb quad_me} $x $low 0.5 44.435 25 2.0 down] + 1.5}]
set x [expr {$x + [rsil_chain xrquad_ref_ptat {quad_me gnd} $x [expr {$lower_y - 33.8}] 0.5 32.58 2 2.0 down] + 1.5}]

# draw the gm base divider
set x [expr {$x + [rsil_chain xrvb_top {vcc vb_gm} $x [expr {$lower_y - 43.5}] 0.5 42.34 3 2.0 down] + 1.5}]
set x [expr {$x + [rsil_chain xrvb_mid {vb_gm vb_cas} $x [expr {$lower_y - 45.9}] 0.5 44.775 3 2.0 down] + 1.5}]
set x [expr {$x + [rsil_chain xrvb_bottom {vb_cas vb_diode} $x [expr {$lower_y - 46.1}] 0.5 45.0 7 2.0 down] + 1.5}]
set x [expr {$x + [rsil_chain xrvb_load {vb_diode gnd} $x [expr {$lower_y - 45.1}] 0.5 43.955 8 2.0 down] + 1.5}]
set lower_width $x

# draw the upper row, left to right
set x 2.0

# add the gm tail
place sg13_hv_nmos xmtail $x $upper_y w 20 l 1 nf 80 guard 1 conn_gates 1 viagate 0 viadrn 0 gtc 0 full_metal 0
mos_route xmtail tail ib gnd gnd
set x [expr {$x + [lindex [mag_rects [instance list celldef xmtail]] 0 2] * 2 + 4.0}]

# add the degeneration
set x [expr {$x + [rsil_chain xrdeg_p {emit_p tail} $x $upper_y 2.0 28.57 1 4.0 up] + 1.0}]
set x [expr {$x + [rsil_chain xrdeg_n {emit_n tail} $x $upper_y 2.0 28.57 1 4.0 up] + 3.0}]

proc upper_mos {name drain gate source body kind args} {
    global x upper_y
    set drain_strap [expr {[dict exists $args diffcov] && [dict get $args diffcov] < 100}]
    place $kind $name $x $upper_y {*}$args guard 1 conn_gates 1 viagate 0 viadrn 0 gtc 0 full_metal 0
    mos_route $name $drain $gate $source $body $drain_strap
    lassign [mag_rects [instance list celldef $name]] fixed
    set x [expr {$x + [lindex $fixed 2] - [lindex $fixed 0] + 4.0}]
}

# add the sink reference and its start-up hold
upper_mos xmsink_ref gate_sink gate_sink gnd gnd sg13_hv_nmos w 10 l 0.5 nf 2
upper_mos xmhold gate_sink hold gnd gnd sg13_hv_nmos w 10 l 0.5 nf 1
upper_mos xmhold_sense hold vquad gnd gnd sg13_hv_nmos w 4 l 1 nf 1

# add the reference and turnaround
upper_mos xmref replica ib gnd gnd sg13_hv_nmos w 10 l 1 nf 8
upper_mos xmref_cas ib vb_gm replica gnd sg13_hv_nmos w 10 l 1 nf 4
upper_mos xmturn turn ib gnd gnd sg13_hv_nmos w 10 l 1 nf 8
upper_mos xmturn_cas gate_p vb_cas turn gnd sg13_hv_nmos w 20 l 1 nf 20

# mirror the quad sinks, IF loads and quad base feeds about the quad's centre line
# A generated MOS is nf (l + 0.38) + 1.02 um wide between its fixed edges.
set sink_width [expr {44 * 0.88 + 1.02}]
set base_edge [expr {$quad_centre - 1.0}]
set load_edge [expr {$base_edge - 6.5 - 1.5}]
set sink_x [expr {$load_edge - 5.0 - 3.0 - $sink_width}]
if {$sink_x < $x} {
    error "the quad sinks start at $sink_x, left of the row's end at $x"
}
set x $sink_x
upper_mos xmsink_p quad_p gate_sink gnd gnd sg13_hv_nmos w 10 l 0.5 nf 44 diffcov 30 viasrc 0
rsil_chain xrl_p {vcc if_p} [expr {$load_edge - 1.5}] $upper_y 1.5 31.06 2 -3.5 up
rsil_chain xrbase_p {base_p vquad} [expr {$base_edge - 0.5}] $upper_y 0.5 35.095 4 -2.0 up
rsil_chain xrbase_n {base_n vquad} [expr {2 * $quad_centre - $base_edge}] $upper_y 0.5 35.095 4 2.0 up
rsil_chain xrl_n {vcc if_n} [expr {2 * $quad_centre - $load_edge}] $upper_y 1.5 31.06 2 3.5 up
set x [expr {2 * $quad_centre - $sink_x - $sink_width}]
upper_mos xmsink_n quad_n gate_sink gnd gnd sg13_hv_nmos w 10 l 0.5 nf 44 diffcov 30 viasrc 0

# add the PMOS mirror
upper_mos xmpref pref_drain gate_p vcc vcc sg13_hv_pmos w 20 l 4 nf 20
upper_mos xmpref_cas gate_p gnd pref_drain vcc sg13_hv_pmos w 20 l 1 nf 20
upper_mos xmpquad vquad gate_p vcc vcc sg13_hv_pmos w 20 l 4 nf 20
upper_mos xmpsink gate_sink gate_p vcc vcc sg13_hv_pmos w 20 l 4 nf 10
upper_mos xmhold_load hold gnd vcc vcc sg13_hv_pmos w 1 l 4 nf 1

}

# Tracks are packed from the bottom, each net on the lowest level that is free over its
# length, in the order below. The IF, quad emitter and LO nets come first, since their
# capacitance costs the most gain, and each pair's p and n nets follow one another so they
# lie side by side. A survey pass over both rows finds every net's length first.
set order {
    if_p if_n quad_p quad_n base_p base_n fold_p fold_n rf_p rf_n emit_p emit_n lo_p lo_n
    tail ib vquad vb_gm gate_p gate_sink gnd vcc
    quad_mb quad_me vb_cas vb_diode turn replica pref_drain hold
}
set wide {gnd 3.0 vcc 3.0}
set lower_y -2.5

# survey both rows in a scratch cell
load survey
set survey 1
set upper_y 60.0
uplevel #0 $rows
foreach net $order {
    if {![info exists span($net)]} {error "net $net has no stub"}
}
if {[llength [array names span]] != [llength $order]} {
    error "nets [array names span] are not all listed in order"
}

# cross each differential pair at the quad's centre line
# The first net of a pair runs on the lower level left of the line and on the upper level
# right of it, the second the other way round, so each pair's routes mirror each other.
# The shift moves the crossing clear of the IF collector stubs beside the line.
set crossed {if_n if_p -0.1 quad_p quad_n 0.0 base_p base_n 0.0}
foreach {first second shift} $crossed {
    set partner($first) $second
    set partner($second) $first
    set crossing_x($first) [expr {$quad_centre + $shift}]
    set crossing_x($second) [expr {$quad_centre + $shift}]
    set lower($first) 1
}

# give each net the lowest level free over its span, then stack the levels
# A crossed pair takes two adjacent levels over the span of both nets.
proc level_free {levels level low high} {
    global span
    if {$level >= [llength $levels]} {return 1}
    foreach other [lindex $levels $level] {
        lassign $span($other) other_low other_high
        if {$low < $other_high + 1.5 && $other_low < $high + 1.5} {return 0}
    }
    return 1
}
set levels {}
foreach net $order {
    if {[info exists level_of($net)]} continue
    lassign $span($net) low high
    set height 1
    set nets [list $net]
    if {[info exists partner($net)]} {
        set other $partner($net)
        lassign $span($other) other_low other_high
        set low [expr {min($low, $other_low)}]
        set high [expr {max($high, $other_high)}]
        set height 2
        set nets [expr {[info exists lower($net)] ? [list $net $other] : [list $other $net]}]
    }
    set level 0
    while {![level_free $levels $level $low $high] || ($height == 2 && ![level_free $levels [expr {$level + 1}] $low $high])} {
        incr level
    }
    foreach member $nets {
        while {$level >= [llength $levels]} {lappend levels {}}
        lset levels $level [concat [lindex $levels $level] $member]
        set level_of($member) $level
        incr level
    }
    if {$height == 2} {
        foreach member $nets {set span($member) [list $low $high]}
    }
}
set y 0.0
foreach level $levels {
    set height 0.5
    foreach net $level {
        if {[dict exists $wide $net]} {set height [expr {max($height, [dict get $wide $net])}]}
    }
    foreach net $level {
        set track($net) [expr {$y + $height / 2}]
        set track_width($net) [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.5}]
    }
    set y [expr {$y + $height + 1.0}]
}
foreach {first second shift} $crossed {
    set crossing($first) [list $track($first) $track($second) $crossing_x($first)]
    set crossing($second) [list $track($second) $track($first) $crossing_x($first)]
}
set channel_top $y
set upper_y [expr {$channel_top + 2.5}]
puts "channel of [llength $levels] levels, [format %.2f $channel_top] um"

# draw both rows in the mixer cell
load mixer
cellname delete survey
set survey 0
array unset span
array unset landings
array unset placed
uplevel #0 $rows

# draw each track over its stubs
foreach net $order {
    if {[info exists crossing($net)]} continue
    lassign $span($net) low high
    set half [expr {$track_width($net) / 2}]
    rect metal3 [expr {$low - 0.15}] [expr {$track($net) - $half}] [expr {$high + 0.15}] [expr {$track($net) + $half}]
}

# draw each crossed pair
# The lower-left net turns up on a Metal3 bar at the crossing, and its partner passes
# under the bar on a Metal2 jumper between two vias 0.55 um either side.
foreach {first second shift} $crossed {
    lassign $crossing($first) bottom top at
    set low [expr {min([tcl::mathfunc::min {*}$landings($first)], [tcl::mathfunc::min {*}$landings($second)])}]
    set high [expr {max([tcl::mathfunc::max {*}$landings($first)], [tcl::mathfunc::max {*}$landings($second)])}]
    if {$low >= $at - 1.0 || $high <= $at + 1.0} {error "pair $first $second does not span its crossing"}

    rect metal3 [expr {[tcl::mathfunc::min {*}$landings($first)] - 0.15}] [expr {$bottom - 0.25}] [expr {$at + 0.15}] [expr {$bottom + 0.25}]
    rect metal3 [expr {$at - 0.15}] [expr {$bottom - 0.25}] [expr {$at + 0.15}] [expr {$top + 0.25}]
    rect metal3 [expr {$at - 0.15}] [expr {$top - 0.25}] [expr {[tcl::mathfunc::max {*}$landings($first)] + 0.15}] [expr {$top + 0.25}]

    # keep the partner's Metal3 0.21 um or more from the bar
    set left_end [expr {$at - 0.4}]
    set right_end [expr {$at + 0.4}]
    foreach x $landings($second) {
        if {$x < $at} {set left_end [expr {max($left_end, $x + 0.15)}]} else {set right_end [expr {min($right_end, $x - 0.15)}]}
    }
    if {$left_end > $at - 0.36 || $right_end < $at + 0.36} {error "a stub of $second lands on the crossing at $at"}
    rect metal3 [expr {[tcl::mathfunc::min {*}$landings($second)] - 0.15}] [expr {$top - 0.25}] $left_end [expr {$top + 0.25}]
    rect metal3 $right_end [expr {$bottom - 0.25}] [expr {[tcl::mathfunc::max {*}$landings($second)] + 0.15}] [expr {$bottom + 0.25}]
    cut via2 [expr {$at - 0.55}] $top
    rect metal2 [expr {$at - 0.7}] [expr {$bottom - 0.15}] [expr {$at - 0.4}] [expr {$top + 0.15}]
    rect metal2 [expr {$at - 0.7}] [expr {$bottom - 0.15}] [expr {$at + 0.7}] [expr {$bottom + 0.15}]
    cut via2 [expr {$at + 0.55}] $bottom
}

# label the ports on their tracks, in the subcircuit's order
set index 1
foreach net {rf_p rf_n vb_gm fold_p fold_n lo_p lo_n if_p if_n vcc gnd ib} {
    set px [expr {[lindex $span($net) 0] + 0.1}]
    set py [track_y $net $px]
    box values $px $py $px $py
    label $net c metal3
    port make $index
    incr index
}

# write the cell
select top cell
writeall force
gds write mixer.gds
puts "mixer.gds written"
quit -noprompt
