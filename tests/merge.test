package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout merge_fingers.py]
set case [file join $here cases fingers.spice]

# the merged netlist's device lines, by name
proc merged {} {
    set output [exec python3 $::script $::case 2>@1]
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(X\d+) } $line - name]} {
            dict set lines $name $line
        }
    }
    return [list $output $lines]
}
lassign [merged] output lines

test merge-1 {fingers on the same nets become one device with m} {
    dict exists $lines X1
} 0

test merge-2 {a finger with its drain and source the other way round joins its device} {
    regexp {m=2$} [dict get $lines X0]
} 1

# vss side: X0's source and X1's drain; y side: X0's drain and X1's source
test merge-3 {the merged geometry is the mean of the fingers', each diffusion net kept apart} {
    set line [dict get $lines X0]
    regexp {^X0 (\S+) a (\S+) vss .*ad=([^ ]+) as=([^ ]+) pd=([^ ]+) ps=([^ ]+)} $line - drain source ad as pd ps
    list $drain $source [format %.3g [expr {$ad * 1e12}]] [format %.3g [expr {$as * 1e12}]] \
        [format %.3g [expr {$pd * 1e6}]] [format %.3g [expr {$ps * 1e6}]]
} {vss y 0.4 0.3 2.6 2}

test merge-4 {another gate, another width or a continued line stay their own devices} {
    list [regexp {m=1$} [dict get $lines X2]] [regexp {m=1$} [dict get $lines X3]] \
        [regexp {m=2$} [dict get $lines X4]] [dict exists $lines X5]
} {1 1 1 0}

test merge-5 {resistors, capacitors and the subcircuit lines pass unchanged} {
    list [dict exists $lines X6] [dict exists $lines X7] [string match "*\nC0 y vss 1.5e-15\n*" $output] \
        [string match "*.subckt core vdd vss a b y\n*" $output] [string match "*\n.ends*" $output]
} {1 1 1 1 1}

test merge-6 {a missing netlist fails} -body {
    exec python3 $script [file join $here cases no_such_netlist.spice]
} -returnCodes error -match glob -result *

test merge-7 {a finger written with m=1 joins its twin once, a device with m above 1 stays as it is} {
    list [regexp -all {m=} [dict get $lines X8]] [regexp {m=2$} [dict get $lines X8]] \
        [dict exists $lines X9] [dict get $lines X10]
} {1 1 0 {X10 b y vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u m=2}}

cleanupTests
