# Measurements on ngspice tables for the channel's benches.
# A table is written by wrdata with wr_singlescale and wr_vecnames set: one header line of
# vector names, then one row of numbers for each time point.

namespace eval measure {
    namespace export *
}

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "measure: $path has no header of vector names"
    }
    set columns [lrepeat [llength $names] {}]
    set rows 0
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "measure: $path: row [expr {$rows + 1}] has [llength $values] values for [llength $names] names"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "measure: $path: row [expr {$rows + 1}] holds '$value', which is not a number"
            }
        }
        set index 0
        foreach value $values {
            lset columns $index end+1 $value
            incr index
        }
        incr rows
    }
    if {$rows < 2} {
        error "measure: $path holds fewer than two rows"
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table [string tolower $name] $column
    }
    return $table
}

proc measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "measure: the table has no vector $name (it has [join [dict keys $table] {, }])"
    }
    return [dict get $table $key]
}

# linear interpolation, refusing times outside the table
proc measure::value_at {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        error "measure: time $time lies outside the table ($first to $last)"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# times at which values cross level in the given direction (rise or fall)
proc measure::edges {times values level direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# the entry of a dict {label value ...} of largest magnitude, as {label value}
proc measure::worst {labelled} {
    if {[dict size $labelled] == 0} {
        error "measure: nothing to choose the worst from"
    }
    set best_label ""
    set best ""
    dict for {label value} $labelled {
        if {$best eq "" || abs($value) > abs($best)} {
            set best_label $label
            set best $value
        }
    }
    return [list $best_label $best]
}

# time after start from which |values - final| stays within band, or stop if it never does
proc measure::settle_time {times values start stop final band} {
    set last_out $start
    set next_in ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$time > $stop} {
            break
        }
        set error [expr {abs($value - $final)}]
        if {$error > $band} {
            set last_out $time
            set last_error $error
            set next_in ""
        } elseif {$next_in eq ""} {
            set next_in $time
            set next_error $error
        }
    }
    if {$next_in eq "" || $last_out == $start} {
        return [expr {($next_in eq "" ? $stop : $last_out) - $start}]
    }

    # interpolate the error between the last point outside the band and the first inside
    set crossing [expr {$last_out + ($last_error - $band) * ($next_in - $last_out) / ($last_error - $next_error)}]
    return [expr {$crossing - $start}]
}

# codes read from logic vectors at the middle of each valid pulse, MSB first in bits
proc measure::codes {times valid bits threshold} {
    set rises [edges $times $valid $threshold rise]
    set falls [edges $times $valid $threshold fall]
    set codes {}
    foreach rise $rises {
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            break
        }
        set middle [expr {0.5 * ($rise + $fall)}]
        set code 0
        foreach bit $bits {
            set level [value_at $times $bit $middle]
            set code [expr {2 * $code + ($level > $threshold)}]
        }
        lappend codes $code
    }
    return $codes
}

# errors in LSB after a straight line through the first and last codes maps them onto the ideal ones
proc measure::endpoint_errors {codes ideal} {
    if {[llength $codes] != [llength $ideal] || [llength $codes] < 3} {
        error "measure: [llength $codes] codes against [llength $ideal] ideal values"
    }
    set c0 [lindex $codes 0]
    set c1 [lindex $codes end]
    set i0 [lindex $ideal 0]
    set i1 [lindex $ideal end]
    if {$c1 == $c0} {
        error "measure: the end codes are equal ($c0), so no gain can be trimmed"
    }
    set gain [expr {double($i1 - $i0) / ($c1 - $c0)}]
    set errors {}
    foreach code $codes target $ideal {
        lappend errors [expr {$i0 + $gain * ($code - $c0) - $target}]
    }
    return $errors
}
