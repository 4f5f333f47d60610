#!/usr/bin/env tclsh
# usage: tclsh benches/crossings.tcl [--schematic] [--jobs N] [--figures NAME,...] OUTPUT.rst BENCH:CORNER[:TEMP:VDD] ...

set schematic 0
set jobs 3
set kept {}
while {[string match --* [lindex $argv 0]]} {
    set argv [lassign $argv option]
    switch -- $option {
        --schematic {set schematic 1}
        --jobs {set argv [lassign $argv jobs]}
        --figures {
            set argv [lassign $argv names]
            set kept [split $names ,]
        }
        default {
            puts stderr "crossings: unknown option $option"
            exit 2
        }
    }
}
set runs [lassign $argv output]
if {$output eq "" || [llength $runs] == 0} {
    puts stderr "usage: tclsh benches/crossings.tcl \[--schematic\] \[--jobs N\] \[--figures NAME,...\] OUTPUT.rst BENCH:CORNER\[:TEMP:VDD\] ..."
    exit 2
}
set failures 0

# the case a run stands for: the corner's process and passives with its own supply and temperature
proc case_name {corner temp vdd} {
    if {$temp eq ""} {
        return $corner
    }
    set process [regsub {_[0-9]+v[0-9]+_m?[0-9]+$} $corner ""]
    return "${process}_[string map {. v} $vdd]_[string map {- m} $temp]"
}

proc start {run} {
    lassign [split $run :] bench corner temp vdd
    set case [case_name $corner $temp $vdd]
    set folder build/crossings/${bench}_$case
    file delete -force $folder
    set command [list signoff sim benches/crossings.toml $bench --corner $corner --samples 0 --out $folder]
    if {$temp ne ""} {
        lappend command --at temp=$temp --at vdd=$vdd
    }
    if {$::schematic} {
        lappend command --schematic
    }
    set pipe [open "|$command 2>@1"]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $bench $corner $case]
    incr ::running
}

proc collect {pipe bench corner case} {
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
                if {[llength $::kept] == 0 || $name in $::kept} {
                    dict set ::results $bench $case $name $value
                }
            }
            dict set ::done $bench $case 1
        }
        return
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe}] || ![dict exists $::done $bench $case]} {
            puts stderr "crossings: $bench at $case printed no figures"
            lappend ::failed "$bench at $case"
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

# one table a bench, a row a case in the order given
set cases [dict create]
foreach run $runs {
    lassign [split $run :] bench corner temp vdd
    dict lappend cases $bench [case_name $corner $temp $vdd]
}
if {$schematic} {
    set netlist "on the\nschematic."
} else {
    set netlist "on the\nextracted driver core and comparator, with the DAC and switches on the schematic."
}
set handle [open $output w]
set title [string totitle [string map {_ " "} [file rootname [file tail $output]]]]
puts $handle "$title\n[string repeat = [string length $title]]"
puts $handle "\nWritten by benches/crossings.tcl from \`\`signoff sim benches/crossings.toml\`\` runs $netlist"
puts $handle "A case is named by its process, supply and temperature, with the passives of its process corner"
puts $handle "unless named (ff_wcs is fast MOS with wcs resistors and capacitors). A blank cell is a figure"
puts $handle "that the run did not print, and a run that printed none is listed as a failure."
dict for {bench columns} $cases {
    set names {}
    foreach case $columns {
        if {[dict exists $results $bench $case]} {
            foreach name [dict keys [dict get $results $bench $case]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
    }
    set title "Bench $bench"
    puts $handle "\n$title\n[string repeat - [string length $title]]\n"
    puts $handle ".. list-table::\n   :header-rows: 1\n"
    puts $handle "   * - Case"
    foreach name $names {
        puts $handle "     - $name"
    }
    foreach case $columns {
        puts $handle "   * - $case"
        foreach name $names {
            set value [expr {[dict exists $results $bench $case $name] ? [dict get $results $bench $case $name] : ""}]
            puts $handle "     - $value"
        }
    }
}
if {[llength $failed] > 0} {
    puts $handle "\nRuns that printed no figure: [join $failed {, }]."
}
close $handle
puts "crossings: [llength $runs] runs, $failures without figures, table in $output"
exit [expr {$failures > 0}]
