package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
source [file join $here .. benches settling_post.tcl]
source [file join $here .. benches conversion_post.tcl]

# the edges of the record below are interpolated across a 0.1 ns step, so figures match to 2 %
proc near {value expected} {
    expr {abs($value - $expected) <= 0.02 * abs($expected)}
}

# a settling record: track edges at 10 ns and 100 ns, sample falls at 60 ns and 400 ns, every
# bit settles from 0.6 V away with tau 5 ns except one slow bit (tau 6 ns) of the given sign
proc settling_table {slow_bit sign} {
    set rows {}
    foreach t [steps 0 420e-9 0.1e-9] {
        set track [expr {($t >= 10e-9 && $t < 66e-9) || $t >= 100e-9 ? 1.2 : 0.0}]
        set sample [expr {($t >= 10e-9 && $t < 60e-9) || ($t >= 100e-9 && $t < 400e-9) ? 1.2 : 0.0}]
        set row [list $t $track $sample 0.6]
        for {set bit 0} {$bit < 10} {incr bit} {
            set tau [expr {$bit == $slow_bit ? 6e-9 : 5e-9}]
            set away [expr {$bit == $slow_bit ? $sign * 0.6 : 0.6}]
            set value [expr {$t < 100e-9 ? 0.9 : 0.9 + $away * exp(-($t - 100e-9) / $tau)}]
            lappend row $value
        }
        lappend rows $row
    }
    return [write_table {time track sample top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9} $rows]
}

test settling-slow-bit {the slow bit sets both figures: 0.6 exp(-50/6) and 0.6 exp(-40/6) mV} -body {
    set report [settling_report [settling_table 3 1]]
    list [near [dict get $report error_50ns_mv] 0.1447] [near [dict get $report error_40ns_mv] 0.7614] [dict get $report worst_case]
} -result {1 1 {edge 100.0 ns, bit 3}}

test settling-negative-bit {a slow bit settling from below is found as well} -body {
    set report [settling_report [settling_table 7 -1]]
    list [near [dict get $report error_50ns_mv] 0.1447] [dict get $report worst_case]
} -result {1 {edge 100.0 ns, bit 7}}

test settling-time {settling time of the slow bit: 6 ln(0.6 / 0.29e-3) ns} -body {
    near [dict get [settling_report [settling_table 3 1]] settle_ns] 45.8
} -result 1

test settling-missing {a missing record fails} -body {
    settling_report /nonexistent/settling.txt
} -returnCodes error -match glob -result {measure: no table*}

test settling-no-bit {a record without a bit's bottom plate fails} -body {
    settling_report [write_table {time track sample top} {{0 0 0 0.6} {1e-9 1.2 1.2 0.6}}]
} -returnCodes error -match glob -result {*no track edge*}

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

test conversion-garbled {a garbled record fails} -body {
    conversion_report [write_table {time valid} {{0 0} {1e-9 nan?}}] $levels
} -returnCodes error -match glob -result {*not a number}

cleanupTests
