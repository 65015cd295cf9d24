# CML LO buffer layout

drc off
locking disable

# read the kit's fixed HBT cell
gds readonly true
gds read npn13G2.gds
cellname rename (UNNAMED) lo_buffer
load lo_buffer
puts "drawing lo_buffer"

# Floorplan in um from the lower-left corner, x0 being the pair's centre line
# The pair and the two tail halves lie along the bottom edge, the loads and input caps
# above them, and the base reference to the left, above and right of the caps.
set x0 108.0
set width 216.0
set height 55.0
set pitch 6.3
set low 9.5
set up [expr {$low + 7.47}]

# snap to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# paint a box given by any two corners
proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# paint the metals from low to high over a box and fill every level between with cuts
# Cuts sit 0.1 um inside the box, and TopVia1 0.5 um inside for its TopMetal1 enclosure.
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.5 : 0.1}]
        rect via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# place a generated device with its centre at x y, turned as asked
# turn is none, flip (upside down), mirror (left for right) or rotate (a quarter turn clockwise)
proc place {kind name x y turn args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    switch $turn {
        flip {upsidedown}
        mirror {sideways}
        rotate {clockwise 90}
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [snap [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [snap [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# place the kit's npn13G2 cell with its origin at x y, upside down when asked
proc npn {x y {flip 0}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    if {$flip} {
        getcell npn13G2 v child 0 0
    } else {
        getcell npn13G2 child 0 0
    }
    select clear
}

# label a net on top-cell metal already drawn there, as a port when asked
proc tag {name layer x y {port 0}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    if {$port} {port make}
}

# Generator settings
set nmos {w 10 l 0.5 guard 1 conn_gates 1 viagate 0 viadrn 100 gtc 0 full_metal 0}
set pmos {w 20 l 2 nf 10 guard 1 conn_gates 1 viagate 0 viadrn 100 gtc 0 full_metal 0}
set thin {w 0.5 bar 0 guard 0 vias 0}
set strip 0.88
set rsil_pitch 0.8

# x of a pair column, 0 and 9 being the dummies
proc column {i} {
    global x0 pitch
    return [expr {$x0 + ($i - 4.5) * $pitch}]
}

# Columns 2, 3, 6 and 7 hold B over A, columns 1, 4, 5 and 8 A over B.
# A is xq9 (base_p, lo_n) and B is xq10 (base_n, lo_p).
set outer {1 4 5 8}

# ---------------------------------------------------------------- switching pair

# Place the pair, the upper row as drawn and the lower row upside down
# Both rows turn their bases into the gap between them and their collectors outward.
puts "placing the switching pair"
for {set i 0} {$i < 10} {incr i} {
    npn [column $i] $up
    npn [column $i] $low 1
}

# Short the dummies to ground
foreach i {0 9} {
    set x [column $i]
    rect metal1 [expr {$x - 0.975}] [expr {$up - 1.26}] [expr {$x + 0.975}] [expr {$up + 1.25}]
    rect metal1 [expr {$x - 0.975}] [expr {$low - 1.25}] [expr {$x + 0.975}] [expr {$low + 1.26}]
}

# Tie the emitters of each row on a Metal3 band
# Signal metal keeps 1 um or more from other signal nets, because at the minimum space
# two Metal3 bands couple about 0.18 fF per um.
set emit_band 0.6
foreach y [list $up $low] {
    rect metal3 [expr {[column 1] - 1.55}] [expr {$y - $emit_band}] [expr {[column 8] + 1.55}] [expr {$y + $emit_band}]
    for {set i 1} {$i <= 8} {incr i} {
        set x [column $i]
        rect via2 [expr {$x - 0.825}] [expr {$y - 0.5}] [expr {$x + 0.825}] [expr {$y + 0.5}]
    }
}

# Take each collector to its band, bands 1 um tall at 1.8 um (near) and 4.8 um (far)
# Inner columns reach the near band, outer columns run a narrow Metal2 riser under it to
# the far one. Upper row: lo_p near, lo_n far. Lower row: lo_n near, lo_p far.
set near {1.8 2.8}
set far {4.8 5.8}
proc collector {x y dir outer} {
    global near far
    set bar [expr {$y + $dir * 1.01}]
    set m2 [expr {$y + $dir * 1.3}]
    set top [expr {$y + $dir * 2.6}]
    set band [expr {$outer ? $far : $near}]
    set b1 [expr {$y + $dir * [lindex $band 0]}]
    set b2 [expr {$y + $dir * [lindex $band 1]}]
    set half [expr {$outer ? 0.3 : 0.925}]

    # Metal1 from the bar with its cuts, then Metal2 on to the band with the band's cuts
    rect metal1 [expr {$x - 0.925}] $bar [expr {$x + 0.925}] $top
    rect metal2 [expr {$x - 0.925}] $m2 [expr {$x + 0.925}] $top
    rect via1 [expr {$x - 0.825}] [expr {$y + $dir * 1.4}] [expr {$x + 0.825}] [expr {$y + $dir * 2.5}]
    rect metal2 [expr {$x - $half}] $top [expr {$x + $half}] $b2
    rect metal2 [expr {$x - 2.0}] $b1 [expr {$x + 2.0}] $b2
    rect via2 [expr {$x - 1.9}] [expr {$y + $dir * ([lindex $band 0] + 0.1)}] [expr {$x + 1.9}] [expr {$y + $dir * ([lindex $band 1] - 0.1)}]
}

for {set i 1} {$i <= 8} {incr i} {
    set outer_column [expr {$i in $outer}]
    collector [column $i] $up 1 $outer_column
    collector [column $i] $low -1 $outer_column
}

# Draw the collector bands
# The upper bands reach out to the loads, lo_p on the left and lo_n on the right. Beyond
# the pair each widens to the full 1.8 to 5.8 um, clear of the other net's band. Both
# widen at the same distance from the centre line, so lo_p and lo_n carry the same metal.
set load_end 32.9
set reach [expr {$load_end + 0.6}]
set near_left [expr {[column 2] - 2.0}]
set near_right [expr {[column 7] + 2.0}]
set far_left [expr {[column 1] - 2.0}]
set far_right [expr {[column 8] + 2.0}]
proc band {x1 x2 y dir levels} {
    rect metal3 $x1 [expr {$y + $dir * [lindex $levels 0]}] $x2 [expr {$y + $dir * [lindex $levels 1]}]
}
band $near_left $near_right $up 1 $near
band $far_left [expr {$x0 + $reach}] $up 1 $far
band [expr {$x0 - $reach}] [expr {$far_left - 1.2}] $up 1 [list [lindex $near 0] [lindex $far 1]]
band [expr {2 * $x0 - $far_left + 1.2}] [expr {$x0 + $reach}] $up 1 [list [lindex $near 0] [lindex $far 1]]

# Between the wide part and the first cell each band swells to 1.5 um, 1 um from the other
# band. lo_p's swells upward, so lo_p runs beside the upper emit band no further than
# lo_n does beside the lower one.
set swell_p [list [expr {[lindex $near 0] + 0.5}] [expr {[lindex $near 1] + 1.0}]]
set swell_n [list [expr {[lindex $far 0] - 0.5}] [lindex $far 1]]
band [expr {$far_left - 1.2}] $near_left $up 1 $swell_p
band [expr {2 * $x0 - $near_left}] [expr {2 * $x0 - $far_left + 1.2}] $up 1 $swell_n
band $near_left $near_right $low -1 $near
band $far_left $far_right $low -1 $far

# Take each base to its band in the gap, bands 1.2 um tall and 1.5 um apart
# Outer columns meet the band beside their own row. Inner columns cross to the other
# band, the upper cell down the left of the column and the lower cell up the right.
set band_p [list [expr {$up - 2.985}] [expr {$up - 1.785}]]
set band_n [list [expr {$low + 1.785}] [expr {$low + 2.985}]]
lassign $band_p p1 p2
lassign $band_n n1 n2
for {set i 1} {$i <= 8} {incr i} {
    set x [column $i]
    if {$i in $outer} {
        rect metal1 [expr {$x - 0.975}] $p1 [expr {$x + 0.975}] [expr {$up - 1.02}]
        rect metal1 [expr {$x - 2.0}] $p1 [expr {$x + 2.0}] $p2
        rect via1 [expr {$x - 1.9}] [expr {$p1 + 0.1}] [expr {$x + 1.9}] [expr {$p2 - 0.1}]
        rect metal1 [expr {$x - 0.975}] [expr {$low + 1.02}] [expr {$x + 0.975}] $n2
        rect metal1 [expr {$x - 2.0}] $n1 [expr {$x + 2.0}] $n2
        rect via1 [expr {$x - 1.9}] [expr {$n1 + 0.1}] [expr {$x + 1.9}] [expr {$n2 - 0.1}]
    } else {
        rect metal1 [expr {$x - 0.975}] [expr {$low + 1.48}] [expr {$x - 0.475}] [expr {$up - 1.02}]
        rect metal1 [expr {$x - 2.6}] $n1 [expr {$x - 0.475}] $n2
        rect via1 [expr {$x - 2.5}] [expr {$n1 + 0.1}] [expr {$x - 0.575}] [expr {$n2 - 0.1}]
        rect metal1 [expr {$x + 0.475}] [expr {$low + 1.02}] [expr {$x + 0.975}] [expr {$up - 1.48}]
        rect metal1 [expr {$x + 0.475}] $p1 [expr {$x + 2.6}] $p2
        rect via1 [expr {$x + 0.575}] [expr {$p1 + 0.1}] [expr {$x + 2.5}] [expr {$p2 - 0.1}]
    }
}
rect metal2 [expr {[column 1] - 2.0}] $p1 [expr {[column 8] + 2.0}] $p2
rect metal2 [expr {[column 1] - 2.0}] $n1 [expr {[column 8] + 2.0}] $n2

# ---------------------------------------------------------------- tail

# Place the tail as two halves of 70 fingers beside the pair, gates down to the ib bus
puts "placing the tail"
set tail_y 12.0
set tail_half 31.73
set tail_gap 35.0
set tail_left [expr {$x0 - $tail_gap - $tail_half}]
set tail_right [expr {$x0 + $tail_gap + $tail_half}]
place sg13_hv_nmos xmtail_a $tail_left $tail_y flip {*}$nmos nf 70
place sg13_hv_nmos xmtail_b $tail_right $tail_y flip {*}$nmos nf 70

# Lay the ib bus along the bottom and the ground bus under the pair
rect metal2 0 1.0 [expr {$tail_right + 30.9}] 2.0
rect metal1 [expr {$x0 - $tail_gap - 0.5}] 2.4 [expr {$x0 + $tail_gap + 0.5}] 3.2

# Collect the drains on Metal3 fingers joined at the top, sources up to the ground bus
# Fingers rather than a plate keep emit off the gates (ib) under them.
foreach xc [list $tail_left $tail_right] {
    set first [expr {$xc - 35 * $strip}]
    for {set k 0} {$k <= 70} {incr k} {
        set x [expr {$first + $k * $strip}]
        if {$k % 2} {
            rect metal2 [expr {$x - 0.15}] [expr {$tail_y - 4.97}] [expr {$x + 0.15}] [expr {$tail_y + 4.97}]
            rect metal3 [expr {$x - 0.25}] [expr {$tail_y - 4.97}] [expr {$x + 0.25}] 17.0
            rect via2 [expr {$x - 0.1}] [expr {$tail_y - 4.87}] [expr {$x + 0.1}] [expr {$tail_y + 4.81}]
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$tail_y + 4.9}] [expr {$x + 0.1}] 17.7
        }
        if {$k < 70 && $k % 6 == 0} {
            set gate [expr {$x + $strip / 2}]
            rect metal1 [expr {$gate - 0.15}] 1.0 [expr {$gate + 0.15}] [expr {$tail_y - 5.14}]
            rect via1 [expr {$gate - 0.1}] 1.1 [expr {$gate + 0.1}] 1.9
        }
    }
    rect metal3 [expr {$xc - 30.9}] 16.0 [expr {$xc + 30.9}] 17.0
    rect metal2 [expr {$xc - 30.9}] 17.2 [expr {$xc + 30.9}] 17.7
}

# Join the emit bands to the tail over the dummy columns
set bridge1 [expr {$x0 - $tail_gap - 1.2}]
set bridge2 [expr {[column 1] - 1.45}]
rect metal3 $bridge1 [expr {$low - $emit_band}] $bridge2 [expr {$up + $emit_band}]
rect metal3 [expr {2 * $x0 - $bridge2}] [expr {$low - $emit_band}] [expr {2 * $x0 - $bridge1}] [expr {$up + $emit_band}]

# Tie ground at each end of the pair: a riser from the bus under the pair, the dummy,
# a substrate tap and the tail's guard ring, each row on one Metal1 bar. The left riser
# runs on up to the chain's ground end, the right one to the mirrors' ground bus.
foreach side {-1 1} {
    set riser [expr {$x0 + $side * 34.4}]
    rect metal2 [expr {$riser - 0.3}] 2.4 [expr {$riser + 0.3}] [expr {$side < 0 ? 50.0 : 24.3}]
    rect via1 [expr {$riser - 0.2}] 2.5 [expr {$riser + 0.2}] 3.1
    set ring [expr {$x0 + $side * 35.42}]
    set tap [expr {$x0 + $side * 33.4}]
    box values [snap [expr {$tap - 0.6}]] [snap [expr {$low - 2.0}]] [snap [expr {$tap + 0.6}]] [snap [expr {$up + 0.6}]]
    sg13g2::subconn_draw
    foreach y [list $up $low] {
        rect metal1 $ring [expr {$y - 0.3}] [expr {$x0 + $side * 29.0}] [expr {$y + 0.3}]
        rect via1 [expr {$riser - 0.2}] [expr {$y - 0.2}] [expr {$riser + 0.2}] [expr {$y + 0.2}]
    }
    rect metal2 [expr {$riser - 0.3}] 17.2 [expr {$x0 + $side * ($tail_gap + 0.83)}] 17.7
}

# ---------------------------------------------------------------- loads

# Place the loads along the upper bands, lo end toward the pair
puts "placing the loads"
set load_y [expr {$up + ([lindex $near 0] + [lindex $far 1]) / 2}]
set load_half 28.35
foreach side {-1 1} {
    set name [expr {$side < 0 ? "xrload_p" : "xrload_n"}]
    set xc [expr {$x0 + $side * ($load_end + $load_half)}]
    place rsil $name $xc $load_y rotate w 4 l 56 bar 0 guard 0 vias 0

    # lo end onto the band
    set inner_x [expr {$x0 + $side * ($load_end + 0.3)}]
    set outer_x [expr {$x0 + $side * ($load_end - 3.1)}]
    set y1 [expr {$up + [lindex $near 0]}]
    set y2 [expr {$up + [lindex $far 1]}]
    foreach layer {metal1 metal2} {
        rect $layer $inner_x [expr {$load_y - 1.98}] $outer_x [expr {$load_y + 1.98}]
    }
    set left [expr {min($inner_x, $outer_x)}]
    set right [expr {max($inner_x, $outer_x)}]
    foreach level {1 2} {
        rect via$level [expr {$left + 0.1}] [expr {$y1 + 0.1}] [expr {$right - 0.1}] [expr {$y2 - 0.1}]
    }

    # Metal4 over the band from the pad to the output landing, with cuts down to the band
    # at the pad and along the swelling
    set mid [expr {$up + ([lindex $near 0] + [lindex $far 1]) / 2}]
    set levels [expr {$side < 0 ? $near : $far}]
    set wide [expr {$side < 0 ? $swell_p : $swell_n}]
    set edge [expr {$x0 + $side * 25.25}]
    set cell [column [expr {$side < 0 ? 2 : 7}]]
    set first [expr {$cell + $side * 2.0}]
    rect metal4 [expr {$x0 + $side * $reach}] [expr {$mid - 1.0}] $edge [expr {$mid + 1.0}]
    rect metal4 $edge [expr {$up + [lindex $wide 0]}] $first [expr {$up + [lindex $wide 1]}]
    rect metal4 $first [expr {$up + [lindex $levels 0]}] [expr {$x0 + $side * 14.5}] [expr {$up + [lindex $levels 1]}]
    rect via3 [expr {$left + 0.1}] [expr {$mid - 0.9}] [expr {$right - 0.1}] [expr {$mid + 0.9}]
    rect via3 [expr {min($edge, $first) + 0.1}] [expr {$up + [lindex $wide 0] + 0.1}] [expr {max($edge, $first) - 0.1}] [expr {$up + [lindex $wide 1] - 0.1}]

    # peak end out to the cell edge on a 2.5 um Metal3 bar
    set peak_x [expr {$x0 + $side * ($load_end + 2 * $load_half - 0.3)}]
    set edge [expr {$side < 0 ? 0 : $width}]
    set peak_pad [expr {$x0 + $side * ($load_end + 2 * $load_half + 3.0)}]
    foreach layer {metal1 metal2} {
        rect $layer $peak_x [expr {$load_y - 1.98}] $peak_pad [expr {$load_y + 1.98}]
    }
    rect metal3 $peak_x [expr {$load_y - 1.98}] $peak_pad [expr {$load_y + 1.98}]
    rect metal3 $peak_pad [expr {$load_y - 1.25}] $edge [expr {$load_y + 1.25}]
    set left [expr {min($peak_x, $peak_pad)}]
    set right [expr {max($peak_x, $peak_pad)}]
    rect via1 [expr {$left + 0.1}] [expr {$load_y - 1.88}] [expr {$right - 0.1}] [expr {$load_y + 1.88}]
    rect via2 [expr {$left + 0.1}] [expr {$load_y - 1.88}] [expr {$right - 0.1}] [expr {$load_y + 1.88}]
}

# ---------------------------------------------------------------- outputs

# Stack each collector band up to a TopMetal1 strap that runs down to the bottom edge
# Each strap lands on its own band above the pair and below it, where the band swells
# to 1.8 um. Metal4 stays over the own band. Metal5 covers both bands on every landing,
# so the lo_p and lo_n landings bring equal metal near the caps.
puts "drawing the outputs"
proc landing {x1 x2 y dir levels} {
    global near far
    set b1 [expr {$y + $dir * ([lindex $levels 0] - 0.3)}]
    set b2 [expr {$y + $dir * ([lindex $levels 1] + 0.5)}]
    set lo [expr {min($b1, $b2)}]
    set hi [expr {max($b1, $b2)}]
    rect metal3 $x1 $lo $x2 $hi
    rect metal4 $x1 $lo $x2 $hi
    rect via3 [expr {$x1 + 0.1}] [expr {$lo + 0.1}] [expr {$x2 - 0.1}] [expr {$hi - 0.1}]
    set p1 [expr {$y + $dir * ([lindex $near 0] - 0.8)}]
    set p2 [expr {$y + $dir * ([lindex $far 1] + 1.0)}]
    rect metal5 $x1 [expr {min($p1, $p2)}] $x2 [expr {max($p1, $p2)}]
    rect metal6 $x1 [expr {$lo - 0.5}] $x2 [expr {$hi + 0.5}]
    rect via4 [expr {$x1 + 0.1}] [expr {$lo + 0.1}] [expr {$x2 - 0.1}] [expr {$hi - 0.1}]
    rect via5 [expr {$x1 + 0.5}] $lo [expr {$x2 - 0.5}] $hi
    return [expr {max($p1, $p2)}]
}
# Landings 8.5 to 14.5 um off the centre line, clear of the base straps inside them
# Below the lower landing each output strap shifts to 7 to 13 um, centred on its port.
set top_p [landing [expr {$x0 - 14.5}] [expr {$x0 - 8.5}] $up 1 $near]
landing [expr {$x0 - 14.5}] [expr {$x0 - 8.5}] $low -1 $far
set top_n [landing [expr {$x0 + 8.5}] [expr {$x0 + 14.5}] $up 1 $far]
landing [expr {$x0 + 8.5}] [expr {$x0 + 14.5}] $low -1 $near
set strap_top [expr {max($top_p, $top_n)}]
set stub_top [expr {$low - 6.8}]
foreach side {-1 1} {
    rect metal6 [expr {$x0 + $side * 14.5}] $stub_top [expr {$x0 + $side * 8.5}] $strap_top
    rect metal6 [expr {$x0 + $side * 13.0}] 0 [expr {$x0 + $side * 7.0}] [expr {$stub_top + 0.5}]
}

# ---------------------------------------------------------------- inputs

# Place the input caps above the pair, 3 um higher than the output straps' TopMetal1 needs
# The far band (lo_n) lies 3 um nearer the caps than the near band (lo_p). Raising the caps
# 3 um takes the difference in lo to base coupling from about 0.3 to 0.1 fF.
puts "placing the input caps"
set cap_y [expr {$strap_top + 1.64 + 7.3 + 0.01 + 3.0}]
set cap_bottom [expr {$cap_y - 8.1}]
place cap_cmim xcin_p [expr {$x0 - 9.0}] $cap_y none w 15 l 15
place cap_cmim xcin_n [expr {$x0 + 9.0}] $cap_y none w 15 l 15

# Lift each base band to its cap on a Metal5 strap, base_p from the upper band, base_n
# from the lower, each band swelling to 1.5 um under its landing
# Both straps start at the lower band and rise between columns 3 and 4 (6 and 5), so each
# crosses the other's band and no collector pad.
foreach {side levels grow} [list -1 $band_p -1 1 $band_n 1] {
    set wide [expr {$x0 + $side * 9.6}]
    set near_x [expr {$x0 + $side * 1.3}]
    set strap [expr {$x0 + $side * 7.0}]
    lassign $levels y1 y2
    if {$grow < 0} {set y1 [expr {$y1 - 0.315}]} else {set y2 [expr {$y2 + 0.315}]}
    set x1 [expr {min($wide, $near_x)}]
    set x2 [expr {max($wide, $near_x)}]
    stack $x1 $y1 $x2 $y2 2 5
    set strap_in [expr {$x0 + $side * 4.3}]
    rect metal5 [expr {min($strap, $strap_in)}] [lindex $band_n 0] [expr {max($strap, $strap_in)}] [expr {$cap_bottom + 1.0}]
}

# Take each cap's top plate straight up to the top edge
foreach side {-1 1} {
    set x [expr {$x0 + $side * 9.0}]
    rect metal6 [expr {$x - 3.0}] [expr {$cap_y + 6.5}] [expr {$x + 3.0}] $height
}

# Draw the base resistors as seventeen straight segments a side over the caps
# The schematic lists the same segments, each shortened for the 18 ohm of end
# resistance that a joint adds.
set base_length 7.23
set base_bottom [expr {$cap_y + 8.1 + 0.74}]
set vbias_bus [list [expr {$height - 1.6}] [expr {$height - 0.8}]]
foreach side {-1 1} {
    set name [expr {$side < 0 ? "p" : "n"}]
    for {set k 1} {$k <= 17} {incr k} {
        set x [expr {$x0 + $side * (16.65 - ($k - 1) * $rsil_pitch)}]
        place rsil xrbase_${name}_$k $x [expr {$base_bottom + ($base_length + 0.7) / 2}] none {*}$thin l $base_length
        if {$k < 17} {
            set end [expr {$k % 2 ? $base_bottom + $base_length + 0.55 : $base_bottom + 0.15}]
            set next [expr {$x - $side * $rsil_pitch}]
            rect metal1 [expr {min($x, $next) - 0.25}] [expr {$end - 0.25}] [expr {max($x, $next) + 0.25}] [expr {$end + 0.25}]
        }
    }

    # base end down onto the cap's bottom plate, vbias end up to the bus
    set first [expr {$x0 + $side * 16.65}]
    set outer_x [expr {$first + $side * 0.75}]
    set inner_x [expr {$first - $side * 0.35}]
    stack [expr {min($outer_x, $inner_x)}] [expr {$base_bottom - 0.65}] [expr {max($outer_x, $inner_x)}] [expr {$base_bottom + 0.4}] 1 5
    rect metal5 [expr {min($outer_x, $inner_x)}] [expr {$cap_y + 7.6}] [expr {max($outer_x, $inner_x)}] $base_bottom
    rect metal1 [expr {$x - 0.25}] [expr {$base_bottom + $base_length + 0.3}] [expr {$x + 0.25}] [lindex $vbias_bus 1]
    stack [expr {$x - 0.5}] [lindex $vbias_bus 0] [expr {$x + 0.5}] [lindex $vbias_bus 1] 1 4
}

# ---------------------------------------------------------------- base reference, left

# Place the tail gate filter, ib on top and ground below
puts "drawing the base reference"
set bias_bottom 24.5
place cap_cmim xcib 12.1 [expr {$bias_bottom + 10.6}] none w 20 l 20

# ib from the left edge riser onto the top plate
rect metal2 0 1.0 1.0 47.5
rect metal2 0 47.0 9.5 47.5
rect metal6 9.5 44.5 14.5 49.0
stack 9.5 46.1 14.5 49.0 2 6

# ground from the tail bus up over the load onto the bottom plate
rect metal2 19.5 17.2 20.5 27.0
stack 19.0 25.0 21.0 27.0 2 5

# Draw the chain as one row of straight segments, vbias at the left and ground at the right
# The order is top, bottom, ptat, so the two taps (lo_mb, lo_me) fall on top joints.
set chain_x 24.5
set chain_bottom 24.8
set lengths {}
set names {}
foreach {part count length} {top 14 24.40 bottom 44 24.67 ptat 4 24.00} {
    for {set k 1} {$k <= $count} {incr k} {
        lappend lengths $length
        lappend names xrbias_${part}_$k
    }
}
set count [llength $lengths]
set tops {}
for {set k 0} {$k < $count} {incr k} {
    set x [expr {$chain_x + $k * $rsil_pitch}]
    set length [lindex $lengths $k]
    place rsil [lindex $names $k] [expr {$x + 0.25}] [expr {$chain_bottom + ($length + 0.7) / 2}] none {*}$thin l $length
    lappend tops [expr {$chain_bottom + $length + 0.55}]
}
for {set k 0} {$k < $count - 1} {incr k} {
    set x [expr {$chain_x + $k * $rsil_pitch}]
    if {$k % 2} {
        set y1 [expr {min([lindex $tops $k], [lindex $tops $k+1]) - 0.25}]
        set y2 [expr {max([lindex $tops $k], [lindex $tops $k+1]) + 0.25}]
    } else {
        set y1 [expr {$chain_bottom - 0.1}]
        set y2 [expr {$chain_bottom + 0.4}]
    }
    rect metal1 $x $y1 [expr {$x + $rsil_pitch + 0.5}] $y2
}

# vbias from the first segment up to the bus
rect metal1 $chain_x [expr {[lindex $tops 0] - 0.25}] [expr {$chain_x + 0.5}] [lindex $vbias_bus 1]
stack [expr {$chain_x - 0.25}] [lindex $vbias_bus 0] [expr {$chain_x + 0.75}] [lindex $vbias_bus 1] 1 4

# ground from the last segment to the riser
set last [expr {$chain_x + ($count - 1) * $rsil_pitch}]
set riser_left [expr {$x0 - 34.4}]
rect metal1 $last [expr {[lindex $tops end] - 0.25}] [expr {$riser_left + 0.3}] [expr {[lindex $tops end] + 0.25}]
rect via1 [expr {$riser_left - 0.2}] [expr {[lindex $tops end] - 0.15}] [expr {$riser_left + 0.2}] [expr {[lindex $tops end] + 0.15}]

# Place the multiplier beside the chain with a substrate tap
set qx 82.0
set qy 46.5
npn $qx $qy
box values 76.4 44.5 77.2 49.4
sg13g2::subconn_draw
rect metal1 [expr {$riser_left - 0.3}] 46.3 77.2 46.8
rect via1 [expr {$riser_left - 0.2}] 46.35 [expr {$riser_left + 0.2}] 46.75

# collector up to vbias
rect metal1 [expr {$qx - 0.25}] [expr {$qy + 1.01}] [expr {$qx + 0.25}] [lindex $vbias_bus 1]
stack [expr {$qx - 0.5}] [lindex $vbias_bus 0] [expr {$qx + 0.5}] [lindex $vbias_bus 1] 1 4

# lo_mb from its top joint over the chain to the base
set tap_mb [expr {$chain_x + 13 * $rsil_pitch + 0.65}]
set track_mb {50.8 51.2}
stack [expr {$tap_mb - 0.25}] [expr {[lindex $tops 13] - 0.25}] [expr {$tap_mb + 0.25}] [lindex $track_mb 1] 1 2
rect metal2 [expr {$tap_mb - 0.25}] [lindex $track_mb 0] 80.2 [lindex $track_mb 1]
rect metal2 79.7 [expr {$qy - 1.4}] 80.2 [lindex $track_mb 1]
rect metal1 79.7 [expr {$qy - 1.26}] [expr {$qx - 0.9}] [expr {$qy - 1.02}]
rect metal1 79.7 [expr {$qy - 1.4}] 80.2 [expr {$qy - 0.9}]
rect via1 79.8 [expr {$qy - 1.3}] 80.1 [expr {$qy - 1.0}]

# lo_me from its top joint to the emitter
set tap_me [expr {$chain_x + 57 * $rsil_pitch + 0.65}]
stack [expr {$tap_me - 0.3}] [expr {[lindex $tops 57] - 0.3}] [expr {$tap_me + 0.3}] [expr {[lindex $tops 57] + 0.3}] 1 3
rect metal3 [expr {$tap_me - 0.3}] [lindex $track_mb 0] [expr {$qx + 0.5}] [lindex $track_mb 1]
rect metal3 [expr {$tap_me - 0.3}] [lindex $tops 57] [expr {$tap_me + 0.3}] [lindex $track_mb 1]
rect metal3 [expr {$qx - 0.5}] [expr {$qy - 0.6}] [expr {$qx + 0.5}] [lindex $track_mb 1]
rect via2 [expr {$qx - 0.4}] [expr {$qy - 0.5}] [expr {$qx + 0.4}] [expr {$qy + 0.5}]

# Run vbias along the top on Metal4
rect metal4 [expr {$chain_x - 0.25}] [lindex $vbias_bus 0] [expr {$x0 + 31.0}] [lindex $vbias_bus 1]

# ---------------------------------------------------------------- base reference, right

# Place xmref with its gate up and xmturn above it with its gate down, ib between them
puts "placing the mirrors"
set mx [expr {$x0 + 21.19}]
set ref_y 30.5
set turn_y 44.3
place sg13_hv_nmos xmref $mx $ref_y none {*}$nmos nf 4
place sg13_hv_nmos xmturn $mx $turn_y flip {*}$nmos nf 4
set ib_y {36.6 37.1}
rect metal1 [expr {$mx - 2.0}] [lindex $ib_y 0] [expr {$x0 + 25.2}] [lindex $ib_y 1]
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$mx + ($k - 2) * $strip}]
    if {$k % 2} {
        # xmref drains up onto the ib bus, xmturn drains up to gate_p
        rect metal2 [expr {$x - 0.1}] [expr {$ref_y + 4.9}] [expr {$x + 0.1}] [lindex $ib_y 1]
        rect via1 [expr {$x - 0.1}] [expr {[lindex $ib_y 0] + 0.05}] [expr {$x + 0.1}] [expr {[lindex $ib_y 1] - 0.05}]
        rect metal2 [expr {$x - 0.1}] [expr {$turn_y + 4.9}] [expr {$x + 0.1}] 50.8
        rect via2 [expr {$x - 0.1}] 50.35 [expr {$x + 0.1}] 50.7
    } else {
        # sources to ground, below xmref and above xmturn
        rect metal2 [expr {$x - 0.1}] 23.9 [expr {$x + 0.1}] [expr {$ref_y - 4.9}]
        rect metal2 [expr {$x - 0.1}] [expr {$turn_y + 4.9}] [expr {$x + 0.1}] 51.8
    }
    if {$k < 4} {
        set gate [expr {$x + $strip / 2}]
        rect metal1 [expr {$gate - 0.15}] [expr {$ref_y + 5.14}] [expr {$gate + 0.15}] [lindex $ib_y 1]
        rect metal1 [expr {$gate - 0.15}] [lindex $ib_y 0] [expr {$gate + 0.15}] [expr {$turn_y - 5.14}]
    }
}

# ground buses below xmref and above xmturn, joined on the left and tied to the rings
foreach {y1 y2} {23.9 24.3 51.3 51.8} {
    rect metal2 [expr {$x0 + 17.9}] $y1 [expr {$mx + 2.0}] $y2
    rect metal1 [expr {$x0 + 17.9}] $y1 [expr {$mx + 2.0}] $y2
    rect via1 [expr {$x0 + 18.0}] [expr {$y1 + 0.1}] [expr {$x0 + 18.4}] [expr {$y2 - 0.1}]
}
rect metal2 [expr {$x0 + 17.9}] 23.9 [expr {$x0 + 18.4}] 51.8
foreach x [list [expr {$mx - 1.5}] [expr {$mx + 1.5}]] {
    rect metal1 [expr {$x - 0.08}] 24.3 [expr {$x + 0.08}] [expr {$ref_y - 5.51}]
    rect metal1 [expr {$x - 0.08}] [expr {$turn_y + 5.51}] [expr {$x + 0.08}] 51.3
}
rect metal1 [expr {$x0 + 34.7}] 23.9 [expr {$x0 + 17.9}] 24.3
rect via1 [expr {$x0 + 34.2}] 24.0 [expr {$x0 + 34.6}] 24.2

# ib riser from the bottom bus beside the pair
rect metal2 [expr {$x0 + 24.6}] 1.0 [expr {$x0 + 25.2}] [lindex $ib_y 1]
rect via1 [expr {$x0 + 24.7}] [expr {[lindex $ib_y 0] + 0.1}] [expr {$x0 + 25.1}] [expr {[lindex $ib_y 1] - 0.1}]

# gate_p from xmturn over xcbias to the PMOS
set gate_y {48.4 48.9}
rect metal3 [expr {$mx - 1.0}] [lindex $gate_y 0] [expr {$mx + 1.0}] 50.8
rect metal3 [expr {$mx - 1.0}] [lindex $gate_y 0] [expr {$x0 + 55.0}] [lindex $gate_y 1]

# Place xcbias, vbias below and vcc on top
set cb_x [expr {$x0 + 39.5}]
set cb_y 38.0
place cap_cmim xcbias $cb_x $cb_y none w 26 l 26
rect metal5 [expr {$x0 + 27.0}] 51.1 [expr {$x0 + 30.0}] [lindex $vbias_bus 1]
rect metal4 [expr {$x0 + 27.0}] [lindex $vbias_bus 0] [expr {$x0 + 31.0}] [lindex $vbias_bus 1]
rect via4 [expr {$x0 + 27.1}] [expr {[lindex $vbias_bus 0] + 0.1}] [expr {$x0 + 29.9}] [expr {[lindex $vbias_bus 1] - 0.1}]

# Place the PMOS pair, sources and gates up, drains down
puts "placing the PMOS pair"
set pmos_y 35.96
set pbias_x [expr {$x0 + 66.78}]
set pref_x [expr {$x0 + 93.14}]
place sg13_hv_pmos xmpbias $pbias_x $pmos_y none {*}$pmos
place sg13_hv_pmos xmpref $pref_x $pmos_y none {*}$pmos
set vcc_y {47.3 47.8}
set drain_y {23.6 24.1}
foreach x [list $pbias_x $pref_x] {
    set first [expr {$x - 5 * 2.38}]
    for {set k 0} {$k <= 10} {incr k} {
        set s [expr {$first + $k * 2.38}]
        if {$k % 2} {
            rect metal2 [expr {$s - 0.1}] [lindex $drain_y 0] [expr {$s + 0.1}] [expr {$pmos_y - 9.9}]
        } else {
            rect metal2 [expr {$s - 0.1}] [expr {$pmos_y + 9.9}] [expr {$s + 0.1}] [lindex $vcc_y 1]
        }
        if {$k < 10 && $k % 3 == 0} {
            set gate [expr {$s + 1.19}]
            rect metal1 [expr {$gate - 0.25}] [expr {$pmos_y + 10.14}] [expr {$gate + 0.25}] [lindex $gate_y 1]
        }
    }
    # nwell ring up to vcc
    foreach side {-1 1} {
        set ring [expr {$x + $side * 12.41}]
        rect metal1 [expr {$ring - 0.2}] [expr {$pmos_y + 10.2}] [expr {$ring + 0.2}] [lindex $vcc_y 1]
        rect via1 [expr {$ring - 0.1}] [expr {[lindex $vcc_y 0] + 0.05}] [expr {$ring + 0.1}] [expr {[lindex $vcc_y 1] - 0.05}]
    }
}
rect metal2 [expr {$pbias_x - 12.8}] [lindex $vcc_y 0] [expr {$pref_x + 12.8}] [lindex $vcc_y 1]
rect metal1 [expr {$pbias_x - 12.0}] [lindex $gate_y 0] [expr {$pref_x + 14.3}] [lindex $gate_y 1]
rect metal2 [expr {$pbias_x - 12.0}] [lindex $drain_y 0] [expr {$pbias_x + 12.2}] [lindex $drain_y 1]
rect metal2 [expr {$pref_x - 12.0}] [lindex $drain_y 0] [expr {$pref_x + 14.3}] [lindex $drain_y 1]

# gate_p down from the bus over xmpbias's edge and the xmpref diode up its right side
stack [expr {$x0 + 54.0}] [lindex $gate_y 0] [expr {$x0 + 55.0}] [lindex $gate_y 1] 1 3
rect metal2 [expr {$pref_x + 13.7}] [lindex $drain_y 0] [expr {$pref_x + 14.3}] [lindex $gate_y 1]
rect via1 [expr {$pref_x + 13.8}] [expr {[lindex $gate_y 0] + 0.1}] [expr {$pref_x + 14.2}] [expr {[lindex $gate_y 1] - 0.1}]

# xmpbias drain into xcbias's bottom plate
rect metal2 [expr {$x0 + 50.5}] [lindex $drain_y 0] [expr {$pbias_x - 12.0}] [lindex $drain_y 1]
stack [expr {$x0 + 50.5}] [lindex $drain_y 0] [expr {$x0 + 52.5}] 26.0 2 5

# xcbias's top plate down to the vcc bus
rect metal6 [expr {$x0 + 50.5}] 49.3 [expr {$x0 + 56.5}] 51.3
stack [expr {$x0 + 53.5}] 49.3 [expr {$x0 + 56.5}] 51.3 2 6
rect metal2 [expr {$x0 + 55.5}] [lindex $vcc_y 0] [expr {$x0 + 56.5}] 51.3

# vcc out to the right edge on Metal3
rect metal3 [expr {$pref_x + 11.0}] [lindex $vcc_y 0] $width [lindex $vcc_y 1]
rect via2 [expr {$pref_x + 11.1}] [expr {[lindex $vcc_y 0] + 0.05}] [expr {$pref_x + 12.7}] [expr {[lindex $vcc_y 1] - 0.05}]

# ground out to the right edge
rect metal2 [expr {$tail_right + 30.9}] 17.2 $width 17.7

# ---------------------------------------------------------------- labels

# Label the ports in subcircuit order, then the internal signal nets
tag lo_p_in metal6 [expr {$x0 - 9.0}] [expr {$height - 0.1}] 1
tag lo_n_in metal6 [expr {$x0 + 9.0}] [expr {$height - 0.1}] 1
tag lo_p metal6 [expr {$x0 - 10.0}] 0.1 1
tag lo_n metal6 [expr {$x0 + 10.0}] 0.1 1
tag peak_p metal3 0.1 $load_y 1
tag peak_n metal3 [expr {$width - 0.1}] $load_y 1
tag vcc metal3 [expr {$width - 0.1}] [expr {([lindex $vcc_y 0] + [lindex $vcc_y 1]) / 2}] 1
tag gnd metal2 [expr {$width - 0.1}] 17.45 1
tag ib metal2 0.1 10.0 1
tag base_p metal2 $x0 [expr {($p1 + $p2) / 2}]
tag base_n metal2 $x0 [expr {($n1 + $n2) / 2}]
tag emit metal3 $x0 $up

# Write the cell
select top cell
puts "lo_buffer box [box values]"
gds write lo_buffer.gds
puts "wrote lo_buffer.gds"
quit -noprompt
