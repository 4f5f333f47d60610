package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow flow.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# the slow corner's excerpt with one change, as a temporary file
proc variant {pattern replacement name} {
    set handle [open [case flow_timing_slow.rpt]]
    set text [read $handle]
    close $handle
    if {![regsub -line -- $pattern $text $replacement text]} {
        error "variant: $pattern matches nothing"
    }
    return [makeFile [string trimright $text \n] $name]
}

# timing reports of one corner
test timing-known {worst setup and hold slack of one corner} -body {
    flow::corner_slacks [case flow_timing_slow.rpt]
} -result {setup 0.8356 hold 0.3946 electrical 0}

set slow [flow::corner_slacks [case flow_timing_slow.rpt]]
set fast [flow::corner_slacks [case flow_timing_fast.rpt]]

# setup is worst at slow and hold at fast, so each order has to pick both right
test worst-slow-first {worst of two corners, slow listed first} -body {
    set corners [dict create slow $slow fast $fast]
    list [flow::worst $corners setup] [flow::worst $corners hold]
} -result {{slow 0.8356} {fast 0.1382}}

test worst-fast-first {worst of two corners, fast listed first} -body {
    set corners [dict create fast $fast slow $slow]
    list [flow::worst $corners setup] [flow::worst $corners hold]
} -result {{slow 0.8356} {fast 0.1382}}

test worst-negative {a negative slack wins over a positive one} -body {
    flow::worst [dict create slow {setup -0.25 hold 0.1} fast {setup 0.5 hold 0.2}] setup
} -result {slow -0.25}

test electrical-violations {slew, capacitance and fanout violations are counted} -body {
    dict get [flow::corner_slacks [case flow_timing_electrical.rpt]] electrical
} -result 3

test electrical-worst {the largest count over the corners, in either order} -body {
    set electrical [flow::corner_slacks [case flow_timing_electrical.rpt]]
    list [flow::worst [dict create slow $electrical fast $fast] electrical 1] \
        [flow::worst [dict create fast $fast slow $electrical] electrical 1]
} -result {{slow 3} {slow 3}}

test electrical-missing {a report without the electrical checks fails} -body {
    flow::corner_slacks [variant {^(end of )?electrical checks$} {} noelectrical.rpt]
} -returnCodes error -match glob -result {*has no electrical checks}

test worst-empty {no corner fails} -body {
    flow::worst {} setup
} -returnCodes error -match glob -result {*no corner*}

test timing-garbled {a slack that is not a number fails} -body {
    flow::corner_slacks [case flow_timing_garbled.rpt]
} -returnCodes error -match glob -result {*gives '0.39a6' for worst hold slack, which is not a number}

test timing-infinite {an unconstrained corner's INF fails} -body {
    flow::corner_slacks [variant {^worst slack max \S+$} {worst slack max INF} infinite.rpt]
} -returnCodes error -match glob -result {*gives 'INF' for worst setup slack*}

test timing-no-slack {a report without its slack lines fails} -body {
    flow::corner_slacks [variant {^worst slack max \S+$} {} noslack.rpt]
} -returnCodes error -match glob -result {*has no worst setup slack}

test timing-twice {two lines for one slack fail} -body {
    flow::corner_slacks [variant {^(worst slack max \S+)$} "\\1\nworst slack max 0.5" twice.rpt]
} -returnCodes error -match glob -result {*has 2 lines for worst setup slack}

test timing-unannotated {a loaded driver without parasitics fails} -body {
    flow::corner_slacks [case flow_timing_unannotated.rpt]
} -returnCodes error -match glob -result {*2 loaded drivers have no parasitics}

test timing-missing {a missing report fails} -body {
    flow::corner_slacks [case flow_no_such_report.rpt]
} -returnCodes error -match glob -result {flow: no timing report at *}

# detailed routing
test route-clean {the last iteration's count, with an empty report} -body {
    flow::route_drc [case flow_route_clean.log] [case flow_route_drc_clean.rpt]
} -result 0

test route-open {violations left after the last iteration} -body {
    flow::route_drc [case flow_route_open.log] [case flow_route_drc_open.rpt]
} -result 3

test route-disagree {a report that disagrees with the log fails} -body {
    flow::route_drc [case flow_route_open.log] [case flow_route_drc_clean.rpt]
} -returnCodes error -match glob -result {*lists 0 violations and * counts 3}

