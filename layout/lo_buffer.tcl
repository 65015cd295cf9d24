# CML LO buffer layout

drc off
locking disable
gds readonly true
gds read npn13G2.gds
cellname rename (UNNAMED) lo_buffer
load lo_buffer
puts "drawing lo_buffer"

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place a generated device with its centre at x y
proc place {kind name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# Place the kit's npn13G2 cell with its origin at x y
proc npn {x y} {
    box values $x $y $x $y
    getcell npn13G2 child 0 0
    select clear
}

# Stack vias from metal low to metal high at x y
proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set pad [expr {$level >= 5 && $high == 6 ? ($level == 6 ? 1.0 : 0.8) : 0.35}]
        rect metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set cut [expr {$level == 5 ? 0.5 : 0.25}]
        rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# Label a port over a patch of top-cell metal
proc pin {name layer x y} {
    set half [expr {$layer eq "metal6" ? 1.0 : 0.25}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values $x $y $x $y
    label $name c $layer
    port make
}

# Generator settings
set nmos {w 10 l 0.5 guard 1 conn_gates 1 viagate 0 viadrn 100 gtc 0 full_metal 0}
set pmos {w 20 l 2 nf 10 guard 1 conn_gates 1 viagate 0 viadrn 100 gtc 0 full_metal 0}
set thin {w 0.5 bar 0 guard 0 vias 0}

# Place the turn-around, reference and tail row
puts "placing the NMOS row"
set row_y 8.0
set pitch 0.88
place sg13_hv_nmos xmturn 3.5 $row_y {*}$nmos nf 4
place sg13_hv_nmos xmref 10.5 $row_y {*}$nmos nf 4
place sg13_hv_nmos xmtail 77.3 $row_y {*}$nmos nf 140

# Lay the ground and ib buses
rect metal1 0.5 0.6 140.5 2.0
rect metal2 0.5 0.6 140.5 1.2
for {set x 2.0} {$x < 140} {set x [expr {$x + 6.0}]} {
    rect via1 [expr {$x - 0.2}] 0.7 [expr {$x + 0.2}] 1.1
}
rect metal1 0.5 16.0 140.5 16.6

# Run drains up, sources down to ground and gates up to ib
foreach {x fingers} {3.5 4 10.5 4 77.3 140} {
    set first [expr {$x - $fingers / 2.0 * $pitch}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$strip - 0.1}] [expr {$row_y + 4.9}] [expr {$strip + 0.1}] 15.0
        } else {
            rect metal2 [expr {$strip - 0.1}] 1.0 [expr {$strip + 0.1}] [expr {$row_y - 4.9}]
        }
        if {$k < $fingers && ($k % 10 == 0 || $k == $fingers - 1)} {
            set gate [expr {$strip + $pitch / 2}]
            rect metal1 [expr {$gate - 0.15}] [expr {$row_y + 5.14}] [expr {$gate + 0.15}] 16.3
        }
    }
    set last [expr {$first + $fingers * $pitch}]
    rect metal2 [expr {$first - 0.1}] 14.8 [expr {$last + 0.1}] 15.4

    # Tie the ground bus to the guard ring through narrow necks
    # A wide bus merged with the ring would sit 0.21 um from the gate bar, under
    # the 0.22 um that M1.e asks next to wide lines.
    for {set neck [expr {$first + 0.2}]} {$neck < $last} {set neck [expr {$neck + 4.0}]} {
        rect metal1 [expr {$neck - 0.08}] 1.9 [expr {$neck + 0.08}] [expr {$row_y - 5.59}]
    }
}

# Join the mref drain to ib and run the mturn drain up as gate_p
rect metal2 1.2 14.8 3.5 15.4
rect metal2 11.45 14.8 11.95 16.6
stack 11.7 16.3 1 2
rect metal2 1.2 14.8 1.8 114.4

# Place the switching pair in two rows, dummy A B B A A B B A dummy over dummy B A A B B A A B dummy
# A is xq9 (base_p, lo_n) and B is xq10 (base_n, lo_p).
puts "placing the switching pair"
set pair_x 77.3
set pair_y 28.0
set low_y [expr {$pair_y - 6.71}]
set columns {}
for {set i 0} {$i < 10} {incr i} {
    lappend columns [expr {$pair_x + ($i - 4.5) * 6.3}]
}
set dummy_left [lindex $columns 0]
set dummy_right [lindex $columns end]
set upper_a {1 4 5 8}
set lower_a {2 3 6 7}
foreach y [list $pair_y $low_y] {
    foreach x $columns {
        npn $x $y
    }
}

