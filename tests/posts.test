package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
source [file join $here .. benches settling_post.tcl]
source [file join $here .. benches conversion_post.tcl]

# the edges of the record below are interpolated across a 0.1 ns step (the one at 300 ns reads
# 299.9 ns), so figures match to 2 %
proc near {value expected} {
    expr {abs($value - $expected) <= 0.02 * abs($expected)}
}

# a settling record: track rises at 10 ns and 300 ns, sample falls at 250 ns and 600 ns, every bit
# settles after each edge from 0.6 V away with tau 5 ns, except one slow bit (tau 6 ns) of the given
# sign after the given edge
proc settling_table {slow_bit sign {slow_edge 300e-9}} {
    set rows {}
    foreach t [steps 0 620e-9 0.1e-9] {
        set track [expr {($t >= 10e-9 && $t < 256e-9) || $t >= 300e-9 ? 1.2 : 0.0}]
        set sample [expr {($t >= 10e-9 && $t < 250e-9) || ($t >= 300e-9 && $t < 600e-9) ? 1.2 : 0.0}]
        set edge [expr {$t >= 300e-9 ? 300e-9 : 10e-9}]
        set row [list $t $track $sample 0.6]
        for {set bit 0} {$bit < 10} {incr bit} {
            set slow [expr {$bit == $slow_bit && $edge == $slow_edge}]
            set tau [expr {$slow ? 6e-9 : 5e-9}]
            set away [expr {$slow ? $sign * 0.6 : 0.6}]
            set value [expr {$t < 10e-9 ? 0.9 : 0.9 + $away * exp(-($t - $edge) / $tau)}]
            lappend row $value
        }
        lappend rows $row
    }
    return [write_table {time track sample top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9} $rows]
}

test settling-slow-bit {the slow bit sets both figures: 0.6 exp(-50/6) and 0.6 exp(-40/6) mV} -body {
    set report [settling_report [settling_table 3 1]]
    list [near [dict get $report error_50ns_mv] 0.1447] [near [dict get $report error_40ns_mv] 0.7614] [dict get $report worst_case]
} -result {1 1 {edge 299.9 ns, bit 3}}

test settling-first-edge {a slow bit after the first rising edge is found too} -body {
    set report [settling_report [settling_table 5 1 10e-9]]
    list [near [dict get $report error_50ns_mv] 0.1447] [dict get $report worst_case]
} -result {1 {edge 10.0 ns, bit 5}}

test settling-negative-bit {a slow bit settling from below is found as well} -body {
    set report [settling_report [settling_table 7 -1]]
    list [near [dict get $report error_50ns_mv] 0.1447] [dict get $report worst_case]
} -result {1 {edge 299.9 ns, bit 7}}

test settling-time {settling time of the slow bit: 6 ln(0.6 / 0.29e-3) ns} -body {
    near [dict get [settling_report [settling_table 3 1]] settle_ns] 45.8
} -result 1

test settling-missing {a missing record fails} -body {
    settling_report /nonexistent/settling.txt
} -returnCodes error -match glob -result {measure: no table*}

test settling-no-edge {a record that stays in track has nothing to measure and fails} -body {
    set names {time track sample top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9}
    set row {1.2 1.2 0.6 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9}
    settling_report [write_table $names [list [list 0 {*}$row] [list 1e-9 {*}$row]]]
} -returnCodes error -match glob -result {*no rising track edge*}

test settling-no-bit {a record without a bit's bottom plate fails} -body {
    settling_report [write_table {time track sample top} {{0 0 0 0.6} {1e-9 1.2 1.2 0.6}}]
} -returnCodes error -match glob -result {*no vector bot0*}

# a conversion record: a dummy code, then one code for each level
proc conversion_table {codes} {
    set rows {}
    set count [llength $codes]
    foreach t [steps 0 [expr {$count * 200e-9}] 1e-9] {
        set index [expr {int($t / 200e-9)}]
        set phase [expr {$t - $index * 200e-9}]
        set valid [expr {$phase > 180e-9 && $phase < 190e-9 && $index < $count ? 1.2 : 0.0}]
        set code [lindex $codes [expr {min($index, $count - 1)}]]
        set row [list $t $valid]
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            lappend row [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
        }
        lappend rows $row
    }
    return [write_table {time valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0} $rows]
}

set levels {0.16 0.20 0.24 0.28 0.32 0.36 0.40 0.44}

test conversion-ideal {ideal codes of the eight levels} -body {
    lmap level $levels {format %.1f [ideal_code $level]}
} -result {989.9 853.3 716.8 580.3 443.7 307.2 170.7 34.1}

test conversion-one-off {a code 3 above its line at 0.28 V is the worst, near 3 LSB} -body {
    set report [conversion_report [conversion_table {512 990 853 717 583 444 307 171 34}] $levels]
    list [dict get $report codes] [expr {abs([dict get $report max_error_lsb] - 3.0) < 0.4}] [dict get $report worst_level]
} -result {{990 853 717 583 444 307 171 34} 1 0.28}

test conversion-reversed {codes that rise with the level are far off after the trim} -body {
    set report [conversion_report [conversion_table {512 34 171 307 444 580 717 853 990}] $levels]
    expr {[dict get $report max_error_lsb] < 1}
} -result 1

test conversion-count {a missing conversion fails} -body {
    conversion_report [conversion_table {512 990 853 717}] $levels
} -returnCodes error -match glob -result {*3 codes after the dummy one for 8 levels}

test conversion-levels {the deck's level file gives 0.155 to 0.445 V in seven equal steps} -body {
    lmap level [conversion_levels [file join $here .. benches conversion_levels.spice]] {format %.4f $level}
} -result {0.1550 0.1964 0.2379 0.2793 0.3207 0.3621 0.4036 0.4450}

test conversion-levels-ideal {ideal codes of the deck's levels stay inside the DAC's span} -body {
    lmap level [conversion_levels [file join $here .. benches conversion_levels.spice]] {format %.1f [ideal_code $level]}
} -result {1006.9 865.5 724.1 582.7 441.3 299.9 158.5 17.1}

test conversion-levels-missing {a level file without the last level fails} -body {
    conversion_levels [makeFile ".param level_first=0.155" levels_[incr ::table_count].spice]
} -returnCodes error -match glob -result {*no number for level_last}

test conversion-levels-no-file {a missing level file fails} -body {
    conversion_levels /nonexistent/levels.spice
} -returnCodes error -match glob -result {conversion: no level file*}

test conversion-garbled {a garbled record fails} -body {
    conversion_report [write_table {time valid} {{0 0} {1e-9 nan?}}] $levels
} -returnCodes error -match glob -result {*not a number}

cleanupTests