test route-no-count {a log that stops before any count fails} -body {
    flow::route_drc [case flow_route_nocount.log] [case flow_route_drc_clean.rpt]
} -returnCodes error -match glob -result {*has no violation count}

test route-no-report {a missing report fails} -body {
    flow::route_drc [case flow_route_clean.log] [case flow_no_such_report.rpt]
} -returnCodes error -match glob -result {flow: no detailed routing DRC report at *}

# KLayout
test klayout-clean {a database without items} -body {
    flow::klayout_drc [case flow_klayout_clean.lyrdb]
} -result 0

test klayout-open {each item is a violation} -body {
    flow::klayout_drc [case flow_klayout_open.lyrdb]
} -result 2

test klayout-truncated {a database cut short fails} -body {
    flow::klayout_drc [case flow_klayout_truncated.lyrdb]
} -returnCodes error -match glob -result {*not a whole KLayout report database}

test klayout-missing {a missing database fails} -body {
    flow::klayout_drc [case flow_no_such_report.lyrdb]
} -returnCodes error -match glob -result {flow: no KLayout report database at *}

# power
test power-known {total power, die area and cells} -body {
    set power [flow::power_report [case flow_power_typ.rpt]]
    list [dict get $power total_w] [dict get $power die_area_um2] [dict get $power cells]
} -result {1.916176e-04 9966.0 166}

test supply-known {supply current at 1.2 V in uA} -body {
    format %.2f [flow::supply_ua 1.916176e-04]
} -result 159.68

test power-garbled {a total that is not a number fails} -body {
    flow::power_report [case flow_power_garbled.rpt]
} -returnCodes error -match glob -result {*gives '-nan' for total power*}

test power-no-table {a report without the power table fails} -body {
    flow::power_report [case flow_timing_slow.rpt]
} -returnCodes error -match glob -result {*has no power table in watts}

test power-missing {a missing report fails} -body {
    flow::power_report [case flow_no_such_report.rpt]
} -returnCodes error -match glob -result {flow: no power report at *}

# activity from the netlist's simulation
# the report with activity, with changes given as pattern and replacement pairs
proc power_variant {name args} {
    set handle [open [case flow_power_vcd.rpt]]
    set text [read $handle]
    close $handle
    foreach {pattern replacement} $args {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "power_variant: $pattern matches nothing"
        }
    }
    return [makeFile [string trimright $text \n] $name]
}

test activity-known {annotated pins and their share} -body {
    flow::activity_annotation [case flow_power_vcd.rpt] 0.95
} -result {pins 545 fraction 1.0}

test activity-power {the power table of a report with activity} -body {
    dict get [flow::power_report [case flow_power_vcd.rpt]] total_w
} -result 2.381232e-04

test activity-garbled {a count line of another form fails} -body {
    flow::activity_annotation [case flow_power_vcd_garbled.rpt] 0.95
} -returnCodes error -match glob -result {*unparsed line 'vcd           545 of 545'*}

test activity-missing {a missing report fails} -body {
    flow::activity_annotation [case flow_no_such_report.rpt] 0.95
} -returnCodes error -match glob -result {flow: no power report at *}

test activity-none {a report without the annotation fails} -body {
    flow::activity_annotation [case flow_power_typ.rpt] 0.95
} -returnCodes error -match glob -result {*has no activity annotation}

test activity-few {too small a share of annotated pins fails} -body {
    flow::activity_annotation [power_variant few.rpt {^unannotated\s+0$} {unannotated    60}] 0.95
} -returnCodes error -match glob -result {*annotates 545 pins, 90.1% of them, fewer than 95%*}

test activity-zero {a VCD that annotates nothing fails} -body {
    flow::activity_annotation [power_variant zero.rpt {^Annotated 545 pin activities\.$} {Annotated 0 pin activities.} \
        {^vcd\s+545\n} {}] 0.95
} -returnCodes error -match glob -result {*annotates no pins*}

test activity-disagree {a count that disagrees with read_vcd fails} -body {
    flow::activity_annotation [power_variant disagree.rpt {^vcd\s+545$} {vcd           540}] 0.95
} -returnCodes error -match glob -result {*annotated 545 pins and the report counts 540}

test activity-twice {two lines for one count fail} -body {
    flow::activity_annotation [power_variant twice.rpt {^(unannotated\s+0)$} "\\1\nunannotated     0"] 0.95
} -returnCodes error -match glob -result {*two lines for the unannotated pin count}