# Tie the emitters of each row on a Metal2 bus and both buses down to the tail drains
# The riser is narrow so that it clears the lower row's base vias beside the centre line.
set first [lindex $columns 1]
set last [lindex $columns 8]
rect metal2 [expr {$first - 0.9}] [expr {$pair_y - 0.4}] [expr {$last + 0.9}] [expr {$pair_y + 0.4}]
rect metal2 [expr {$first - 0.9}] [expr {$low_y - 0.3}] [expr {$last + 0.9}] [expr {$low_y + 0.3}]
rect metal2 [expr {$pair_x - 0.45}] 14.8 [expr {$pair_x + 0.05}] [expr {$pair_y - 0.3}]

# Take bases to the base tracks and collectors to the collector tracks
# Upper-row bases drop on Metal4 1.55 um left of their column, lower-row bases on Metal2
# 2.5 um left, and lower-row collectors rise on Metal4 1.55 um right, past the upper row.
set base_track {a 18.3 b 19.3}
set collector_track {a 35.0 b 33.5}
for {set i 1} {$i <= 8} {incr i} {
    set x [lindex $columns $i]
    set upper [expr {$i in $upper_a ? "a" : "b"}]
    set lower [expr {$i in $lower_a ? "a" : "b"}]

    set bx [expr {$x - 1.55}]
    set by [expr {$pair_y - 1.14}]
    rect metal1 [expr {$bx - 0.35}] [expr {$pair_y - 1.26}] [expr {$x - 0.9}] [expr {$pair_y - 1.02}]
    stack $bx $by 1 4
    rect metal4 [expr {$bx - 0.15}] [expr {[dict get $base_track $upper] - 0.15}] [expr {$bx + 0.15}] $by
    rect via3 [expr {$bx - 0.1}] [expr {[dict get $base_track $upper] - 0.1}] [expr {$bx + 0.1}] [expr {[dict get $base_track $upper] + 0.1}]
    rect metal4 [expr {$bx - 0.2}] [expr {[dict get $base_track $upper] - 0.2}] [expr {$bx + 0.2}] [expr {[dict get $base_track $upper] + 0.2}]

    set collector [dict get $collector_track $upper]
    rect metal1 [expr {$x - 0.25}] [expr {$pair_y + 1.01}] [expr {$x + 0.25}] [expr {$collector + 0.35}]
    stack $x $collector 1 3

    set bx [expr {$x - 2.5}]
    set by [expr {$low_y - 1.14}]
    set track [dict get $base_track $lower]
    rect metal1 [expr {$bx - 0.15}] [expr {$low_y - 1.26}] [expr {$x - 0.9}] [expr {$low_y - 1.02}]
    rect via1 [expr {$bx - 0.1}] [expr {$by - 0.1}] [expr {$bx + 0.1}] [expr {$by + 0.1}]
    rect metal1 [expr {$bx - 0.15}] [expr {$by - 0.2}] [expr {$bx + 0.15}] [expr {$by + 0.2}]
    rect metal2 [expr {$bx - 0.15}] [expr {$track - 0.2}] [expr {$bx + 0.15}] [expr {$by + 0.2}]
    rect via2 [expr {$bx - 0.1}] [expr {$track - 0.1}] [expr {$bx + 0.1}] [expr {$track + 0.1}]

    set cx [expr {$x + 1.55}]
    set cy [expr {$low_y + 1.13}]
    set collector [dict get $collector_track $lower]
    rect metal1 [expr {$x + 0.9}] [expr {$low_y + 1.01}] [expr {$cx + 0.35}] [expr {$low_y + 1.25}]
    stack $cx $cy 1 4
    rect metal4 [expr {$cx - 0.15}] $cy [expr {$cx + 0.15}] [expr {$collector + 0.2}]
    rect via3 [expr {$cx - 0.1}] [expr {$collector - 0.1}] [expr {$cx + 0.1}] [expr {$collector + 0.1}]
    rect metal4 [expr {$cx - 0.2}] [expr {$collector - 0.2}] [expr {$cx + 0.2}] [expr {$collector + 0.2}]
}

# Draw each base track and each collector track the same length
rect metal3 27.7 18.05 103.0 18.55
rect metal3 51.6 19.05 126.9 19.55
rect metal3 53.3 33.25 101.3 33.75
rect metal3 53.3 34.75 101.3 35.25

