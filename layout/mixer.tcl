# Mixer core layout

drc off
locking disable

# read the kit's fixed HBT cell
gds readonly true
gds read npn13G2.gds
cellname rename (UNNAMED) mixer
load mixer
puts "drawing mixer"

# The signal core is drawn about the quad's centre line at x = 0, p side left and n side right,
# with the cell's bottom edge at y = 0. Every route below is a list of rectangles of its own.

# paint a box given by any two corners
proc rect {layer x1 y1 x2 y2} {
    set left [format %.3f [expr {min($x1, $x2)}]]
    set right [format %.3f [expr {max($x1, $x2)}]]
    set bottom [format %.3f [expr {min($y1, $y2)}]]
    set top [format %.3f [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
    paint $layer
}

# paint a box and its mirror about the centre line
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# paint a via area with its two metals around it
# Magic fills the area with cuts at the kit's pitch. The metals reach 0.06 um past the area for
# the end-cap enclosure, and TopMetal1 0.35 um past a TopVia1 area, whose cuts sit 0.1 um inside.
proc via {level x1 y1 x2 y2} {
    set lower [expr {$level == 1 ? "metal1" : "metal$level"}]
    set upper "metal[expr {$level + 1}]"
    set low_margin [expr {$level >= 5 ? 0.0 : 0.06}]
    set high_margin [expr {$level == 5 ? 0.35 : ($level == 6 ? 0.0 : 0.06)}]
    rect $lower [expr {min($x1, $x2) - $low_margin}] [expr {min($y1, $y2) - $low_margin}] \
        [expr {max($x1, $x2) + $low_margin}] [expr {max($y1, $y2) + $low_margin}]
    rect $upper [expr {min($x1, $x2) - $high_margin}] [expr {min($y1, $y2) - $high_margin}] \
        [expr {max($x1, $x2) + $high_margin}] [expr {max($y1, $y2) + $high_margin}]
    rect via$level $x1 $y1 $x2 $y2
}

# stack via areas over one box from metal low to metal high
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# paint a stack and its mirror
proc twin_stack {low high x1 y1 x2 y2} {
    stack $low $high $x1 $y1 $x2 $y2
    stack $low $high [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# place one kit HBT cell with its origin at x y, flipped upside down if asked
proc hbt {name x y {flip 0}} {
    box values $x $y $x $y
    if {$flip} {
        getcell npn13G2 v child 0 0
    } else {
        getcell npn13G2 child 0 0
    }
    identify $name
}

# place a generated device with its fixed box's lower-left corner at x y
proc place {kind name x y args} {
    global placed
    box values $x $y $x $y
    magic::gencell sg13g2::$kind $name {*}$args
    set placed($name) [list $kind $x $y $args]
}

# read a generated cell's rectangles from its .mag file, in um about its centre
proc mag_rects {def} {
    if {![file exists $def.mag]} {writeall force $def}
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

# find a placed MOS's diffusion strips and gate contacts in layout coordinates
# Returns the strips left to right as {x bottom top}, the gate contact rows' bottom and top
# edges, and the fixed box.
proc mos_shape {name} {
    global placed
    lassign $placed($name) kind x0 y0
    lassign [mag_rects [instance list celldef $name]] fixed rects
    lassign $fixed fx1 fy1 fx2 fy2
    set dx [expr {$x0 - $fx1}]
    set dy [expr {$y0 - $fy1}]
    set strips {}
    set gate_low 1e9
    set gate_high -1e9
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer in {hvndiffc hvpdiffc}} {
            dict set strips [format %.3f [expr {($x1 + $x2) / 2 + $dx}]] [list [expr {$y1 + $dy}] [expr {$y2 + $dy}]]
        } elseif {$layer eq "polycont"} {
            if {$y1 > 0} {
                set gate_high [expr {max($gate_high, $y2 + $dy)}]
            } else {
                set gate_low [expr {min($gate_low, $y1 + $dy)}]
            }
        }
    }
    set list {}
    foreach sx [lsort -real [dict keys $strips]] {
        lappend list [concat $sx [dict get $strips $sx]]
    }
    return [list $list $gate_low $gate_high [list [expr {$fx1 + $dx}] [expr {$fy1 + $dy}] [expr {$fx2 + $dx}] [expr {$fy2 + $dy}]]]
}

# label a net on a patch of top-cell metal
proc tag {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values $x $y $x $y
    label $name c $layer
}

# label a port at a point of top-cell metal on the cell's edge
proc pin {name layer x y index} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}

# tie the substrate to gnd with a ptap strip
proc ptap {x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    rect psd [expr {$left - 0.2}] [expr {$y1 - 0.2}] [expr {$right + 0.2}] [expr {$y2 + 0.2}]
    rect psc $left $y1 $right $y2
    rect metal1 [expr {$left - 0.06}] [expr {$y1 - 0.06}] [expr {$right + 0.06}] [expr {$y2 + 0.06}]
}

set cell_left -95.0
set cell_right 95.0
set cell_top 131.0

# ---------------------------------------------------------------------------------------------
# Switching quad
# ---------------------------------------------------------------------------------------------

# place the quad ABBA over BAAB with a dummy at each end of both rows
# A is Q5 and Q8 (base_p), B is Q6 and Q7 (base_n). The pairs on one emitter node sit
# crossed in two columns of their own half, quad_p left and quad_n right, so Q5 and Q6 share
# one centroid, as do Q7 and Q8. The upper row is flipped upside down, which turns every
# collector to the band between the rows and every base to the quad's outer edges.
set pitch_x 6.3
set quad_low 34.0
set quad_high [expr {$quad_low + 7.16}]
set quad {
    {xqd_1 xq5_1 xq6_1 xq7_1 xq8_1 xqd_2}
    {xqd_3 xq6_2 xq5_2 xq8_2 xq7_2 xqd_4}
}
set terminals {
    xq5 {if_p base_p quad_p} xq6 {if_n base_n quad_p}
    xq7 {if_p base_n quad_n} xq8 {if_n base_p quad_n} xqd {gnd gnd gnd}
}
foreach row $quad y [list $quad_high $quad_low] flip {1 0} {
    set column 0
    foreach name $row {
        set x [expr {($column - 2.5) * $pitch_x}]
        hbt $name $x $y $flip
        set net [dict get $terminals [lindex [split $name _] 0]]
        set quad_cell($column,$flip) [list $name $x $y {*}$net]
        incr column
    }
}

# Collector buses between the rows: if_n low and if_p high, on Metal2 and Metal3
# The buses are narrow and 2.2 um apart, since every fF on an IF node costs gain at the
# 8 GHz pole. A cell whose bus is the near one covers it with a full Metal1 pad; a cell that
# reaches the far bus runs a narrow pad past the near one, left for the lower row and right
# for the upper. Both buses leave the band at its right end, where they climb to TopMetal2
# side by side: if_n beside the dummy, if_p beside the fold capacitor. if_p also reaches the
# left end for its load.
set if_n_bus {35.3 36.5}
set if_p_bus {38.7 39.9}
set if_n_ends {-12.1 19.0}
set if_p_ends {-19.5 24.1}
foreach column {1 2 3 4} {
    foreach flip {0 1} {
        lassign $quad_cell($column,$flip) name x y collector
        set bar [expr {$flip ? [list [expr {$y - 1.25}] [expr {$y - 1.01}]] : [list [expr {$y + 1.01}] [expr {$y + 1.25}]]}]
        set near [expr {$flip ? "if_p" : "if_n"}]
        set bus [expr {$collector eq "if_p" ? $if_p_bus : $if_n_bus}]
        lassign $bus bus_low bus_high
        set low [expr {min($bus_low, [lindex $bar 0])}]
        set high [expr {max($bus_high, [lindex $bar 1])}]
        if {$collector eq $near} {
            rect metal1 [expr {$x - 2.6}] $low [expr {$x + 2.6}] $high
            stack 1 3 [expr {$x - 2.5}] [expr {$bus_low + 0.1}] [expr {$x + 2.5}] [expr {$bus_high - 0.1}]
        } else {
            set side [expr {$flip ? 1 : -1}]
            set inner [expr {$x + $side * 1.8}]
            set outer [expr {$x + $side * 2.6}]
            rect metal1 [expr {$x - $side * 0.925}] {*}[lrange $bar 0 0] $outer {*}[lrange $bar 1 1]
            rect metal1 $inner $low $outer $high
            stack 1 3 [expr {$x + $side * 1.9}] [expr {$bus_low + 0.1}] [expr {$x + $side * 2.5}] [expr {$bus_high - 0.1}]
        }
    }
}
foreach bus [list $if_p_bus $if_n_bus] ends [list $if_p_ends $if_n_ends] {
    lassign $bus low high
    lassign $ends left right
    foreach layer {metal2 metal3} {
        rect $layer $left $low $right $high
    }
}

# Emitter bars to the fold capacitors, quad_p left and quad_n right
# Metal2 joins the two emitter pads of each row in a half; Metal3 and Metal4 carry them over
# the dummy to the capacitor's bottom plate and the sink below it. The bars keep to the pads'
# outer halves, a micron clear of the collector buses.
set fold_cap_inner 25.0
foreach y [list $quad_low $quad_high] flip {0 1} {
    set low [expr {$flip ? $y - 0.06 : $y - 1.05}]
    set high [expr {$flip ? $y + 0.785 : $y + 0.1}]
    twin metal2 -12.3 $low -0.35 $high
    twin_stack 2 3 -12.2 [expr {$low + 0.08}] -0.45 [expr {$high - 0.08}]
    twin_stack 3 4 [expr {-$fold_cap_inner - 3.0}] [expr {$low + 0.08}] -0.45 [expr {$high - 0.08}]
    set e_band($flip) [list $low $high]
}

# widen the bars outward past the quad's base stacks
foreach layer {metal3 metal4} {
    twin $layer -12.8 32.75 [expr {-$fold_cap_inner - 3.0}] 34.0
    twin $layer -12.8 41.2 [expr {-$fold_cap_inner - 3.0}] 43.5
}

# Base feet, risers and buses
# The lower row's bases rise on Metal5 risers from stacks under the row, half a column
# wide. The upper row's bases stack up beside the risers. base_p joins on a Metal4 bus that
# runs up under xclo_p, and base_n on a Metal5 bus that merges into xclo_n.
set riser_low 30.5
set foot_top [expr {$quad_low - 1.02}]
set stack_low [expr {$quad_high + 1.02}]
set stack_top 44.5
set p_bus {44.8 46.8}
set n_bus {47.3 49.0}
set lo_cap_low 49.6
foreach column {1 2 3 4} {
    set side [expr {$column <= 2 ? -1 : 1}]
    lassign $quad_cell($column,0) name x y collector base
    set riser_inner [expr {$x + $side * 0.4}]
    set riser_outer [expr {$x + $side * 3.0}]

    # lower row foot and riser
    rect metal1 [expr {$x - $side * 0.975}] $riser_low $riser_outer $foot_top
    stack 1 5 [expr {$x + $side * 0.5}] [expr {$riser_low + 0.1}] [expr {$x + $side * 2.9}] [expr {$foot_top - 0.4}]
    set riser_top [expr {$base eq "base_p" ? [lindex $p_bus 1] : [lindex $n_bus 1]}]
    rect metal5 $riser_inner $riser_low $riser_outer $riser_top
    if {$base eq "base_p"} {
        via 4 [expr {$x + $side * 0.5}] [expr {[lindex $p_bus 0] + 0.1}] [expr {$x + $side * 2.9}] [expr {[lindex $p_bus 1] - 0.1}]
    }

    # upper row stack on the other half of the column
    lassign $quad_cell($column,1) name x y collector base
    set top [expr {$base eq "base_p" ? 4 : 5}]
    rect metal1 [expr {$x + $side * 0.975}] $stack_low [expr {$x - $side * 3.0}] $stack_top
    stack 1 $top [expr {$x - $side * 0.5}] [expr {$stack_low + 0.15}] [expr {$x - $side * 2.9}] [expr {$stack_top - 0.1}]
    if {$base eq "base_p"} {
        rect metal4 [expr {$x - $side * 0.44}] [expr {$stack_low + 0.09}] [expr {$x - $side * 2.96}] [lindex $p_bus 1]
    }
    if {$base eq "base_n"} {
        rect metal5 [expr {$x - $side * 0.4}] $stack_low [expr {$x - $side * 3.0}] [lindex $n_bus 1]
    }
}

# join the base_n stacks of the upper row's inner cells
rect metal1 -2.0 $stack_low 2.0 $stack_top
stack 1 5 -0.55 [expr {$stack_low + 0.15}] 0.55 [expr {$stack_top - 0.1}]

# base_p bus on Metal4, up under xclo_p to a wide via field
rect metal4 -12.45 [lindex $p_bus 0] 12.45 [lindex $p_bus 1]
rect metal4 -16.9 [lindex $p_bus 0] -3.1 [expr {$lo_cap_low + 4.0}]
via 4 -16.5 [expr {$lo_cap_low + 0.6}] -3.5 [expr {$lo_cap_low + 3.8}]

# base_n bus on Metal5, merged into xclo_n
rect metal5 -12.45 [lindex $n_bus 0] 12.45 [lindex $n_bus 1]
rect metal5 2.9 [lindex $n_bus 0] 12.45 [expr {$lo_cap_low + 1.0}]

# LO coupling capacitors above the quad
set lo_size 13.0
set lo_plate [expr {$lo_size + 1.2}]
place cap_cmim xclo_p -17.1 $lo_cap_low w $lo_size l $lo_size
place cap_cmim xclo_n 2.9 $lo_cap_low w $lo_size l $lo_size

puts "quad drawn"

# ---------------------------------------------------------------------------------------------
# gm pair
# ---------------------------------------------------------------------------------------------

# place the gm pair in four rows of five, A B B A from the top, A being Q3 (p side)
# Both sides share their centroid, and each row's strips run to its side's spines: p left,
# n right.
set gm_rows {26.93 20.22 13.51 6.80}
set gm_sides {p n n p}
set count(p) 0
set count(n) 0
foreach y $gm_rows side $gm_sides {
    for {set column 0} {$column < 5} {incr column} {
        incr count($side)
        set device [expr {$side eq "p" ? "xq3" : "xq4"}]
        hbt ${device}_$count($side) [expr {($column - 2) * $pitch_x}] $y
    }
}

set strip_left -15.45
set strip_right 15.45
set spine_inner 16.2
set spine_outer 18.6
foreach y $gm_rows side $gm_sides {
    set left [expr {$side eq "p" ? -$spine_inner - 0.01 : $strip_left}]
    set right [expr {$side eq "p" ? $strip_right : $spine_inner + 0.01}]

    # collectors: a thin Metal1 strip over the bars and one stack per cell up to TopMetal1
    rect metal1 $strip_left [expr {$y + 1.01}] $strip_right [expr {$y + 1.55}]
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {($column - 2) * $pitch_x}]
        rect metal1 [expr {$x - 1.2}] [expr {$y + 1.01}] [expr {$x + 1.2}] [expr {$y + 3.05}]
        stack 1 5 [expr {$x - 1.1}] [expr {$y + 1.35}] [expr {$x + 1.1}] [expr {$y + 2.95}]
        via 5 [expr {$x - 1.1}] [expr {$y + 1.45}] [expr {$x + 1.1}] [expr {$y + 2.85}]
    }

    # emitters: the pads joined on Metal2 and run to the emitter spine
    rect metal2 $left [expr {$y - 0.785}] $right [expr {$y + 0.77}]

    # bases: Metal1 strips under the bars, with Metal2 on their lower half
    # Metal2 kept half a micron clear of the emitter strips holds the rf-to-emitter coupling down.
    rect metal1 $strip_left [expr {$y - 1.9}] $strip_right [expr {$y - 1.02}]
    rect metal2 $strip_left [expr {$y - 1.9}] $strip_right [expr {$y - 1.4}]
    via 1 [expr {$strip_left + 0.1}] [expr {$y - 1.84}] [expr {$strip_right - 0.1}] [expr {$y - 1.46}]
}

