# furlrx noise and linearity budget
package require json

set blocks_file [lindex $argv 0]
set sources [lrange $argv 1 end]
set stages {lna mixer if_buffer}
set nf_stretch_db 8.0

proc fail {message} {
    puts stderr "budget: $message"
    exit 1
}

proc number {record key block} {
    if {![dict exists $record $key]} {
        fail "$block has no $key in the block figures"
    }
    set value [dict get $record $key]
    if {![string is double -strict $value]} {
        fail "$block.$key is not a number: $value"
    }
    return $value
}

# refuse missing or stale block figures
if {$blocks_file eq "" || ![file exists $blocks_file]} {
    fail "no block figures at '$blocks_file': run make model first"
}
set made [file mtime $blocks_file]
foreach source $sources {
    if {[file exists $source] && [file mtime $source] > $made} {
        fail "$blocks_file is older than $source: run make model again"
    }
}

set handle [open $blocks_file]
set text [read $handle]
close $handle
if {[catch {json::json2dict $text} document]} {
    fail "$blocks_file is not JSON: $document"
}
if {![dict exists $document blocks]} {
    fail "$blocks_file holds no blocks"
}
set blocks [dict get $document blocks]
foreach key {corner run_folder} {
    if {![dict exists $document $key]} {
        fail "$blocks_file does not say its $key"
    }
}

# Friis over the voltage gains between the blocks' input nodes, as the model refers each
# block's noise to a 50 ohm source at its own input
set factor 1.0
set gain_before 1.0
set inverse_iip3_mw 0.0
set rows {}
foreach stage $stages {
    if {![dict exists $blocks $stage]} {
        fail "block $stage missing from $blocks_file"
    }
    set record [dict get $blocks $stage]
    set gain_db [number $record gain_db $stage]
    set nf_db [number $record nf_db $stage]
    set stage_factor [expr {10.0 ** ($nf_db / 10.0)}]
    set factor [expr {$factor + ($stage_factor - 1.0) / $gain_before}]
    set gain_before [expr {$gain_before * 10.0 ** ($gain_db / 10.0)}]

    # third-order terms taken in phase, the usual bound
    if {[dict exists $record iip3_antenna_dbm]} {
        set iip3_dbm [number $record iip3_antenna_dbm $stage]
        set inverse_iip3_mw [expr {$inverse_iip3_mw + 10.0 ** (-$iip3_dbm / 10.0)}]
        set iip3_text [format %.2f $iip3_dbm]
    } else {
        set iip3_text "none"
    }
    lappend rows [list $stage $gain_db $nf_db $iip3_text]
}

# report
puts "furlrx budget at [dict get $document corner] from [dict get $document run_folder] (model bench, $blocks_file)"
puts [format "%-10s %10s %8s %18s" block "gain (dB)" "NF (dB)" "IIP3 at port (dBm)"]
foreach row $rows {
    lassign $row stage gain_db nf_db iip3_text
    puts [format "%-10s %10.2f %8.2f %18s" $stage $gain_db $nf_db $iip3_text]
}
set cascade_nf_db [expr {10.0 * log10($factor)}]
puts [format "cascaded NF (Friis)   %.2f dB, stretch row at most %.1f dB: %s" $cascade_nf_db $nf_stretch_db \
    [expr {$cascade_nf_db <= $nf_stretch_db ? "met" : "missed"}]]
if {$inverse_iip3_mw > 0} {
    puts [format "cascaded IIP3         %.2f dBm at the antenna port" [expr {-10.0 * log10($inverse_iip3_mw)}]]
} else {
    fail "no block gives a third-order term"
}
