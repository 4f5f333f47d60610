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

# the script as a whole
test script-no-flow {without FLOW_HOME the script stops before the flow and prints no figure} -body {
    set script [file join $here .. flow flow.tcl]
    set status [catch {exec env -u FLOW_HOME tclsh $script 2>@1} output]
    list $status [regexp -line {^\S+ = } $output] [string match "*FLOW_HOME does not name a folder*" $output]
} -result {1 0 1}

cleanupTests