# TopMetal1 fingers: p rows 0 and 3 joined on the left, n rows 1 and 2 on the right
lassign $gm_rows row0 row1 row2 row3
foreach y $gm_rows side $gm_sides {
    set x1 [expr {$side eq "p" ? ($y == $row0 ? -26.5 : -19.5) : -15.0}]
    set x2 [expr {$side eq "p" ? 15.0 : 19.5}]
    rect metal6 $x1 [expr {$y + 1.05}] $x2 [expr {$y + 3.25}]
}
rect metal6 -19.5 [expr {$row3 + 1.05}] -17.5 [expr {$row0 + 3.25}]
rect metal6 17.5 [expr {$row2 + 1.05}] 19.5 [expr {$row0 + 3.25}]
rect metal6 17.5 [expr {$row0 + 1.05}] 26.5 [expr {$row0 + 3.25}]

# emitter spines on Metal2 and Metal3
foreach side {p n} sign {-1 1} rows [list [list $row0 $row3] [list $row1 $row2]] {
    set x1 [expr {$sign * $spine_inner}]
    set x2 [expr {$sign * $spine_outer}]
    lassign $rows upper lower
    rect metal2 $x1 [expr {$lower - 0.785}] $x2 [expr {$upper + 0.77}]
    rect metal3 $x1 [expr {$lower - 0.76}] $x2 [expr {$upper + 0.75}]
    stack 2 3 [expr {$x1 + $sign * 0.1}] [expr {$lower - 0.7}] [expr {$x2 - $sign * 0.1}] [expr {$upper + 0.69}]
}

# rf straps on Metal3 and Metal4 over the array's column gaps, rf_p left and rf_n right
# Each side's two straps pick up its rows' base strips and come down to a Metal2 plate that
# runs to its port below the array.
set strap_half 1.25
foreach side {p n} sign {-1 1} rows [list [list $row0 $row3] [list $row1 $row2]] {
    lassign $rows upper lower
    foreach xs [list [expr {$sign * 3.15}] [expr {$sign * 9.45}]] {
        set x1 [expr {$xs - $strap_half}]
        set x2 [expr {$xs + $strap_half}]
        rect metal3 $x1 3.5 $x2 [expr {$upper - 1.03}]
        rect metal4 $x1 4.0 $x2 [expr {$upper - 1.03}]
        foreach y $rows {
            stack 2 4 [expr {$x1 + 0.1}] [expr {$y - 1.84}] [expr {$x2 - 0.1}] [expr {$y - 1.09}]
        }
        via 2 [expr {$x1 + 0.1}] 3.6 [expr {$x2 - 0.1}] [expr {$side eq "p" ? 4.7 : 4.15}]
    }
}
rect metal2 -15.0 0.0 -1.0 [expr {$row3 - 1.4}]
rect metal2 1.0 0.0 15.0 4.25

# Via2 over both plates, on Metal3 under the straps' feet
# rf_n's plate must stay under row 3's base strip, so the straps alone leave it too few cuts.
foreach sign {-1 1} {
    via 2 [expr {$sign * 1.1}] 1.6 [expr {$sign * 14.9}] 4.15
}