# Short the dummies to ground, with a substrate tap over each column of dummies
foreach x [list $dummy_left $dummy_right] {
    foreach y [list $pair_y $low_y] {
        rect metal1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.25}]
    }
    rect metal1 [expr {$x - 0.25}] [expr {$low_y + 1.0}] [expr {$x + 0.25}] [expr {$pair_y - 1.0}]
    box values [expr {$x - 0.5}] 32.0 [expr {$x + 0.5}] 33.2
    sg13g2::subconn_draw
    rect metal1 [expr {$x - 0.25}] [expr {$pair_y + 1.0}] [expr {$x + 0.25}] 32.6
    stack $x $pair_y 2 4
    rect metal4 [expr {$x - 0.5}] 0.6 [expr {$x + 0.5}] [expr {$pair_y + 0.35}]
    stack $x 0.9 2 4
}

# Place the collector loads, peak_n on the left and peak_p on the right
foreach {x track} {71.3 35.0 83.3 33.5} {
    place rsil xrload_[expr {$x < $pair_x ? "n" : "p"}] $x 65.35 w 4 l 56 bar 0 guard 0 vias 0
    rect metal1 [expr {$x - 1.0}] [expr {$track - 0.35}] [expr {$x + 1.0}] 37.25
    stack $x $track 1 3
    rect metal1 [expr {$x - 1.98}] 93.45 [expr {$x + 1.98}] 94.0
}

# Place the LO input capacitors and tab their bottom plates down to the base tracks
place cap_cmim xcin_p 37.0 $pair_y w 15 l 15
place cap_cmim xcin_n 117.6 $pair_y w 15 l 15
rect metal5 45.0 17.7 46.6 20.5
stack 46.0 18.3 3 5
rect metal5 108.0 18.7 109.6 20.5
stack 108.6 19.3 3 5

# Draw the base resistors as three straight segments a side
# The schematic lists the same segments, each shortened for the 18 ohm of end
# resistance that a joint adds.
set segment 47.24
set top [expr {$segment + 0.4}]
foreach {side start step bottom} {p 28.0 -1.5 18.3 n 126.6 1.5 19.3} {
    for {set k 0} {$k < 3} {incr k} {
        set x [expr {$start + $k * $step}]
        place rsil xrbase_${side}_[expr {$k + 1}] $x [expr {$bottom + $top / 2}] {*}$thin l $segment
        set end [expr {$k % 2 == 0 ? $bottom + $top : $bottom}]
        if {$k < 2} {
            set next [expr {$x + $step}]
            rect metal1 [expr {min($x, $next) - 0.25}] [expr {$end - 0.25}] [expr {max($x, $next) + 0.25}] [expr {$end + 0.25}]
        }
    }
    stack $start $bottom 1 3
    rect metal1 [expr {$x - 0.3}] [expr {$bottom + $top - 0.25}] [expr {$x + 0.3}] 72.35
    stack $x 72.0 1 4
}

# Run vbias on Metal4
rect metal4 24.6 71.5 130.0 72.5

# Draw the Vbe multiplier's resistor chain as one row of segments
# Bottoms are level and the order is ptat, bottom, top, so both taps (lo_me and
# lo_mb) fall on bottom joints next to the multiplier.
puts "drawing the base reference"
set bank_x 89.5
set bank_y 46.0
set lengths {}
set names {}
foreach {part count length} {ptat 2 49.33 bottom 16 70.18 top 5 70.73} {
    for {set k 1} {$k <= $count} {incr k} {
        lappend lengths $length
        lappend names xrbias_${part}_$k
    }
}
set index 0
foreach length $lengths name $names {
    set x [expr {$bank_x + 1.5 * $index}]
    place rsil $name $x [expr {$bank_y + 0.2 + $length / 2}] {*}$thin l $length
    rect metal1 [expr {$x - 0.25}] [expr {$bank_y - 0.25}] [expr {$x + 0.25}] [expr {$bank_y + 0.25}]
    if {$index < [llength $lengths] - 1} {
        set end [expr {$index % 2 == 0 ? $bank_y + $length + 0.4 : $bank_y}]
        rect metal1 [expr {$x - 0.25}] [expr {$end - 0.25}] [expr {$x + 1.75}] [expr {$end + 0.25}]
    }
    incr index
}
set vbias_top [expr {$bank_y + [lindex $lengths end] + 0.4}]

# Place the multiplier under the chain
npn 95.5 39.0

# Ground the ptat end at the right dummy, over the multiplier and down on Metal2
rect metal1 89.25 44.25 89.75 46.25
rect metal1 89.25 44.25 [expr {$dummy_right + 0.3}] 44.75
stack $dummy_right 44.5 1 2
rect metal2 [expr {$dummy_right - 0.3}] $pair_y [expr {$dummy_right + 0.3}] 44.5

