package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]

# the start-up bench's own measurement, run on a copied current with known ready times
proc known_startup {follow {probe 1}} {
    set handle [open [file join $::here cases known_startup.sp]]
    set circuit [read $handle]
    close $handle
    set handle [open [file join $::here .. benches startup.sp]]
    set bench [read $handle]
    close $handle
    set control [string range $bench [string first "\n.control" $bench] end]
    set circuit [string map [list {follow=1} "follow=$follow"] $circuit]
    if {!$probe} {
        regsub -line {^vprobe .*$} $circuit {rprobe copy 0 1k} circuit
    }

    set folder [file join [temporaryDirectory] startup[incr ::deck_count]]
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle $circuit$control
    close $handle

    set log [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1; true} - $folder]
    file delete -force $folder
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# tau 0.5 us: held 0.5 ln 20 = 1.498 us; 1 us ramp 0.5 ln(10 (e^2 - 1)) - 0.9 = 1.179 us;
# 1 ms ramp lags by tau, 950.5 - 900 = 50.5 us

test startup-follows-supply {each run from the supply at 90 percent, the 1 ms ramp the worst} -body {
    set figures [known_startup 1]
    list [near [dict get $figures held_us] 1.498 0.02] \
        [near [dict get $figures ramp_1us_us] 1.179 0.02] \
        [near [dict get $figures ramp_1ms_us] 50.5 0.5] \
        [near [dict get $figures ready_us] 50.5 0.5] \
        [near [dict get $figures bias_ua] 10.0 0.01]
} -result {1 1 1 1 1}

test startup-gate {the start-up gate is read from the bias at the end of the held run, in mV} -body {
    near [dict get [known_startup 1] startup_gate_mv] 1.1988 0.001
} -result 1

test startup-held-worst {a current that ignores the supply: the held run is the worst, the 1 ms ramp reads 0} -body {
    set figures [known_startup 0]
    list [near [dict get $figures held_us] 1.498 0.02] \
        [near [dict get $figures ramp_1us_us] 0.598 0.02] \
        [dict get $figures ramp_1ms_us] \
        [near [dict get $figures ready_us] 1.498 0.02]
} -result {1 1 0 1}

test startup-no-probe {without the copy's probe there is no figure} -body {
    dict exists [known_startup 1 0] ready_us
} -result 0

cleanupTests
