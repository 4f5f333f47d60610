# Settling of the DAC side after each rising track edge, from settling.txt of the deck. The record
# starts in track, and that first window is not an edge, so it is never measured.
# The error of bit k is its bottom-to-top voltage against the value at the end of that long track.

source [file join [file dirname [info script]] measure.tcl]

proc settling_report {path} {
    set table [measure::read_table $path]
    set time [measure::column $table time]
    set track [measure::column $table track]
    set sample [measure::column $table sample]
    set top [measure::column $table top]
    set half [expr {0.5 * [tcl::mathfunc::max {*}$track]}]

    set track_edges [measure::edges $time $track $half rise]
    set sample_edges [measure::edges $time $sample $half fall]
    if {[llength $track_edges] == 0} {
        error "settling: no rising track edge"
    }

    # bottom-to-top voltage of each bit
    set differences {}
    for {set bit 0} {$bit < 10} {incr bit} {
        set difference {}
        foreach b [measure::column $table bot$bit] t $top {
            lappend difference [expr {$b - $t}]
        }
        lappend differences $difference
    }

    set errors40 [dict create]
    set errors50 [dict create]
    set settle [dict create]
    foreach edge $track_edges {
        set end ""
        foreach candidate $sample_edges {
            if {$candidate > $edge} {
                set end [expr {$candidate - 1e-9}]
                break
            }
        }
        if {$end eq "" || $end < $edge + 100e-9} {
            error "settling: the track that starts at $edge s has no long window after it"
        }
        for {set bit 0} {$bit < 10} {incr bit} {
            set difference [lindex $differences $bit]
            set final [measure::value_at $time $difference $end]
            set label "edge [format %.1f [expr {$edge * 1e9}]] ns, bit $bit"
            dict set errors40 $label [expr {[measure::value_at $time $difference [expr {$edge + 40e-9}]] - $final}]
            dict set errors50 $label [expr {[measure::value_at $time $difference [expr {$edge + 50e-9}]] - $final}]
            dict set settle $label [measure::settle_time $time $difference $edge $end $final 0.29e-3]
        }
    }

    lassign [measure::worst $errors50] where50 worst50
    lassign [measure::worst $errors40] where40 worst40
    lassign [measure::worst $settle] where_settle worst_settle
    return [list \
        error_50ns_mv [expr {abs($worst50) * 1e3}] \
        error_40ns_mv [expr {abs($worst40) * 1e3}] \
        settle_ns [expr {$worst_settle * 1e9}] \
        worst_case $where50]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "settling_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {settling_report [file join $::env(SIGNOFF_DIR) settling.txt]} report]} {
        puts stderr $report
        exit 1
    }
    foreach name {error_50ns_mv error_40ns_mv settle_ns} {
        puts "$name = [format %.4g [dict get $report $name]]"
    }
    puts "worst case: [dict get $report worst_case]"
}
