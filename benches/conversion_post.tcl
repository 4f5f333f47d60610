# Codes of the conversion deck's run, from conversion.txt, against the ideal transfer after an endpoint trim.
# The first valid code is the dummy conversion and is left out.

source [file join [file dirname [info script]] measure.tcl]

# ideal code of a column level: the driver maps it onto vr4 + 2 (vr4 - v), the DAC spans vrefn to vrefp
proc ideal_code {level} {
    set dac [expr {0.4 + 2.0 * (0.4 - $level)}]
    return [expr {1024.0 * ($dac - 0.3) / 0.6}]
}

# the eight column levels, first to last in seven equal steps, from the file that the deck includes
proc conversion_levels {path} {
    if {![file readable $path]} {
        error "conversion: no level file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set ends {}
    foreach name {level_first level_last} {
        if {![regexp "\\m$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "conversion: $path gives no number for $name"
        }
        lappend ends $value
    }
    lassign $ends first last
    set levels {}
    for {set index 0} {$index < 8} {incr index} {
        lappend levels [expr {$first + $index * ($last - $first) / 7.0}]
    }
    return $levels
}

proc conversion_report {path levels} {
    set table [measure::read_table $path]
    set time [measure::column $table time]
    set valid [measure::column $table valid]
    set bits {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend bits [measure::column $table code$bit]
    }
    set half [expr {0.5 * [tcl::mathfunc::max {*}$valid]}]

    set codes [lrange [measure::codes $time $valid $bits $half] 1 end]
    if {[llength $codes] != [llength $levels]} {
        error "conversion: [llength $codes] codes after the dummy one for [llength $levels] levels"
    }
    set ideal {}
    foreach level $levels {
        lappend ideal [ideal_code $level]
    }
    set errors [measure::endpoint_errors $codes $ideal]
    set labelled [dict create]
    foreach level $levels error $errors {
        dict set labelled $level $error
    }
    lassign [measure::worst $labelled] where worst
    return [list codes $codes errors $errors max_error_lsb [expr {abs($worst)}] worst_level $where]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "conversion_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        set levels [conversion_levels [file join [file dirname [info script]] conversion_levels.spice]]
        conversion_report [file join $::env(SIGNOFF_DIR) conversion.txt] $levels
    } report]} {
        puts stderr $report
        exit 1
    }
    foreach level $levels code [dict get $report codes] error [dict get $report errors] {
        set name code_[string map {. v} [format %.3f $level]]
        puts "$name = $code"
        puts "error_[string range $name 5 end]_lsb = [format %.2f $error]"
    }
    puts "max_error_lsb = [format %.3f [dict get $report max_error_lsb]]"
}
