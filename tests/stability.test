package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]

# the stability bench's own measurement, run on a loop whose margin is known from its poles
proc known_loop {gm0 gm_slope} {
    set handle [open [file join $::here cases known_loop.sp]]
    set circuit [read $handle]
    close $handle
    set handle [open [file join $::here .. benches stability.sp]]
    set bench [read $handle]
    close $handle
    set control [string range $bench [string first "\n.control" $bench] end]
    # the known loop has no gain trim to search
    if {![regsub {\* gain search\n[^\n]*\n[^\n]*gain_search\.spice\n} $control "" control]} {
        error "stability.sp no longer runs the gain search where the test expects it"
    }
    regsub {\.param gm0=\S+ gm_slope=\S+} $circuit ".param gm0=$gm0 gm_slope=$gm_slope" circuit
    # the deck writes its loop-gain table where it runs, so it runs in a folder of its own
    set work [file join $::here .. build tests stability]
    file mkdir $work
    set deck [file join $work known_loop_[incr ::deck_count].sp]
    set handle [open $deck w]
    puts -nonewline $handle $circuit$control
    close $handle
    set log [exec sh -c {cd "$(dirname "$1")" && ngspice -b "$1"} sh $deck 2>@1]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# expected margins and crossovers from the loop's transfer function, evaluated off line:
# gm 1 mS 71.52 deg at 29.92 MHz, 1.3 mS 66.81 deg, 1.6 mS 62.62 deg, 1.9 mS 58.88 deg

test stability-known-loop {margin and crossover of a known loop} -body {
    set figures [known_loop 1m 0]
    list [near [dict get $figures phase_margin_deg] 71.52 0.3] \
        [near [dict get $figures crossover_mhz] 29.92 0.3] \
        [near [dict get $figures phase_margin_hold_deg] 71.52 0.3]
} -result {1 1 1}

test stability-worst-low {the lowest margin is taken when it falls at the 0.3 V output} -body {
    set figures [known_loop 1m 2m]
    list [near [dict get $figures phase_margin_deg] 58.88 0.3] \
        [near [dict get $figures pm_out_0v9_deg] 66.81 0.3] \
        [near [dict get $figures pm_out_0v6_deg] 62.62 0.3]
} -result {1 1 1}

test stability-worst-high {the lowest margin is taken when it falls at the 0.9 V output} -body {
    set figures [known_loop 2.2m -2m]
    list [near [dict get $figures phase_margin_deg] 58.88 0.3] \
        [near [dict get $figures pm_out_0v3_deg] 66.81 0.3]
} -result {1 1}

test stability-no-crossing {a loop below 0 dB everywhere gives no margin} -body {
    dict exists [known_loop 1n 0] phase_margin_deg
} -result 0

cleanupTests
