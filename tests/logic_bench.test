package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

set known [read_case logic_bench.log]
set names {failures conversions_checked}

test logic-bench-known {figures of a known log} -body {
    logic::figures $known $names
} -result {conversions_checked 145 failures 2}

test logic-bench-notes {the failure lines are shown, the figures and the $finish line are not} -body {
    llength [logic::notes $known $names]
} -result 3

test logic-bench-missing {a log without one of the figures fails} -body {
    logic::figures [string map {"failures = 2\n" ""} $known] $names
} -returnCodes error -result {logic: no figure failures}

test logic-bench-garbled {a figure line of another form fails} -body {
    logic::figures [string map {"failures = 2" "failures = 2 of 145"} $known] $names
} -returnCodes error -result {logic: garbled figure line 'failures = 2 of 145'}

test logic-bench-negative {a negative count is not a count} -body {
    logic::figures [string map {"failures = 2" "failures = -2"} $known] $names
} -returnCodes error -match glob -result {logic: garbled figure line*}

test logic-bench-twice {a figure printed twice fails} -body {
    logic::figures "$known\nfailures = 0\n" $names
} -returnCodes error -result {logic: failures is printed twice}

test logic-bench-empty {an empty log fails} -body {
    logic::figures "" unknown_outputs
} -returnCodes error -result {logic: no figure unknown_outputs}

cleanupTests
