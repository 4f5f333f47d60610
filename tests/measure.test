package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
source [file join $here helpers.tcl]

# reading tables
test read-good {names and columns come back by name} -body {
    set path [write_table {time V(A) b} {{0 1 2} {1e-9 3 4}}]
    set table [measure::read_table $path]
    list [measure::column $table v(a)] [measure::column $table B]
} -result {{1 3} {2 4}}

test read-missing {a missing file fails} -body {
    measure::read_table /nonexistent/table.txt
} -returnCodes error -match glob -result {measure: no table at*}

test read-garbled {a garbled row fails} -body {
    measure::read_table [write_table {time a} {{0 1} {1 x2}}]
} -returnCodes error -match glob -result {*not a number}

test read-short-row {a row with a value missing fails} -body {
    measure::read_table [write_table {time a b} {{0 1 2} {1 2}}]
} -returnCodes error -match glob -result {*has 2 values for 3 names}

test read-empty {a table with no rows fails} -body {
    measure::read_table [write_table {time a} {}]
} -returnCodes error -match glob -result {*fewer than two rows}

test column-unknown {an unknown vector fails} -body {
    measure::column [measure::read_table [write_table {time a} {{0 1} {1 2}}]] b
} -returnCodes error -match glob -result {measure: the table has no vector b*}

# interpolation
test value-at {a ramp is read between points} -body {
    measure::value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

test value-outside {a time outside the table fails} -body {
    measure::value_at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*outside the table*}

# edges: a pulse up at 1 and down at 3 must not swap
test edges-rise {rising edge of a pulse} -body {
    set times [steps 0 4 0.5]
    set pulse [lmap t $times {expr {$t >= 1 && $t < 3 ? 1.0 : 0.0}}]
    lmap e [measure::edges $times $pulse 0.5 rise] {format %.2f $e}
} -result 0.75

test edges-fall {falling edge of the same pulse} -body {
    set times [steps 0 4 0.5]
    set pulse [lmap t $times {expr {$t >= 1 && $t < 3 ? 1.0 : 0.0}}]
    lmap e [measure::edges $times $pulse 0.5 fall] {format %.2f $e}
} -result 2.75

test edges-direction {an unknown direction fails} -body {
    measure::edges {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

# worst, unequal values in both orders
test worst-negative-last {the larger magnitude wins when negative and last} -body {
    measure::worst {a 1.0 b -3.0}
} -result {b -3.0}

test worst-negative-first {the same values in the other order} -body {
    measure::worst {b -3.0 a 1.0}
} -result {b -3.0}

test worst-positive {a positive maximum against a smaller negative} -body {
    measure::worst {a -1.0 b 3.0}
} -result {b 3.0}

test worst-empty {nothing to choose from fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*nothing to choose*}

# settle time of an exponential: tau ln(0.6 / 0.29e-3) = 38.2 ns for tau = 5 ns
test settle-exponential {settling time of a 0.6 V exponential step into 0.29 mV} -body {
    set times [steps 0 100e-9 0.05e-9]
    set values [lmap t $times {expr {0.3 + 0.6 * exp(-$t / 5e-9)}}]
    format %.1f [expr {[measure::settle_time $times $values 0 100e-9 0.3 0.29e-3] * 1e9}]
} -result 38.2

# codes from logic vectors
test codes-read {two codes read at the middle of valid pulses} -body {
    set times [steps 0 10 0.25]
    set valid [lmap t $times {expr {($t > 2 && $t < 3) || ($t > 6 && $t < 7) ? 1.2 : 0.0}}]
    set first {1 0 1 1 0 0 0 0 0 1}
    set second {0 0 0 0 0 0 0 0 1 0}
    set bits {}
    foreach a $first b $second {
        lappend bits [lmap t $times {expr {$t < 4 ? 1.2 * $a : 1.2 * $b}}]
    }
    measure::codes $times $valid $bits 0.6
} -result {705 2}

# endpoint trim
test endpoint-exact {codes on a line with offset and gain have no error} -body {
    set ideal {100 300 500 700}
    set codes {110 312 514 716}
    lmap e [measure::endpoint_errors $codes $ideal] {format %.3f $e}
} -result {0.000 0.000 0.000 0.000}

test endpoint-one-off {one code 2 above the line is 2 LSB off, times the gain} -body {
    set ideal {100 300 500 700}
    set codes {100 302 500 700}
    lmap e [measure::endpoint_errors $codes $ideal] {format %.3f $e}
} -result {0.000 2.000 0.000 0.000}

test endpoint-falling {a falling transfer is trimmed as well, 4 below its line} -body {
    set ideal {900 600 300}
    set codes {905 601 305}
    lmap e [measure::endpoint_errors $codes $ideal] {format %.3f $e}
} -result {0.000 -4.000 0.000}

test endpoint-flat {equal end codes fail} -body {
    measure::endpoint_errors {5 6 5} {1 2 3}
} -returnCodes error -match glob -result {*no gain can be trimmed}

cleanupTests