puts "gm pair drawn"

# ---------------------------------------------------------------------------------------------
# MOS wiring
# ---------------------------------------------------------------------------------------------

# wire a placed MOS: Via1 and Metal2 up every strip, Metal3 over the drains and sources
# Strips alternate drain, source, drain from the left. Drains are joined by a Metal3 plate over
# their band and sources by a Metal3 strap over theirs, so the two bands must not overlap.
# The gate contacts of the top row are joined by a Metal1 bar run up past the ring, which has
# no contacts along its top. Returns drain plate, source strap and gate bar boxes.
proc mos_wire {name drain_band source_band {gate_side top}} {
    lassign [mos_shape $name] strips gate_low gate_high fixed
    lassign $fixed fx1 fy1 fx2 fy2
    set drains {}
    set sources {}
    set index 0
    foreach strip $strips {
        lassign $strip sx sy1 sy2
        set band [expr {$index % 2 ? $source_band : $drain_band}]
        lassign $band b1 b2
        set b1 [expr {max($b1, $sy1 + 0.08)}]
        set b2 [expr {min($b2, $sy2 - 0.08)}]
        via 1 [expr {$sx - 0.1}] $b1 [expr {$sx + 0.1}] $b2
        rect metal2 [expr {$sx - 0.15}] [expr {$b1 - 0.06}] [expr {$sx + 0.15}] [expr {$b2 + 0.06}]
        via 2 [expr {$sx - 0.1}] $b1 [expr {$sx + 0.1}] $b2
        if {$index % 2} {lappend sources $sx} else {lappend drains $sx}
        incr index
    }
    lassign [lindex $strips 0] first sy1 sy2
    lassign $drain_band d1 d2
    set d1 [expr {max($d1, $sy1 + 0.08) - 0.06}]
    set d2 [expr {min($d2, $sy2 - 0.08) + 0.06}]
    set drain_box [list [expr {[lindex $drains 0] - 0.2}] $d1 [expr {[lindex $drains end] + 0.2}] $d2]
    rect metal3 {*}$drain_box
    set source_box {}
    if {[llength $sources]} {
        lassign $source_band s1 s2
        set s1 [expr {max($s1, $sy1 + 0.08) - 0.06}]
        set s2 [expr {min($s2, $sy2 - 0.08) + 0.06}]
        set source_box [list [expr {[lindex $sources 0] - 0.2}] $s1 [expr {[lindex $sources end] + 0.2}] $s2]
        rect metal3 {*}$source_box
    }
    set gx1 [expr {min([lindex $strips 0 0] + 0.3, ($fx1 + $fx2) / 2 - 0.3)}]
    set gx2 [expr {max([lindex $strips end 0] - 0.3, ($fx1 + $fx2) / 2 + 0.3)}]
    if {$gate_side eq "top"} {
        set gate_box [list $gx1 [expr {$gate_high - 0.16}] $gx2 [expr {$fy2 + 0.55}]]
    } else {
        set gate_box [list $gx1 [expr {$fy1 - 0.55}] $gx2 [expr {$gate_low + 0.16}]]
    }
    rect metal1 {*}$gate_box
    return [list $drain_box $source_box $gate_box $fixed]
}

# tie a MOS's guard ring to a Metal1 bar outside its left edge
proc ring_tie {fixed x1} {
    lassign $fixed fx1 fy1 fx2 fy2
    rect metal1 $x1 [expr {$fy1 - 0.08}] [expr {$fx1 + 0.08}] [expr {$fy2 - 0.3}]
}

# ---------------------------------------------------------------------------------------------
# Fold capacitors and quad sinks
# ---------------------------------------------------------------------------------------------

# place the fold capacitors beside the quad, their bottom plates on the quad emitters
set fold_size 26.0
set fold_plate [expr {$fold_size + 1.2}]
set fold_low 23.0
set fold_high [expr {$fold_low + $fold_plate}]
set fold_outer [expr {$fold_cap_inner + $fold_plate}]
place cap_cmim xcfold_p [expr {-$fold_outer}] $fold_low w $fold_size l $fold_size
place cap_cmim xcfold_n $fold_cap_inner $fold_low w $fold_size l $fold_size

# place each quad sink under its fold capacitor as two halves of 22 fingers
# Under the bottom plate the sink's drains reach the quad emitters on Metal3 and Metal4 with
# no route of their own, and Via4 joins them to the plate over the whole drain field. The
# contacts cover 30% of each strip, which takes the Metal1 beside the gates off the quad
# nodes. Most of that length goes to the drains' vias, the sources keeping one row. The two
# bands stand 0.4 um apart, so the Metal3 of the drain plate, 2.1 um wide, keeps 0.28 um from
# the source strap beside it, where the kit asks 0.24 um beside a line wider than 0.39 um.
set sink_width 20.38
set sink_halves {23.6 37.4}
set sink_inner 28.62
foreach side {p n} sign {-1 1} {
    set index 0
    foreach y0 $sink_halves e_flip {0 1} {
        incr index
        set name xmsink_${side}_$index
        set x0 [expr {$sign < 0 ? -$sink_inner - $sink_width : $sink_inner}]
        place sg13_hv_nmos $name $x0 $y0 w 10 l 0.5 nf 22 diffcov 30 guard 1 conn_gates 1 viagate 0 viadrn 0 viasrc 0 gtc 0 full_metal 0
        set yc [expr {$y0 + 5.59}]
        if {$e_flip} {
            set drain_band [list [expr {$yc - 1.5}] [expr {$yc + 0.6}]]
            set source_band [list [expr {$yc + 1.0}] [expr {$yc + 1.5}]]
        } else {
            set drain_band [list [expr {$yc - 0.6}] [expr {$yc + 1.5}]]
            set source_band [list [expr {$yc - 1.5}] [expr {$yc - 1.0}]]
        }
        lassign [mos_wire $name $drain_band $source_band] drain source gate fixed
        set sink_box($side,$index) [list $drain $source $gate $fixed]

        # drain field up to the plate, joined to the quad's emitter bar
        lassign $drain dx1 dy1 dx2 dy2
        rect metal4 $dx1 $dy1 $dx2 $dy2
        stack 3 5 [expr {$dx1 + 0.1}] [expr {$dy1 + 0.1}] [expr {$dx2 - 0.1}] [expr {$dy2 - 0.1}]
        lassign $e_band($e_flip) e1 e2
        set far [expr {$sign * ($sink_inner + 3.0)}]
        rect metal3 $far $e1 [expr {$sign * 0.45}] $e2
        rect metal4 $far $e1 [expr {$sign * 0.45}] $e2
        if {!$e_flip} {
            set near [expr {$sign < 0 ? $dx2 : $dx1}]
            rect metal3 $near $dy1 $far $e2
            rect metal4 $near $dy1 $far $e2
        }
    }
}

# ---------------------------------------------------------------------------------------------
# Degeneration, gm emitters and rf feeds
# ---------------------------------------------------------------------------------------------

# place the degeneration beside the emitter spines, emitter end up
set deg_w 2.0
set deg_l 28.57
set deg_low 1.6
set deg_x 21.3
place rsil xrdeg_p [expr {-$deg_x - $deg_w}] $deg_low w $deg_w l $deg_l bar 0 guard 0 vias 0
place rsil xrdeg_n $deg_x $deg_low w $deg_w l $deg_l bar 0 guard 0 vias 0
set deg_top [expr {$deg_low + $deg_l + 0.7}]

# emitter pads over the resistors' top ends, joined to the emitter spines
# Every emitter current leaves Metal2 through this one Via1 field.
foreach sign {-1 1} {
    set inner [expr {$sign * 20.0}]
    set outer [expr {$sign * 24.6}]
    rect metal1 $outer [expr {$deg_top - 0.37}] $inner 33.6
    via 1 [expr {$outer - $sign * 0.1}] [expr {$deg_top - 0.17}] [expr {$inner + $sign * 0.1}] 33.5
    rect metal2 [expr {$outer}] 27.0 [expr {$sign * $spine_inner}] 32.4
    rect metal2 [expr {$sign * $spine_outer}] 20.0 [expr {$sign * $spine_inner}] 32.4
    rect metal3 [expr {$sign * $spine_outer}] 20.0 [expr {$sign * $spine_inner}] 32.4
}

# bottom ends of the degeneration up to the tail bus on Metal4
set tail_bus {1.5 3.0}
foreach sign {-1 1} {
    set x1 [expr {$sign * $deg_x}]
    set x2 [expr {$sign * ($deg_x + $deg_w)}]
    rect metal1 $x1 1.5 $x2 2.5
    stack 1 4 [expr {$x1 + $sign * 0.1}] 1.6 [expr {$x2 - $sign * 0.1}] 2.4
    rect metal4 $x1 1.54 $x2 [lindex $tail_bus 1]
}

# ptaps beside the gm array, with Metal1 run up to tie the quad's dummies
foreach sign {-1 1} {
    ptap [expr {$sign * 16.5}] 3.6 [expr {$sign * 17.0}] 29.0
    rect metal1 [expr {$sign * 16.44}] 28.9 [expr {$sign * 17.06}] 42.5
}