# Join lo_me to the emitter
stack 92.4 46.0 1 2
rect metal2 92.1 38.7 92.7 46.3
rect metal2 92.1 38.7 95.0 39.3

# Join lo_mb to the base
rect metal1 95.25 36.0 95.75 37.98
rect metal1 95.25 36.0 116.0 36.5
rect metal1 115.5 36.0 116.0 46.25

# Take the collector up to vbias
rect metal1 95.25 40.01 95.75 43.55
stack 95.5 43.2 1 2
rect metal2 95.2 42.9 95.8 72.0
stack 95.5 72.0 2 4

# Take the chain top to vbias
rect metal1 122.25 [expr {$vbias_top - 0.25}] 124.35 [expr {$vbias_top + 0.25}]
stack 124.0 $vbias_top 1 2
rect metal2 123.7 72.0 124.3 $vbias_top
stack 124.0 72.0 2 4

# Place the base bias PMOS pair
puts "placing the PMOS pair"
set pmos_y 101.0
place sg13_hv_pmos xmpref 16.0 $pmos_y {*}$pmos
place sg13_hv_pmos xmpbias 46.0 $pmos_y {*}$pmos
# Run drains down, sources up to vcc and gates up to gate_p
foreach x {16.0 46.0} {
    set first [expr {$x - 11.9}]
    for {set k 0} {$k <= 10} {incr k} {
        set strip [expr {$first + $k * 2.38}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$strip - 0.1}] 88.9 [expr {$strip + 0.1}] [expr {$pmos_y - 9.9}]
        } else {
            rect metal2 [expr {$strip - 0.1}] [expr {$pmos_y + 9.9}] [expr {$strip + 0.1}] 112.4
        }
        if {$k < 10 && $k % 3 == 0} {
            set gate [expr {$strip + 1.19}]
            rect metal1 [expr {$gate - 0.25}] [expr {$pmos_y + 10.14}] [expr {$gate + 0.25}] 114.1
        }
    }
    rect metal2 [expr {$x - 12.0}] 88.7 [expr {$x + 12.0}] 89.3
    rect metal2 [expr {$x - 12.8}] 111.9 [expr {$x + 12.8}] 112.7

    # Tie the nwell ring to vcc
    foreach side {-1 1} {
        set ring [expr {$x + $side * 12.41}]
        rect metal1 [expr {$ring - 0.08}] [expr {$pmos_y + 10.2}] [expr {$ring + 0.08}] 112.3
        stack $ring 112.3 1 2
    }

    # Join the vcc buses on Metal2 and Metal3
    for {set v [expr {$x - 10.0}]} {$v <= $x + 10.0} {set v [expr {$v + 5.0}]} {
        stack $v 112.3 2 3
    }
}

# Close the mirror through the gate_p riser
rect metal2 1.2 88.7 4.1 89.3
rect metal1 1.2 113.8 59.0 114.4
stack 1.5 114.1 1 2
rect metal3 1.0 111.9 60.0 112.7

# Take the xmpbias drain down to vbias
rect metal2 45.7 72.0 46.3 88.9
stack 46.0 72.0 2 4

# Place the base bias capacitor, vbias below and vcc on top
puts "placing the capacitors"
place cap_cmim xcbias 44.0 72.0 w 26 l 26
rect metal5 57.5 71.4 59.5 72.6
stack 58.9 72.0 4 5
rect metal6 43.0 84.0 45.0 89.2
stack 44.0 88.0 4 6
rect metal4 43.65 88.0 44.35 112.65
stack 44.0 112.3 3 4

# Place the tail gate filter, ib on top and ground below
place cap_cmim xcib 12.5 30.0 w 20 l 20
rect metal6 11.5 17.3 13.5 20.6
stack 12.5 18.3 1 6
rect metal1 11.35 16.0 12.85 18.65
rect metal5 0.5 20.0 2.0 21.5
stack 1.0 20.75 4 5
rect metal4 0.7 0.6 1.3 21.1
stack 1.0 0.9 2 4

# Label the ports in subcircuit order
pin lo_p_in metal6 37.0 $pair_y
pin lo_n_in metal6 117.6 $pair_y
pin lo_p metal3 $pair_x 33.5
pin lo_n metal3 $pair_x 35.0
pin peak_p metal1 83.3 93.7
pin peak_n metal1 71.3 93.7
pin vcc metal3 30.0 112.3
pin gnd metal1 70.0 1.5
pin ib metal1 70.0 16.3

# Write the cell
select top cell
puts "lo_buffer box [box values]"
gds write lo_buffer.gds
puts "wrote lo_buffer.gds"
quit -noprompt
