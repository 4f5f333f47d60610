#!/usr/bin/env tclsh
# Netlists each leaf schematic as a .subckt with the parameters of its symbol.
# xschem leaves the parameters off a top-level .subckt line, so each leaf is netlisted
# through a one-instance wrapper and its own block is cut out of the result.

set here [file dirname [file normalize [info script]]]
lassign $argv out_dir
file mkdir $out_dir
set out_dir [file normalize $out_dir]
set cells [lrange $argv 1 end]

set env(PDK) ihp-sg13g2
file mkdir [file join $env(HOME) .xschem]

foreach cell $cells {
    set work [file join $out_dir $cell.work]
    file mkdir $work
    set wrapper [file join $work wrap_$cell.sch]
    set handle [open $wrapper w]
    puts $handle "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $handle "C {$cell.sym} 0 0 0 0 {name=x1}"
    close $handle

    # the wrapper's own pins float, so xschem exits non-zero; only the leaf's section counts
    catch {exec xschem -n -s -q -x --rcfile [file join $here xschemrc] \
        --tcl {set undo_type memory} -o $work -N wrap_$cell.spice $wrapper < /dev/null 2>@1} log
    set section ""
    foreach line [split $log \n] {
        if {[string match -----------* $line]} {
            set section [file tail $line]
        } elseif {$section eq "$cell.sch" && [string match -nocase *error* $line]} {
            puts stderr "netlist.tcl: $cell: $line"
            exit 1
        }
    }
    set handle [open [file join $work wrap_$cell.spice]]
    set text [read $handle]
    close $handle

    set start [string first "\n.subckt $cell " $text]
    if {$start < 0} {
        puts stderr "netlist.tcl: no .subckt $cell in the netlist of $wrapper"
        exit 1
    }
    set stop [string first "\n.ends" $text $start]
    set block [string range $text [expr {$start + 1}] [expr {$stop + 5}]]
    regsub -all {[ \t]+\n} $block "\n" block

    set handle [open [file join $out_dir $cell.spice] w]
    puts $handle "* $cell, netlisted from xschem/$cell.sch by xschem/netlist.tcl"
    puts $handle $block
    close $handle
    file delete -force $work
}
