#!/usr/bin/env tclsh
# usage: tclsh benches/crossings.tcl OUTPUT.rst BENCH:CORNER ...

lassign $argv output
set runs [lrange $argv 1 end]
set jobs 3
set failures 0

proc start {run} {
    lassign [split $run :] bench corner
    set folder build/crossings/${bench}_$corner
    file delete -force $folder
    set pipe [open "|signoff sim benches/crossings.toml $bench --corner $corner --samples 0 --out $folder 2>@1"]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $bench $corner]
    incr ::running
}

proc collect {pipe bench corner} {
    if {[gets $pipe line] >= 0} {
        if {[regexp "^$bench $corner\[^:\]*: (.*)\$" $line - figures]} {
            set pairs {}
            foreach pair [split $figures ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair - name value]} {
                    return
                }
                lappend pairs $name $value
            }
            foreach {name value} $pairs {
                dict set ::results $bench $name $corner $value
            }
            dict set ::done $bench $corner 1
        }
        return
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe}] || ![dict exists $::done $bench $corner]} {
            puts stderr "crossings: $bench at $corner printed no figures"
            lappend ::failed "$bench at $corner"
            incr ::failures
        }
        incr ::running -1
        set ::tick 1
    }
}

set results [dict create]
set failed {}
set done [dict create]
set running 0
foreach run $runs {
    while {$running >= $jobs} {
        vwait tick
    }
    start $run
}
while {$running > 0} {
    vwait tick
}

set corners [dict create]
foreach run $runs {
    lassign [split $run :] bench corner
    dict lappend corners $bench $corner
}
set handle [open $output w]
set title [string totitle [string map {_ " "} [file rootname [file tail $output]]]]
puts $handle "$title\n[string repeat = [string length $title]]"
puts $handle "\nWritten by benches/crossings.tcl from \`\`signoff sim benches/crossings.toml\`\` runs on the"
puts $handle "schematic. A blank cell is a run that printed no figure, and is counted as a failure."
dict for {bench names} $results {
    set columns [dict get $corners $bench]
    set title "Bench $bench"
    puts $handle "\n$title\n[string repeat - [string length $title]]\n"
    puts $handle ".. list-table::\n   :header-rows: 1\n"
    puts $handle "   * - Figure"
    foreach corner $columns {
        puts $handle "     - $corner"
    }
    dict for {name values} $names {
        puts $handle "   * - $name"
        foreach corner $columns {
            puts $handle "     - [expr {[dict exists $values $corner] ? [dict get $values $corner] : {}}]"
        }
    }
}
if {[llength $failed] > 0} {
    puts $handle "\nRuns that printed no figure: [join $failed {, }]."
}
close $handle
puts "crossings: [llength $runs] runs, $failures without figures, table in $output"
exit [expr {$failures > 0}]
