package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout rules.py]

# python with klayout
proc klayout_python {} {
    set candidates {}
    if {[info exists ::env(PYTHON_EXE)]} {
        lappend candidates $::env(PYTHON_EXE)
    }
    lappend candidates python3
    foreach python $candidates {
        if {![catch {exec $python -c {import klayout.db} 2>@1}]} {
            return $python
        }
    }
    error "rules: neither PYTHON_EXE nor python3 has the klayout module"
}
set python [klayout_python]

# layouts with known answers
set cases [makeDirectory rules_cases]
exec $python [file join $here cases rules_cases.py] $cases

# figures printed for a case, every line read as name = number, and notes kept aside
set notes [makeFile "" rules_notes.txt]
proc rules {case} {
    set output [exec $::python $::script [file join $::cases $case.gds] 2> $::notes]
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (-?[0-9]+\.[0-9]+)$} $line - name value]} {
            error "rules: unparsed line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# exit status and message of a run that must fail
proc rules_failure {path} {
    if {![catch {exec $::python $::script $path} message options]} {
        return [list 0 $message]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return [list none $message]
    }
    return [list [lindex $code 2] $message]
}

# lu.b
test lu-near {an N+ strip whose far end is 15 um from the tie} -body {
    rules lu_near
} -result {lu_b_worst_um 15.000}

test lu-far {the same strip 10 um longer reads 25 um} -body {
    dict get [rules lu_far] lu_b_worst_um
} -result 25.000

test lu-corner {bare Activ is N+, and its far corner counts at 13 um by 8 um from the tie} -body {
    expr {abs([dict get [rules lu_corner] lu_b_worst_um] - sqrt(13 * 13 + 8 * 8)) < 0.005}
} -result 1

test lu-between {a 30 um strip tied at both ends is worst halfway, at 15 um} -body {
    dict get [rules lu_between] lu_b_worst_um
} -result 15.000

test lu-in-well {N+ inside NWell only reads 0} -body {
    dict get [rules lu_in_well] lu_b_worst_um
} -result 0.000

test lu-no-tie {N+ with its only P+ active inside NWell fails} -body {
    lassign [rules_failure [file join $cases lu_no_tie.gds]] status message
    list $status [string match {*no substrate tie*} $message]
} -result {1 1}

# wide metal
test metal2-pass {a 0.5 um Metal2 line with a neighbour at 0.30 um over 2 um} -body {
    rules metal2_pass
} -result {lu_b_worst_um 0.000 metal2_wide_space_um 0.300 wide_space_margin_um 0.060}

test metal2-fail {the same pair at 0.20 um} -body {
    rules metal2_fail
} -result {lu_b_worst_um 0.000 metal2_wide_space_um 0.200 wide_space_margin_um -0.040}

test metal2-short-run {a neighbour at 0.20 um over a 0.8 um run is not counted} -body {
    rules metal2_short_run
} -result {lu_b_worst_um 0.000 metal2_wide_space_um 0.300 wide_space_margin_um 0.060}

test metal2-narrow {lines exactly 0.39 um wide are not wide, and the missing margin is noted} -body {
    set figures [rules metal2_narrow]
    list $figures [string match {*no wide-metal margin*} [viewFile $notes]]
} -result {{lu_b_worst_um 0.000} 1}

test metal1-pass {a 0.4 um Metal1 line at 0.23 um passes where Metal2 would not} -body {
    rules metal1_pass
} -result {lu_b_worst_um 0.000 metal1_wide_space_um 0.230 wide_space_margin_um 0.010}

test metal1-fail {the same Metal1 pair at 0.20 um} -body {
    rules metal1_fail
} -result {lu_b_worst_um 0.000 metal1_wide_space_um 0.200 wide_space_margin_um -0.020}

test metal4-both-wide {two 0.5 um lines at 0.22 um, each wide} -body {
    rules metal4_both_wide
} -result {lu_b_worst_um 0.000 metal4_wide_space_um 0.220 wide_space_margin_um -0.020}

test metal3-very-wide-pass {a 12 um line with a neighbour at 0.7 um over 20 um needs 0.6 um} -body {
    rules metal3_very_wide_pass
} -result {lu_b_worst_um 0.000 metal3_wide_space_um 0.700 wide_space_margin_um 0.100}

test metal3-very-wide-fail {the same pair at 0.5 um} -body {
    rules metal3_very_wide_fail
} -result {lu_b_worst_um 0.000 metal3_wide_space_um 0.500 wide_space_margin_um -0.100}

test topmetal2-fail {two 6 um TopMetal2 lines at 4 um over 60 um need 5 um} -body {
    rules topmetal2_fail
} -result {lu_b_worst_um 0.000 topmetal2_wide_space_um 4.000 wide_space_margin_um -1.000}

# files that can't be measured
test missing-gds {a missing GDS fails} -body {
    lassign [rules_failure [file join $cases absent.gds]] status message
    list $status [string match {*no GDS at*} $message]
} -result {1 1}

test garbled-gds {a garbled file fails} -body {
    lassign [rules_failure [file join $cases garbled.gds]] status message
    list $status [string match {*can't read*} $message]
} -result {1 1}

test no-top-cell {a GDS without cells fails} -body {
    lassign [rules_failure [file join $cases no_top.gds]] status message
    list $status [string match {*no top cell*} $message]
} -result {1 1}

cleanupTests
