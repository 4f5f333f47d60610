foreach name {FLOW_MODE FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
}
if {$::env(FLOW_MODE) ni {timing delays power}} {
    error "timing: FLOW_MODE is timing, delays or power, not $::env(FLOW_MODE)"
}
set inputs {}
switch $::env(FLOW_MODE) {
    delays {
        set inputs FLOW_SDF_OUT
    }
    power {
        set inputs {FLOW_VCD FLOW_SCOPE}
    }
}
foreach name $inputs {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# set again here, so that sign-off keeps its 5% whatever the constraints hold
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# parasitics
# The clock tree's dummy loads drive nothing and have no parasitics, so only an unannotated
# driver with a load counts.
proc loaded_unannotated {} {
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set text [sta::redirect_string_end]
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^\s+(\S+)$} $line -> name]} continue
        if {[string first / $name] < 0} {
            incr count
            continue
        }
        set net [get_nets -of_objects [get_pins $name]]
        if {$net eq "NULL"} continue
        if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
            incr count
        }
    }
    return [list $count $text]
}
lassign [loaded_unannotated] unannotated annotation

sta::redirect_string_begin
if {$::env(FLOW_MODE) eq "timing"} {
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_tns -digits 4
    check_setup -verbose
    sta::report_line "electrical checks"
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    sta::report_line "end of electrical checks"
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
} elseif {$::env(FLOW_MODE) eq "delays"} {
    # the simulation that sets the activity runs on plain delays, without the sign-off derate
    unset_timing_derate
    write_sdf -divider / -digits 4 -no_timestamp -no_version $::env(FLOW_SDF_OUT)
} else {
    # Every pin's activity comes from the netlist's simulation. Anything the VCD leaves out
    # falls back to the timer's own defaults, and the annotation count shows how much that is.
    sta::report_line "activity annotation"
    read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)
    report_activity_annotation
    sta::report_line "end of activity annotation"
    report_power -digits 6

    # size, without the fill cells
    set block [ord::get_db_block]
    set microns [[ord::get_db_tech] getDbUnitsPerMicron]
    set die [$block getDieArea]
    set area [expr {double([$die dx]) * [$die dy] / $microns / $microns}]
    set cells 0
    foreach instance [$block getInsts] {
        if {![[$instance getMaster] isFiller]} {
            incr cells
        }
    }
}
set text [sta::redirect_string_end]

set report [open $::env(FLOW_REPORT) w]
puts $report "corner liberty $::env(FLOW_LIBERTY)"
puts $report "loaded drivers without parasitics $unannotated"
puts $report $annotation
puts $report $text
if {$::env(FLOW_MODE) eq "power"} {
    puts $report "die area um2 [format %.1f $area]"
    puts $report "standard cells $cells"
}
close $report