# dummies' pins to the ptap columns
foreach column {0 5} sign {-1 1} {
    foreach flip {0 1} {
        lassign $quad_cell($column,$flip) name x y
        set edge [expr {$sign * 16.44}]
        set c [expr {$flip ? [list [expr {$y - 1.25}] [expr {$y - 1.01}]] : [list [expr {$y + 1.01}] [expr {$y + 1.25}]]}]
        set b [expr {$flip ? [list [expr {$y + 1.02}] [expr {$y + 1.26}]] : [list [expr {$y - 1.26}] [expr {$y - 1.02}]]}]
        rect metal1 $x {*}[lrange $c 0 0] $edge {*}[lrange $c 1 1]
        rect metal1 $x {*}[lrange $b 0 0] $edge {*}[lrange $b 1 1]
        rect metal1 $x [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
    }
}

# ---------------------------------------------------------------------------------------------
# IF and LO exits
# ---------------------------------------------------------------------------------------------

# IF exits at the band's right end
# if_n's stack covers its bus beside the dummy, and its TopMetal1 reaches down over an emitter
# bar to give TopVia2 room for two rows of cuts. if_p's covers the band beside the fold
# capacitor, where TopMetal1 must keep its distance from the capacitor's top plate. The runs
# lie 9 um apart, beyond the extraction's reach for coupling.
set if_n_stack {13.5 19.0 35.3 37.4}
set if_p_stack {20.5 24.1 35.3 39.9}
set if_n_top {13.45 19.55 31.95 37.45}
set if_p_top {21.8 24.1 35.3 46.9}
set if_n_riser {17.55 19.55}
set if_p_riser {21.8 24.1}
set if_n_run {62.5 64.5}
set if_p_run {51.5 53.5}

# stack if_n up to TopMetal2 and run it to the right edge
lassign $if_n_stack x1 x2 y1 y2
rect metal2 $x1 $y1 $x2 $y2
stack 2 5 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
rect metal5 $x1 34.3 $x2 $y2
via 5 [expr {$x1 + 0.2}] 34.5 [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
lassign $if_n_top x1 x2 y1 y2
rect metal6 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] $y2
via 6 $x1 $y1 $x2 $y2
lassign $if_n_riser r1 r2
lassign $if_n_run y1 y2
rect metal7 $r1 [lindex $if_n_top 2] $r2 $y2
rect metal7 $r1 $y1 $cell_right $y2

# stack if_p up to TopMetal2 and run it to the right edge
lassign $if_p_stack x1 x2 y1 y2
rect metal2 $x1 $y1 $x2 $y2
stack 2 5 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
lassign $if_p_top x1 x2 y1 y2
via 5 [expr {$x1 + 0.35}] [expr {$y1 + 0.2}] [expr {$x2 - 0.35}] [expr {[lindex $if_p_stack 3] - 0.2}]
rect metal6 $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.1}]
via 6 $x1 $y1 $x2 $y2
lassign $if_p_riser r1 r2
lassign $if_p_run y1 y2
rect metal7 $r1 [lindex $if_p_top 2] $r2 $y2
rect metal7 $r1 $y1 $cell_right $y2

# tap the loads: if_p's at the bus's left end, if_n's on a Metal1 strip down across if_p's bus
rect metal1 -19.5 [lindex $if_p_bus 0] -17.5 44.7
rect metal2 -19.5 [lindex $if_p_bus 0] -17.5 41.0
via 1 -19.4 [expr {[lindex $if_p_bus 0] + 0.1}] -17.6 40.9
rect metal1 17.5 [lindex $if_n_stack 2] 19.5 44.7
via 1 17.6 [expr {[lindex $if_n_stack 2] + 0.1}] 19.4 [expr {[lindex $if_n_stack 3] - 0.1}]

# LO feeds from the capacitors' top plates straight up to the LO buffer on TopMetal2
# TopVia2 covers the whole plate, so the feed leaves it with the current spread over its
# width. TopMetal2 keeps the feed further from the supply planes than TopMetal1 would.
set lo_mim_low [expr {$lo_cap_low + 0.6}]
set lo_mim_high [expr {$lo_mim_low + $lo_size}]
foreach sign {-1 1} {
    via 6 [expr {$sign * 3.6}] $lo_mim_low [expr {$sign * 14.5}] $lo_mim_high
    rect metal7 [expr {$sign * 7.5}] $lo_mim_high [expr {$sign * 12.5}] $cell_top
}

# fold ports from the capacitors' top plates out to the cell's sides
set fold_port {29.5 34.5}
foreach sign {-1 1} {
    rect metal6 [expr {$sign * ($fold_outer - 1.2)}] [lindex $fold_port 0] [expr {$sign * $cell_right}] [lindex $fold_port 1]
}

# ---------------------------------------------------------------------------------------------
# Bias parts around the signal core
# ---------------------------------------------------------------------------------------------

set nmos_opts {guard 1 conn_gates 1 viagate 0 viadrn 0 viasrc 0 gtc 0 full_metal 0}
set gate_low {guard 1 conn_gates 1 viagate 0 viadrn 0 viasrc 0 gtc 1 gbc 0 full_metal 0}

# contact centre of an rsil end, bottom or top as drawn, left or right once laid flat
proc rsil_end {name end} {
    global placed
    lassign $placed($name) kind x0 y0 args
    set w [dict get $args w]
    set l [dict get $args l]
    switch $end {
        bottom {return [list [expr {$x0 + $w / 2}] [expr {$y0 + 0.15}]]}
        top {return [list [expr {$x0 + $w / 2}] [expr {$y0 + $l + 0.55}]]}
        left {return [list [expr {$x0 + 0.15}] [expr {$y0 + $w / 2}]]}
        right {return [list [expr {$x0 + $l + 0.55}] [expr {$y0 + $w / 2}]]}
    }
}

# Metal1 over one rsil end, reaching a level beyond it
proc rsil_pad {name end {reach ""}} {
    global placed
    lassign $placed($name) kind x0 y0 args
    set w [dict get $args w]
    lassign [rsil_end $name $end] x y
    if {$reach eq ""} {
        set reach [expr {$end in {bottom top} ? $y : $x}]
    }
    switch $end {
        bottom {rect metal1 $x0 [expr {min($y - 0.25, $reach)}] [expr {$x0 + $w}] [expr {$y + 0.25}]}
        top {rect metal1 $x0 [expr {$y - 0.25}] [expr {$x0 + $w}] [expr {max($y + 0.25, $reach)}]}
        left {rect metal1 [expr {min($x - 0.25, $reach)}] $y0 [expr {$x + 0.25}] [expr {$y0 + $w}]}
        right {rect metal1 [expr {$x - 0.25}] $y0 [expr {max($x + 0.25, $reach)}] [expr {$y0 + $w}]}
    }
}

# join two neighbouring rsil segments at one end with Metal1
proc rsil_join {a b end} {
    lassign [rsil_end $a $end] xa ya
    lassign [rsil_end $b $end] xb yb
    switch $end {
        top {
            set level [expr {max($ya, $yb) + 0.35}]
            rsil_pad $a top $level
            rsil_pad $b top $level
            rect metal1 [expr {min($xa, $xb) - 0.25}] [expr {$level - 0.5}] [expr {max($xa, $xb) + 0.25}] $level
        }
        bottom {
            set level [expr {min($ya, $yb) - 0.35}]
            rsil_pad $a bottom $level
            rsil_pad $b bottom $level
            rect metal1 [expr {min($xa, $xb) - 0.25}] $level [expr {max($xa, $xb) + 0.25}] [expr {$level + 0.5}]
        }
        left - right {
            set dx [expr {$end eq "left" ? -0.35 : 0.35}]
            set level [expr {$end eq "left" ? min($xa, $xb) + $dx : max($xa, $xb) + $dx}]
            rsil_pad $a $end $level
            rsil_pad $b $end $level
            rect metal1 [expr {$level - 0.25}] [expr {min($ya, $yb)}] [expr {$level + 0.25}] [expr {max($ya, $yb)}]
        }
    }
}

# place a bank of straight rsil segments and join them end to end, the first free end as given
proc rsil_bank {names lengths x0 y0 pitch w first_free} {
    set index 0
    foreach name $names length $lengths {
        place rsil $name [expr {$x0 + $index * $pitch}] $y0 w $w l $length bar 0 guard 0 vias 0
        incr index
    }
    set other [expr {$first_free eq "top" ? "bottom" : "top"}]
    for {set i 0} {$i < [llength $names] - 1} {incr i} {
        rsil_join [lindex $names $i] [lindex $names [expr {$i + 1}]] [expr {$i % 2 ? $first_free : $other}]
    }
}

# rotate a placed rsil to run along x, its lower-left corner kept
proc lay_flat {name} {
    global placed
    select cell $name
    rotate 90
    select clear
}

# gm tail as four quarters of 20 fingers below the fold capacitors' inner corners
foreach name {xmtail_1 xmtail_2 xmtail_3 xmtail_4} x0 {-54.2 -85.4 25.58 56.78} {
    place sg13_hv_nmos $name $x0 0.5 w 20 l 1 nf 20 {*}$nmos_opts
    set tail($name) [mos_wire $name {1.66 14.5} {16.0 21.02}]
}
place cap_cmim xcgate -83.0 0.5 w 20 l 20

# gm base divider, its diode and capacitor in the left column
# The chain's vcc end is at the top and its gnd end at the bottom, so vb_gm and vb_diode
# come out at the bottom and vb_cas at the top.
set vb_names {}
foreach {group number} {xrvb_top 3 xrvb_mid 3 xrvb_bottom 7 xrvb_load 8} {
    for {set i 1} {$i <= $number} {incr i} {lappend vb_names ${group}_$i}
}
set vb_lengths [concat [lrepeat 3 42.34] [lrepeat 3 44.775] [lrepeat 7 45.0] [lrepeat 8 43.955]]
rsil_bank $vb_names $vb_lengths -93.5 25.0 1.2 0.5 top
hbt xqvb -78.2 76.0
place cap_cmim xcvb -94.6 40.0 w 30 l 30

