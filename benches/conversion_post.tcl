# Codes of the conversion deck's run, from conversion.txt, against the ideal transfer after an endpoint trim.
# The first valid code is the dummy conversion and is left out.

source [file join [file dirname [info script]] measure.tcl]

# ideal code of a column level: the driver maps it onto vr4 + 2 (vr4 - v), the DAC spans vrefn to vrefp
proc ideal_code {level} {
    set dac [expr {0.4 + 2.0 * (0.4 - $level)}]
    return [expr {1024.0 * ($dac - 0.3) / 0.6}]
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
    set levels {0.16 0.20 0.24 0.28 0.32 0.36 0.40 0.44}
    if {[catch {conversion_report [file join $::env(SIGNOFF_DIR) conversion.txt] $levels} report]} {
        puts stderr $report
        exit 1
    }
    foreach level $levels code [dict get $report codes] error [dict get $report errors] {
        set name code_[string map {. v} [format %.2f $level]]
        puts "$name = $code"
        puts "error_[string range $name 5 end]_lsb = [format %.2f $error]"
    }
    puts "max_error_lsb = [format %.3f [dict get $report max_error_lsb]]"
}