test activity-user {an activity set by hand fails} -body {
    flow::activity_annotation [power_variant input.rpt {^(unannotated\s+0)$} "input           3\n\\1"] 0.95
} -returnCodes error -match glob -result {*unparsed line 'input           3'*}

test activity-clock-period {a clk period that differs from the constraints fails} -body {
    flow::activity_annotation [power_variant period.rpt {^\[WARNING STA-1452\] clock clkc .*$} \
        {[WARNING STA-1452] clock clk vcd period 13.000 differs from SDC clock period 12.500}] 0.95
} -returnCodes error -match glob -result {*unparsed line '*clock clk vcd period 13.000*'*}

test activity-strobe-period {a strobe period other than 16/10 of the clock's fails} -body {
    flow::activity_annotation [power_variant strobe.rpt {vcd period 20\.000} {vcd period 25.000}] 0.95
} -returnCodes error -match glob -result {*unparsed line '*clock clkc vcd period 25.000*'*}

test activity-zero-time {a VCD without duration fails} -body {
    flow::activity_annotation [power_variant time.rpt {^(Annotated 545)} "\[WARNING STA-1450\] VCD max time is zero.\n\\1"] 0.95
} -returnCodes error -match glob -result {*unparsed line '*VCD max time is zero.'*}

test netlist-known {the netlist's simulation log} -body {
    flow::netlist_check [case flow_activity.log] 100
} -result 100

test netlist-failures {a wrong code in the netlist's simulation fails} -body {
    set handle [open [case flow_activity.log]]
    set text [read $handle]
    close $handle
    flow::netlist_check [makeFile [string map {"failures = 0" "failures = 2"} $text] failing.log] 100
} -returnCodes error -match glob -result {*gave 2 wrong codes*}

test netlist-sdf-error {an SDF error in the netlist's simulation fails} -body {
    set handle [open [case flow_activity.log]]
    set text [read $handle]
    close $handle
    set error "SDF ERROR: 6_final_typ.sdf:39: Submodule code_gate in port path not found!"
    flow::netlist_check [makeFile "$error\n$text" sdf_error.log] 100
} -returnCodes error -match glob -result {*unexpected line 'SDF ERROR: *'*}

test netlist-short {a record with fewer conversions fails} -body {
    flow::netlist_check [case flow_activity.log] 120
} -returnCodes error -match glob -result {*checks 100 conversions of 120}

test netlist-missing {a missing log fails} -body {
    flow::netlist_check [case flow_no_such_report.log] 100
} -returnCodes error -match glob -result {flow: no netlist simulation log at *}

# the VCD itself, written here because waveforms are not kept in the project
test vcd-known {a VCD with a time step after its definitions} -body {
    flow::activity_file [makeFile "\$timescale 1ps \$end\n\$var wire 1 ! clk \$end\n\$enddefinitions \$end\n#0\n0!\n#6250\n1!" known.vcd]
} -result {}

test vcd-missing {a missing VCD fails} -body {
    flow::activity_file [case flow_no_such_file.vcd]
} -returnCodes error -match glob -result {flow: no VCD at *}

test vcd-empty {an empty VCD fails} -body {
    set path [makeFile "" empty.vcd]
    close [open $path w]
    flow::activity_file $path
} -returnCodes error -match glob -result {*is empty}

test vcd-header {a VCD cut off after its definitions fails} -body {
    flow::activity_file [makeFile "\$timescale 1ps \$end\n\$var wire 1 ! clk \$end\n\$enddefinitions \$end" header.vcd]
} -returnCodes error -match glob -result {*no time step after its definitions}

test vcd-truncated {a VCD cut off inside its definitions fails} -body {
    flow::activity_file [makeFile "\$timescale 1ps \$end\n\$var wire 1 ! clk" truncated.vcd]
} -returnCodes error -match glob -result {*no end of definitions}

# the script as a whole
test script-no-flow {without FLOW_HOME the script stops before the flow and prints no figure} -body {
    set script [file join $here .. flow flow.tcl]
    set status [catch {exec env -u FLOW_HOME tclsh $script 2>@1} output]
    list $status [regexp -line {^\S+ = } $output] [string match "*FLOW_HOME does not name a folder*" $output]
} -result {1 0 1}

cleanupTests