# reference and turnaround NMOS column
place sg13_hv_nmos xmref_cas -66.6 33.5 w 10 l 1 nf 4 {*}$nmos_opts
place sg13_hv_nmos xmref -66.6 46.5 w 10 l 1 nf 8 {*}$nmos_opts
place sg13_hv_nmos xmturn -66.6 59.5 w 10 l 1 nf 8 {*}$nmos_opts
lassign [mos_wire xmref_cas {34.16 38.0} {39.5 44.02}] ref_cas_d ref_cas_s ref_cas_g ref_cas_f
lassign [mos_wire xmref {47.16 51.0} {52.5 57.02}] ref_d ref_s ref_g ref_f
lassign [mos_wire xmturn {64.5 70.02} {60.16 63.5}] turn_d turn_s turn_g turn_f

# quad base reference divider, its transistor and capacitor in the right column
# vquad is the chain's top end and gnd its bottom end; quad_mb comes out at the top and
# quad_me at the bottom.
set quad_names {}
foreach {group number} {xrquad_ref_top 6 xrquad_ref_bottom 25 xrquad_ref_ptat 2} {
    for {set i 1} {$i <= $number} {incr i} {lappend quad_names ${group}_$i}
}
set quad_lengths [concat [lrepeat 6 44.385] [lrepeat 25 44.435] [lrepeat 2 32.58]]
rsil_bank $quad_names $quad_lengths 65.5 25.0 0.86 0.5 top
place cap_cmim xcvquad 66.0 40.0 w 26 l 26
hbt xqquad_ref 62.5 76.5

# sink reference and start-up hold beside xclo_p
place sg13_hv_nmos xmsink_ref -50.0 52.5 w 10 l 0.5 nf 2 {*}$nmos_opts
place sg13_hv_nmos xmhold -45.5 52.5 w 10 l 0.5 nf 1 {*}$nmos_opts
place sg13_hv_nmos xmhold_sense -41.5 52.5 w 4 l 1 nf 1 {*}$nmos_opts
place sg13_hv_pmos xmhold_load -36.0 55.0 w 1 l 4 nf 1 {*}$nmos_opts
lassign [mos_wire xmsink_ref {58.5 63.02} {53.16 57.0}] sink_ref_d sink_ref_s sink_ref_g sink_ref_f
lassign [mos_wire xmhold {58.5 63.02} {53.16 57.0}] hold_d hold_s hold_g hold_f
lassign [mos_wire xmhold_sense {55.3 57.02} {53.16 54.8}] sense_d sense_s sense_g sense_f
lassign [mos_wire xmhold_load {55.0 57.0} {55.0 57.0}] load_d load_s load_g load_f

# quad base feeds, flat above the LO capacitors' outer corners, both ends toward the capacitor
foreach side {p n} sign {-1 1} {
    set names {}
    for {set i 1} {$i <= 4} {incr i} {
        set name xrbase_${side}_$i
        place rsil $name [expr {$sign < 0 ? -54.0 : 18.2}] [expr {75.0 + ($i - 1) * 1.2}] w 0.5 l 35.095 bar 0 guard 0 vias 0
        lay_flat $name
        lappend names $name
    }
    set near [expr {$sign < 0 ? "right" : "left"}]
    set far [expr {$sign < 0 ? "left" : "right"}]
    rsil_join [lindex $names 0] [lindex $names 1] $far
    rsil_join [lindex $names 1] [lindex $names 2] $near
    rsil_join [lindex $names 2] [lindex $names 3] $far
}

# IF loads upright in the gaps between the quad and the fold capacitors, above the dummies
# Three segments put the IF end at the bottom, over the band's exit, and the vcc end at the top.
set load_l 20.277
set load_low 45.4
foreach side {p n} sign {-1 1} {
    foreach index {3 2 1} offset {0.0 2.2 4.4} {
        set left [expr {17.78 + $offset}]
        set x0 [expr {$sign > 0 ? $left : -$left - 1.5}]
        place rsil xrl_${side}_$index $x0 $load_low w 1.5 l $load_l bar 0 guard 0 vias 0
    }
    rsil_join xrl_${side}_3 xrl_${side}_2 top
    rsil_join xrl_${side}_2 xrl_${side}_1 bottom
}

# PMOS mirror in two rows along the top, with the turnaround cascode at the left
# The lower row's gates are at its top and the upper row's at its bottom, so gate_p runs
# once between them.
place sg13_hv_nmos xmturn_cas -93.5 83.5 w 20 l 1 nf 20 {*}$gate_low
place sg13_hv_pmos xmpquad_1 -62.0 83.5 w 20 l 4 nf 10 {*}$nmos_opts
place sg13_hv_pmos xmpquad_2 -14.78 83.5 w 20 l 4 nf 10 {*}$nmos_opts
place sg13_hv_pmos xmpsink 32.44 83.5 w 20 l 4 nf 10 {*}$nmos_opts
place sg13_hv_pmos xmpref_1 -93.5 109.0 w 20 l 4 nf 10 {*}$gate_low
place sg13_hv_pmos xmpref_2 -46.28 109.0 w 20 l 4 nf 10 {*}$gate_low
place sg13_hv_pmos xmpref_cas 0.94 109.0 w 20 l 1 nf 20 {*}$gate_low
lassign [mos_wire xmturn_cas {90.0 104.02} {84.16 88.0} bottom] turn_cas_d turn_cas_s turn_cas_g turn_cas_f
foreach name {xmpquad_1 xmpquad_2 xmpsink} {
    set prow($name) [mos_wire $name {90.0 104.02} {84.16 88.0}]
}
foreach name {xmpref_1 xmpref_2} {
    set prow($name) [mos_wire $name {120.0 129.52} {109.66 118.0} bottom]
}
set prow(xmpref_cas) [mos_wire xmpref_cas {109.66 118.0} {120.0 129.52} bottom]

puts "bias parts placed"

# ---------------------------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------------------------

# gnd: Metal1 along the bottom and up both sides, Metal5 over the PMOS rows
rect metal1 $cell_left 0.0 $cell_right 0.18
rect metal3 $cell_left 0.0 $cell_right 0.9
rect metal3 -94.9 0.0 -94.1 104.4
rect metal3 94.1 0.0 94.9 81.86
foreach y {2.0 30.0 60.0 90.0 101.0} {stack 1 3 -94.85 $y -94.15 [expr {$y + 1.0}]}
foreach y {2.0 30.0 60.0} {stack 1 3 94.15 $y 94.85 [expr {$y + 1.0}]}
stack 3 5 94.15 81.0 94.85 81.8
rect metal5 93.5 81.0 94.9 82.4
foreach sign {-1 1} {
    rect metal5 [expr {$sign * 87.0}] 0.0 [expr {$sign * 94.9}] [expr {[lindex $fold_port 0] - 2.0}]
    rect metal5 [expr {$sign * 87.0}] [expr {[lindex $fold_port 1] + 2.0}] [expr {$sign * 94.9}] 82.3
    foreach y {10.0 50.0} {stack 3 5 [expr {$sign * 94.15}] $y [expr {$sign * 94.85}] [expr {$y + 1.5}]}
}
rect metal1 -94.9 0.0 -94.1 104.4
rect metal1 94.1 0.0 94.9 82.8
rect metal1 -94.1 84.0 -93.42 104.3
rect metal5 -94.9 82.3 93.8 105.0
rect metal5 -94.9 108.6 93.8 130.9
rect metal5 -94.9 105.0 -93.9 108.6
stack 1 5 -94.85 101.0 -94.15 104.3

# vcc: Metal1 along the top over the upper row's ring, Metal4 under the gnd planes
rect metal1 $cell_left 130.5 $cell_right $cell_top
rect metal4 -93.4 82.3 94.5 105.0
rect metal4 -93.4 108.6 94.5 130.9
rect metal4 93.5 105.0 94.5 108.6
stack 1 4 92.0 130.56 93.4 130.9
foreach x {-47.98 -0.76} {
    stack 1 4 $x 112.0 [expr {$x + 1.0}] 116.0
    rect metal1 [expr {$x - 0.7}] 112.0 [expr {$x + 1.7}] 113.0
}

# tail quarters: sources to gnd between each pair, gates joined across the gap
foreach pair {{xmtail_2 xmtail_1} {xmtail_3 xmtail_4}} {
    lassign $pair left right
    lassign [lindex $tail($left) 3] lx1 ly1 lx2 ly2
    lassign [lindex $tail($right) 3] rx1 ry1 rx2 ry2
    rect metal1 [expr {$lx2 + 0.08}] 0.0 [expr {$rx1 - 0.08}] 20.9
    stack 1 3 [expr {$lx2 + 0.5}] 16.0 [expr {$rx1 - 0.5}] 20.8
    stack 1 3 [expr {$lx2 + 0.5}] 0.1 [expr {$rx1 - 0.5}] 0.75
    lassign [lindex $tail($left) 1] sx1 sy1 sx2 sy2
    rect metal3 $sx1 $sy1 [expr {$rx1 - 0.5}] $sy2
    lassign [lindex $tail($right) 1] sx1 sy1 sx2 sy2
    rect metal3 [expr {$lx2 + 0.5}] $sy1 $sx2 $sy2
    lassign [lindex $tail($left) 2] g1 g2 g3 g4
    lassign [lindex $tail($right) 2] h1 h2 h3 h4
    via 1 [expr {$g3 - 0.7}] [expr {$g2 + 0.12}] [expr {$g3 - 0.1}] [expr {$g4 - 0.1}]
    via 1 [expr {$h1 + 0.1}] [expr {$h2 + 0.12}] [expr {$h1 + 0.7}] [expr {$g4 - 0.1}]
    rect metal2 [expr {$g3 - 0.76}] [expr {$g2 + 0.06}] [expr {$h1 + 0.76}] [expr {$g4 - 0.04}]
}

