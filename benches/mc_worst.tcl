#!/usr/bin/env tclsh
# usage: tclsh benches/mc_worst.tcl FOLDER BENCH CORNER FIGURE COUNT
# The largest magnitude of a figure over the mismatch samples of one signoff sim run, with the
# sample that gives it. A sample whose log lacks the figure fails the whole.

proc mc_worst {folder bench corner figure count} {
    set values {}
    set worst {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set log [file join $folder spec $bench ${corner}_sample_$sample run.log]
        if {![file readable $log]} {
            error "mc_worst: sample $sample has no log at $log"
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        set found [regexp -all -inline -line "^$figure = (\\S+)\$" $text]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "mc_worst: sample $sample prints no single $figure"
        }
        set value [lindex $found 1]
        lappend values $value
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {
            set worst [list $sample $value]
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
    return [dict create mean $mean sigma $sigma sample [lindex $worst 0] worst [lindex $worst 1]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh benches/mc_worst.tcl FOLDER BENCH CORNER FIGURE COUNT"
        exit 2
    }
    lassign $argv folder bench corner figure count
    if {[catch {mc_worst $folder $bench $corner $figure $count} result]} {
        puts stderr $result
        exit 1
    }
    puts "${figure}_mean = [format %.4g [dict get $result mean]]"
    puts "${figure}_sigma = [format %.4g [dict get $result sigma]]"
    puts "${figure}_worst = [format %.4g [dict get $result worst]] (sample [dict get $result sample] of $count)"
}