# outer tail quarters' sources straight to the side gnd columns
lassign [lindex $tail(xmtail_2) 1] sx1 sy1 sx2 sy2
rect metal3 -94.9 $sy1 $sx2 $sy2
lassign [lindex $tail(xmtail_4) 1] sx1 sy1 sx2 sy2
rect metal3 $sx1 $sy1 94.9 $sy2

# tail drains on the tail bus, which crosses under the gm array on Metal5
# Metal5 keeps the crossing further from the rf plates than Metal4 would.
lassign $tail_bus b1 b2
foreach sign {-1 1} {
    rect metal4 [expr {$sign * 84.9}] $b1 [expr {$sign * 17.0}] $b2
    via 4 [expr {$sign * 17.1}] [expr {$b1 + 0.1}] [expr {$sign * 20.4}] [expr {$b2 - 0.1}]
}
rect metal5 -20.5 $b1 20.5 $b2
foreach name {xmtail_1 xmtail_2 xmtail_3 xmtail_4} {
    lassign [lindex $tail($name) 0] dx1 dy1 dx2 dy2
    via 3 [expr {$dx1 + 0.1}] [expr {[lindex $tail_bus 0] + 0.1}] [expr {$dx2 - 0.1}] [expr {[lindex $tail_bus 1] - 0.1}]
}

# xcgate bottom plate to gnd
rect metal5 -87.5 5.0 -82.9 8.0
stack 1 5 -87.4 5.1 -86.1 7.9
rect metal1 -87.46 0.0 -86.04 5.1

# left column gnd: the NMOS rings' right columns, their sources and the divider's foot
lassign $ref_f fx1 fy1 fx2 fy2
rect metal1 [expr {$fx2 - 0.08}] 22.6 -53.4 71.0
stack 1 3 -54.3 52.6 -53.5 56.9
stack 1 3 -54.3 60.25 -53.5 63.4
rect metal3 [lindex $ref_s 0] [lindex $ref_s 1] -53.5 [lindex $ref_s 3]
rect metal3 [lindex $turn_s 0] [lindex $turn_s 1] -53.5 [lindex $turn_s 3]
stack 1 3 -54.6 22.6 -53.4 23.8
rect metal3 -54.66 20.5 -53.34 23.86
lassign [rsil_end xrvb_load_8 bottom] gx gy
rsil_pad xrvb_load_8 bottom 23.0
rect metal1 -69.7 23.0 -68.9 [expr {$gy - 0.25}]
stack 1 3 -69.7 23.0 -68.9 24.2
rect metal3 -69.76 20.5 -68.84 24.26

# xcvb bottom plate to the left edge
stack 1 5 -94.85 44.0 -94.15 48.0
rect metal5 -94.85 44.0 -94.5 48.0

# TL cluster gnd: a bus under its rings, sources down beside each device
rect metal1 -53.4 51.6 -36.2 52.2
lassign $sink_ref_f fx1 fy1 fx2 fy2
stack 1 3 [expr {$fx2 + 0.35}] 53.2 [expr {$fx2 + 1.35}] 56.9
rect metal1 [expr {$fx2 - 0.08}] 51.6 [expr {$fx2 + 1.35}] 56.9
rect metal3 [lindex $sink_ref_s 0] [lindex $sink_ref_s 1] [expr {$fx2 + 1.35}] [lindex $sink_ref_s 3]
lassign $hold_f fx1 fy1 fx2 fy2
stack 1 3 [expr {$fx2 + 0.35}] 53.2 [expr {$fx2 + 1.35}] 54.75
rect metal1 [expr {$fx2 - 0.08}] 51.6 [expr {$fx2 + 1.35}] 54.75
rect metal3 [lindex $hold_s 0] [lindex $hold_s 1] [expr {$fx2 + 1.35}] [lindex $hold_s 3]
lassign $sense_s sx1 sy1 sx2 sy2
rect metal3 [expr {$fx2 + 0.35}] $sy1 $sx2 $sy2

# sinks: sources and rings to a gnd column beside each sink
foreach side {p n} sign {-1 1} {
    set x1 [expr {$sign * ($sink_inner + $sink_width + 0.35)}]
    set x2 [expr {$sign * ($sink_inner + $sink_width + 1.55)}]
    rect metal1 $x1 23.4 $x2 48.3
    rect metal1 [expr {$sign * ($sink_inner + $sink_width - 0.08)}] 23.4 $x1 48.3
    foreach index {1 2} {
        lassign $sink_box($side,$index) drain source gate fixed
        lassign $source sx1 sy1 sx2 sy2
        stack 1 3 [expr {min($x1, $x2) + 0.06}] [expr {$sy1 + 0.06}] [expr {max($x1, $x2) - 0.06}] [expr {$sy2 - 0.06}]
        if {$sign < 0} {
            rect metal3 [expr {min($x1, $x2)}] $sy1 $sx2 $sy2
        } else {
            rect metal3 $sx1 $sy1 [expr {max($x1, $x2)}] $sy2
        }
    }
}

# sink gnd columns down to the bottom buses past the tails' outer ends
foreach sign {-1 1} {
    set x1 [expr {$sign * ($sink_inner + $sink_width + 0.35)}]
    set x2 [expr {$sign * ($sink_inner + $sink_width + 1.55)}]
    stack 1 3 [expr {min($x1, $x2) + 0.06}] 23.45 [expr {max($x1, $x2) - 0.06}] 24.4
    rect metal3 [expr {min($x1, $x2)}] 20.5 [expr {max($x1, $x2)}] 24.46
}

# gm ptaps and the dummies to the tail quarters' sources
foreach sign {-1 1} {
    rect metal1 [expr {$sign * 16.44}] 0.0 [expr {$sign * 17.06}] 3.6
}

# PMOS rows: sources straight up to the vcc planes, rings by the top bus and a lower bus
foreach name {xmpquad_1 xmpquad_2 xmpsink xmpref_1 xmpref_2} {
    lassign [lindex $prow($name) 1] sx1 sy1 sx2 sy2
    via 3 [expr {$sx1 + 0.06}] [expr {$sy1 + 0.06}] [expr {$sx2 - 0.06}] [expr {$sy2 - 0.06}]
}
lassign [lindex $prow(xmpref_1) 1] sx1 sy1 sx2 sy2
rect metal3 $sx2 112.0 -46.98 116.0
lassign [lindex $prow(xmpref_2) 1] sx1 sy1 sx2 sy2
rect metal3 -47.98 112.0 $sx1 116.0
rect metal3 $sx2 112.0 0.24 116.0
rect metal1 -17.18 85.0 -14.78 86.0
rect metal1 30.04 85.0 32.44 86.0
stack 1 4 30.64 82.7 31.84 88.0

# xmturn_cas ring to the left gnd column, xmpref_cas gate to the gnd plane
lassign [lindex $prow(xmpref_cas) 2] g1 g2 g3 g4
via 1 [expr {$g3 - 0.7}] [expr {$g2 + 0.1}] [expr {$g3 - 0.1}] [expr {$g4 - 0.1}]
rect metal2 [expr {$g3 - 0.76}] $g2 31.96 $g4
box values 29.8 108.0 32.6 110.0
erase metal4
stack 2 5 30.5 [expr {$g2 + 0.06}] 31.9 [expr {$g4 - 0.06}]

# divider, diode, IF loads and xmhold_load on vcc
lassign [rsil_end xrvb_top_1 top] vx vy
rsil_pad xrvb_top_1 top [expr {$vy + 0.6}]
stack 1 3 -93.5 [expr {$vy + 0.1}] -93.0 [expr {$vy + 0.55}]
rect metal3 -93.6 [expr {$vy + 0.04}] -92.8 82.9
via 3 -93.5 82.4 -92.9 82.8
rect metal1 -80.4 74.74 -79.175 77.25
rect metal1 -80.4 74.74 -78.2 74.98
rect metal1 -80.4 77.01 -78.2 77.25
stack 1 4 -80.4 77.1 -79.3 78.6
rect metal4 -80.46 77.04 -79.24 82.4
foreach name {xrl_p_1 xrl_n_1} {
    lassign $placed($name) kind x0
    rsil_pad $name top 68.3
    stack 1 4 [expr {$x0 + 0.05}] 67.3 [expr {$x0 + 1.45}] 68.2
    rect metal4 [expr {$x0 - 0.01}] 67.24 [expr {$x0 + 1.51}] 82.4
}
lassign $load_f fx1 fy1 fx2 fy2
stack 1 4 [expr {$fx2 + 0.35}] 55.2 [expr {$fx2 + 1.35}] 56.8
rect metal1 [expr {$fx2 - 0.08}] 55.2 [expr {$fx2 + 1.35}] 56.8
rect metal3 [lindex $load_s 0] 55.2 [expr {$fx2 + 1.35}] 56.8
rect metal4 [expr {$fx2 + 0.29}] 55.14 [expr {$fx2 + 1.41}] 82.4

# ---------------------------------------------------------------------------------------------
# Bias routes
# ---------------------------------------------------------------------------------------------

# ib: tail gates, the reference column and xcgate on the left, up and over to the right tails
set ib_x {-68.4 -67.6}
lassign $ib_x ib1 ib2
rect metal2 $ib1 21.3 $ib2 80.2
via 1 [expr {$ib1 + 0.1}] 21.33 [expr {$ib2 - 0.1}] 22.13
rect metal3 $ib1 34.5 [lindex $ref_cas_d 0] 37.7
via 2 [expr {$ib1 + 0.1}] 34.6 [expr {$ib2 - 0.1}] 37.6
foreach gate [list $ref_g $turn_g] {
    lassign $gate g1 g2 g3 g4
    via 1 [expr {$g1 + 0.1}] [expr {$g2 + 0.12}] [expr {$g1 + 0.7}] [expr {$g4 - 0.1}]
    rect metal2 $ib1 [expr {$g2 + 0.06}] [expr {$g1 + 0.76}] [expr {$g4 - 0.04}]
}
rect metal6 -66.4 20.9 -62.1 24.35
via 5 -66.0 22.4 -62.5 24.0
stack 2 5 -65.9 22.5 -62.6 23.9
rect metal2 $ib1 22.44 -65.84 23.96
rect metal3 $ib1 79.6 93.8 80.2
via 2 [expr {$ib1 + 0.1}] 79.65 [expr {$ib2 - 0.1}] 80.15
rect metal3 93.0 21.3 93.8 80.2
stack 2 3 93.1 21.4 93.7 22.2
lassign [lindex $tail(xmtail_4) 2] g1 g2 g3 g4
rect metal2 [expr {$g3 - 0.8}] 21.34 93.8 22.26
via 1 [expr {$g3 - 0.7}] [expr {$g2 + 0.12}] [expr {$g3 - 0.1}] [expr {$g4 - 0.1}]
via 2 93.1 74.6 93.7 75.2
rect metal2 93.0 74.5 $cell_right 75.3

# vb_gm: divider tap down to its port, up to xcvb and over to xmref_cas's gate
lassign [rsil_end xrvb_top_3 bottom] ax ay
lassign [rsil_end xrvb_mid_1 bottom] bx by
set vb_y [expr {min($ay, $by) - 0.35}]
via 1 [expr {$ax - 0.2}] [expr {$vb_y + 0.06}] [expr {$bx + 0.2}] [expr {$vb_y + 0.44}]
rect metal2 -91.2 0.0 -89.8 [expr {$vb_y + 0.5}]
via 2 -91.0 [expr {$vb_y + 0.06}] -90.2 [expr {$vb_y + 0.44}]
rect metal3 -91.0 [expr {$vb_y}] -90.2 72.8
rect metal3 -91.0 72.0 -68.04 72.8
rect metal6 -72.4 70.3 -67.6 75.0
via 5 -72.0 73.0 -68.0 74.6
stack 3 5 -71.9 73.1 -68.1 74.5
rect metal3 -71.96 72.0 -68.04 74.56
lassign $ref_cas_g g1 g2 g3 g4
rect metal3 -91.0 [expr {$g2 + 0.17}] [expr {$g1 + 0.9}] [expr {$g4 - 0.13}]
stack 1 3 [expr {$g1 + 0.1}] [expr {$g2 + 0.12}] [expr {$g1 + 0.84}] [expr {$g4 - 0.13}]

# replica: xmref_cas source to xmref drain on the left
rect metal3 -67.3 [expr {[lindex $ref_cas_s 1] + 0.3}] [lindex $ref_cas_s 0] [expr {[lindex $ref_cas_s 3] - 0.3}]
rect metal3 -67.3 [expr {[lindex $ref_d 1] + 0.2}] [lindex $ref_d 0] [expr {[lindex $ref_d 3] - 0.2}]
rect metal2 -67.3 [expr {[lindex $ref_cas_s 1] + 0.3}] -66.8 [expr {[lindex $ref_d 3] - 0.2}]
via 2 -67.25 [expr {[lindex $ref_cas_s 1] + 0.4}] -66.85 [expr {[lindex $ref_cas_s 3] - 0.4}]
via 2 -67.25 [expr {[lindex $ref_d 1] + 0.3}] -66.85 [expr {[lindex $ref_d 3] - 0.3}]

# vb_diode: divider tap up to xqvb's emitter
lassign [rsil_end xrvb_bottom_7 bottom] ax ay
lassign [rsil_end xrvb_load_1 bottom] bx by
set vd_y [expr {min($ay, $by) - 0.35}]
via 1 -78.6 [expr {$vd_y + 0.06}] -77.8 [expr {$vd_y + 0.44}]
rect metal2 -78.6 $vd_y -77.8 75.3

# vb_cas: divider tap up to xmturn_cas's gate below it
lassign [rsil_end xrvb_mid_3 top] ax ay
lassign [rsil_end xrvb_bottom_1 top] bx by
set vc_y [expr {max($ay, $by) + 0.35}]
via 1 [expr {$ax - 0.2}] [expr {$vc_y - 0.44}] [expr {$bx + 0.2}] [expr {$vc_y - 0.06}]
lassign $turn_cas_g g1 g2 g3 g4
rect metal2 [expr {$ax - 0.2}] [expr {$vc_y - 0.5}] [expr {$bx + 0.2}] [expr {$g4 - 0.04}]
via 1 [expr {$ax - 0.1}] [expr {$g2 + 0.1}] [expr {$bx + 0.1}] [expr {$g4 - 0.1}]

# turn: xmturn drain up the gap beside xmturn_cas to its source, on Metal2 under the ib track
rect metal3 [lindex $turn_d 0] [lindex $turn_d 1] -63.4 [lindex $turn_d 3]
rect metal3 -64.4 [lindex $turn_d 3] -63.4 79.0
rect metal2 -64.4 78.9 -63.4 81.0
via 2 -64.3 78.95 -63.5 79.3
via 2 -64.3 80.6 -63.5 80.95
rect metal3 -64.4 80.55 -63.4 88.0
rect metal3 [lindex $turn_cas_s 0] [lindex $turn_cas_s 1] -63.4 [lindex $turn_cas_s 3]

# gate_p: between the PMOS rows on Metal2, with every gate bar stubbed to it
set gate_p_y {106.2 107.0}
lassign $gate_p_y gp1 gp2
rect metal2 -92.7 $gp1 27.5 $gp2
foreach name {xmpquad_1 xmpquad_2} {
    lassign [lindex $prow($name) 2] g1 g2 g3 g4
    foreach x [list [expr {$g1 + 1.0}] [expr {($g1 + $g3) / 2}] [expr {$g3 - 1.0}]] {
        rect metal1 [expr {$x - 0.4}] $g4 [expr {$x + 0.4}] [expr {$gp2 + 0.06}]
        via 1 [expr {$x - 0.3}] [expr {$gp1 + 0.06}] [expr {$x + 0.3}] [expr {$gp2 - 0.06}]
    }
}
foreach name {xmpref_1 xmpref_2} {
    lassign [lindex $prow($name) 2] g1 g2 g3 g4
    foreach x [list [expr {$g1 + 1.0}] [expr {($g1 + $g3) / 2}] [expr {$g3 - 1.0}]] {
        rect metal1 [expr {$x - 0.4}] [expr {$gp1 - 0.06}] [expr {$x + 0.4}] $g2
        via 1 [expr {$x - 0.3}] [expr {$gp1 + 0.06}] [expr {$x + 0.3}] [expr {$gp2 - 0.06}]
    }
}
lassign [lindex $prow(xmpquad_2) 2] g1 g2 g3 g4
lassign [lindex $prow(xmpsink) 2] h1 h2 h3 h4
via 1 [expr {$g3 - 0.7}] [expr {$g2 + 0.12}] [expr {$g3 - 0.1}] [expr {$g4 - 0.1}]
via 1 [expr {$h1 + 0.1}] [expr {$h2 + 0.12}] [expr {$h1 + 0.7}] [expr {$g4 - 0.1}]
rect metal2 [expr {$g3 - 0.76}] [expr {$g2 + 0.06}] [expr {$h1 + 0.76}] [expr {$g4 - 0.04}]
rect metal3 [lindex $turn_cas_d 0] [lindex $turn_cas_d 1] -62.3 [lindex $turn_cas_d 3]
rect metal3 -63.3 [lindex $turn_cas_d 3] -62.3 $gp2
via 2 -63.2 [expr {$gp1 + 0.06}] -62.4 [expr {$gp2 - 0.06}]
lassign [lindex $prow(xmpref_cas) 0] d1 d2 d3 d4
rect metal3 [expr {$d1 + 4.0}] $gp1 [expr {$d1 + 5.0}] $d4
via 2 [expr {$d1 + 4.1}] [expr {$gp1 + 0.06}] [expr {$d1 + 4.9}] [expr {$gp2 - 0.06}]

# pref_drain: the upper row's drain plates and xmpref_cas's source strap in one band
lassign [lindex $prow(xmpref_1) 0] a1 a2 a3 a4
lassign [lindex $prow(xmpref_cas) 1] b1 b2 b3 b4
rect metal3 $a1 [expr {max($a2, $b2)}] $b3 [expr {min($a4, $b4)}]

# vquad: track on Metal2 above the LO capacitors, fed by xmpquad and the right column
set vquad_y {80.6 81.2}
lassign $vquad_y vq1 vq2
rect metal2 -41.2 $vq1 66.2 $vq2
lassign [lindex $prow(xmpquad_1) 0] a1 a2 a3 a4
lassign [lindex $prow(xmpquad_2) 0] b1 b2 b3 b4
rect metal3 $a3 $a2 $b1 $a4
rect metal3 -16.38 [expr {$vq1 - 0.04}] -15.58 $a4
via 2 -16.28 [expr {$vq1 + 0.06}] -15.68 [expr {$vq2 - 0.06}]
lassign $sense_g g1 g2 g3 g4
via 1 [expr {$g3 - 0.45}] [expr {$g2 + 0.12}] [expr {$g3 - 0.05}] [expr {$g4 - 0.1}]
rect metal2 [expr {$g3 - 0.51}] [expr {$g2 + 0.06}] -37.9 [expr {$g4 - 0.04}]
via 2 -38.5 [expr {$g2 + 0.12}] -37.96 [expr {$g4 - 0.1}]
rect metal3 -38.6 [expr {$g2 + 0.06}] -37.9 79.0
via 2 -38.5 78.56 -38.0 78.94
rect metal2 -38.6 78.5 -37.9 $vq2
foreach name {xrbase_p_4 xrbase_n_4} sign {-1 1} {
    lassign [rsil_end $name [expr {$sign < 0 ? "right" : "left"}]] rx ry
    rsil_pad $name [expr {$sign < 0 ? "right" : "left"}]
    via 1 [expr {$rx - 0.3}] [expr {$ry - 0.15}] [expr {$rx + 0.3}] [expr {$ry + 0.15}]
    rect metal2 [expr {$rx - 0.4}] [expr {$ry - 0.25}] [expr {$rx + 0.4}] $vq2
}
rect metal1 62.1 77.6 62.9 78.9
via 1 62.2 78.3 62.8 78.8
rect metal2 62.1 78.2 62.9 $vq2
lassign [rsil_end xrquad_ref_top_1 top] qx qy
rsil_pad xrquad_ref_top_1 top [expr {$qy + 0.7}]
via 1 [expr {$qx - 0.2}] [expr {$qy + 0.1}] [expr {$qx + 0.2}] [expr {$qy + 0.6}]
rect metal2 [expr {$qx - 0.4}] 68.0 [expr {$qx + 0.4}] $vq2
rect metal6 67.0 66.0 71.0 70.0
via 5 67.4 68.0 70.6 69.6
stack 2 5 67.5 68.1 70.5 69.5
rect metal2 [expr {$qx - 0.4}] 68.04 70.56 69.56

# xqquad_ref: base to quad_mb at the divider's top, emitter to quad_me at its bottom
lassign [rsil_end xrquad_ref_top_6 top] ax ay
lassign [rsil_end xrquad_ref_bottom_1 top] bx by
set mb_y [expr {max($ay, $by) + 0.35}]
rect metal1 70.3 [expr {$mb_y - 0.5}] 71.0 75.48
rect metal1 63.0 75.24 71.0 75.48
via 2 61.7 75.8 63.3 76.6
rect metal3 61.64 75.74 92.3 76.66
lassign [rsil_end xrquad_ref_bottom_25 bottom] ax ay
lassign [rsil_end xrquad_ref_ptat_1 bottom] bx by
set me_y [expr {min($ay, $by) - 0.35}]
rect metal3 91.5 [expr {$me_y}] 92.3 76.66
stack 1 3 [expr {$ax - 0.2}] [expr {$me_y + 0.06}] [expr {$bx + 0.2}] [expr {$me_y + 0.44}]
lassign [rsil_end xrquad_ref_ptat_2 bottom] ex ey
rsil_pad xrquad_ref_ptat_2 bottom [expr {$ey - 0.6}]
rect metal1 [expr {$ex - 0.25}] [expr {$ey - 0.6}] 94.1 [expr {$ey - 0.1}]

# gate_sink: the reference's drain and gate, both sinks' gates and xmpsink's drain
lassign $sink_ref_g g1 g2 g3 g4
stack 1 3 [expr {$g1 + 0.05}] [expr {$g2 + 0.12}] [expr {$g3 - 0.05}] [expr {$g4 - 0.1}]
rect metal3 [expr {$g1 - 0.01}] [lindex $sink_ref_d 1] [expr {$g3 + 0.01}] [expr {$g4 - 0.04}]
rect metal3 -52.6 [lindex $sink_ref_d 1] [lindex $hold_d 2] [lindex $sink_ref_d 3]
rect metal2 -52.6 49.4 -51.8 65.2
via 2 -52.5 [expr {[lindex $sink_ref_d 1] + 0.1}] -51.9 [expr {[lindex $sink_ref_d 3] - 0.1}]
rect metal2 -52.6 64.6 78.4 65.2
foreach side {p n} sign {-1 1} {
    set edge [expr {$sign * 53.4}]
    set post [expr {$sign * 52.6}]
    rect metal2 [expr {$sign * 27.1}] 49.4 $edge 50.0
    if {$sign > 0} {rect metal2 $post 49.4 $edge 65.2}
    foreach index {1 2} {
        lassign $sink_box($side,$index) drain source gate fixed
        lassign $gate g1 g2 g3 g4
        set mid [expr {($g1 + $g3) / 2}]
        if {$index == 2} {
            rect metal1 [expr {$mid - 0.5}] $g4 [expr {$mid + 0.5}] 50.0
            via 1 [expr {$mid - 0.4}] 49.46 [expr {$mid + 0.4}] 49.94
        } else {
            set inner [expr {$sign < 0 ? $g3 : $g1}]
            via 1 [expr {$inner + $sign * 0.1}] [expr {$g2 + 0.1}] [expr {$inner + $sign * 0.7}] [expr {$g4 - 0.1}]
            rect metal2 [expr {$inner + $sign * 0.04}] [expr {$g2 + 0.04}] [expr {$sign * 27.9}] [expr {$g4 - 0.04}]
        }
    }
    rect metal2 [expr {$sign * 27.1}] 34.37 [expr {$sign * 27.9}] 50.0
}
lassign [lindex $prow(xmpsink) 0] d1 d2 d3 d4
rect metal3 $d1 $d2 78.4 $d4
rect metal2 77.6 64.6 78.4 [expr {$d2 + 1.0}]
via 2 77.7 [expr {$d2 + 0.1}] 78.3 [expr {$d2 + 0.9}]

# hold: xmhold's gate, xmhold_sense's and xmhold_load's drains
lassign $hold_g g1 g2 g3 g4
stack 1 2 [expr {$g1 + 0.05}] [expr {$g2 + 0.12}] [expr {$g3 - 0.05}] [expr {$g4 - 0.1}]
rect metal2 [expr {$g1 - 0.01}] [expr {$g2 + 0.06}] [lindex $load_d 2] [expr {$g4 - 0.04}]
lassign $sense_d d1 d2 d3 d4
rect metal3 $d1 $d2 $d3 [expr {$g4 - 0.04}]
via 2 [expr {$d1 + 0.04}] [expr {$g2 + 0.12}] [expr {$d3 - 0.04}] [expr {$g4 - 0.1}]
lassign $load_d d1 d2 d3 d4
rect metal3 $d1 $d2 $d3 [expr {$g4 - 0.04}]
via 2 [expr {$d1 + 0.04}] [expr {$g2 + 0.12}] [expr {$d3 - 0.04}] [expr {$g4 - 0.1}]

# xmhold_load's gate to the TL gnd bus
lassign $load_g g1 g2 g3 g4
via 1 [expr {$g1 + 0.05}] [expr {$g2 + 0.12}] [expr {$g3 - 0.05}] [expr {$g4 - 0.1}]
rect metal2 -37.2 [expr {$g2 + 0.06}] [expr {$g3 + 0.01}] [expr {$g4 - 0.04}]
rect metal2 -37.2 51.6 -36.4 [expr {$g4 - 0.04}]
via 1 -37.1 51.7 -36.5 52.5

# xrbase ends on the LO capacitors' bottom plates
foreach name {xrbase_p_1 xrbase_n_1} sign {-1 1} {
    set end [expr {$sign < 0 ? "right" : "left"}]
    lassign [rsil_end $name $end] rx ry
    rsil_pad $name $end
    set x1 [expr {$rx - 0.45}]
    set x2 [expr {$rx + 0.45}]
    stack 1 5 $x1 [expr {$ry - 0.2}] $x2 [expr {$ry + 0.2}]
    rect metal5 $x1 63.0 $x2 [expr {$ry + 0.26}]
    rect metal5 [expr {$sign < 0 ? $x1 : 16.5}] 63.0 [expr {$sign < 0 ? -16.5 : $x2}] 64.0
}

# IF loads' bottom ends down onto the exits
foreach side {p n} {
    rsil_pad xrl_${side}_3 bottom 44.6
}

puts "bias routes drawn"

# ---------------------------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------------------------

# internal signal nets, where the route read-back finds them
tag emit_p metal2 -17.4 15.0
tag emit_n metal2 17.4 15.0
tag quad_p metal3 -20.0 33.8
tag quad_n metal3 20.0 33.8
tag base_p metal4 0.0 45.8
tag base_n metal5 0.0 48.1

# ports at the cell's edges, in the subcircuit's order
set index 1
foreach {name layer x y} [list \
        rf_p metal2 -10.0 0.0 rf_n metal2 10.0 0.0 vb_gm metal2 -90.5 0.0 \
        fold_p metal6 $cell_left 32.0 fold_n metal6 $cell_right 32.0 \
        lo_p metal7 -10.0 $cell_top lo_n metal7 10.0 $cell_top \
        if_p metal7 $cell_right [expr {([lindex $if_p_run 0] + [lindex $if_p_run 1]) / 2}] \
        if_n metal7 $cell_right [expr {([lindex $if_n_run 0] + [lindex $if_n_run 1]) / 2}] \
        vcc metal1 90.0 $cell_top gnd metal3 -93.0 0.0 ib metal2 $cell_right 74.9] {
    pin $name $layer $x $y $index
    incr index
}

# write the cell
select top cell
writeall force
gds write mixer.gds
puts "mixer.gds written"
quit -noprompt
