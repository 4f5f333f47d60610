# Model parameters from the block decks' tables and logs

namespace eval parameters {
    namespace export *
}

# every 'name = number' line of an ngspice log
proc parameters::figures {path} {
    if {![file readable $path]} {
        error "parameters: no log at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc parameters::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "parameters: no figure $name"
    }
    return [dict get $figures $name]
}

# least squares by the normal equations, for a polynomial of the given degree in x - centre
proc parameters::polynomial {xs ys degree centre} {
    if {[llength $xs] != [llength $ys] || [llength $xs] <= $degree} {
        error "parameters: [llength $xs] points for [llength $ys] values cannot fit degree $degree"
    }
    set size [expr {$degree + 1}]
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach x $xs y $ys {
        set u [expr {$x - $centre}]
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $u ** ($row + $column)}]
            }
            lset matrix $row $size [expr {[lindex $matrix $row $size] + $y * $u ** $row}]
        }
    }

    # elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set lead [lindex $matrix $pivot $pivot]
        if {abs($lead) < 1e-300} {
            error "parameters: the points do not fix a polynomial of degree $degree"
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / $lead}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column \
                    [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

proc parameters::evaluate {coefficients x centre} {
    set u [expr {$x - $centre}]
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $u + $coefficient}]
    }
    return $value
}

# largest distance of the points from the fit
proc parameters::residue {coefficients xs ys centre} {
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - [evaluate $coefficients $x $centre]))}]
    }
    return $worst
}

# The output's recovery from a kick at edge (s): the point farthest from the final value within
# 5 ns, the steepest slope over 1 ns after it, and the time constant between the last crossings of
# 10 mV and 1 mV from the value at the end of the window.
proc parameters::recovery {times values edge window} {
    set before ""
    set final ""
    foreach time $times value $values {
        if {$time <= $edge} {
            set before $value
        } elseif {$time <= $edge + $window} {
            set final $value
        }
    }
    if {$before eq "" || $final eq ""} {
        error "parameters: no samples around the edge at $edge s"
    }
    set extreme ""
    set extreme_time ""
    foreach time $times value $values {
        if {$time > $edge && $time <= $edge + 5e-9} {
            if {$extreme eq "" || abs($value - $final) > abs($extreme - $final)} {
                set extreme $value
                set extreme_time $time
            }
        }
    }
    if {$extreme eq ""} {
        error "parameters: no samples within 5 ns of the edge at $edge s"
    }

    set slew 0.0
    set count [llength $times]
    set later 0
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time < $extreme_time} {
            continue
        }
        if {$time + 1e-9 > $edge + $window} {
            break
        }
        while {$later < $count && [lindex $times $later] < $time + 1e-9} {
            incr later
        }
        if {$later >= $count} {
            break
        }
        set slope [expr {abs([lindex $values $later] - [lindex $values $index]) \
            / ([lindex $times $later] - $time)}]
        set slew [expr {max($slew, $slope)}]
    }

    set last_large ""
    set last_small ""
    foreach time $times value $values {
        if {$time < $extreme_time || $time > $edge + $window} {
            continue
        }
        set error [expr {abs($value - $final)}]
        if {$error >= 10e-3} {
            set last_large $time
        }
        if {$error >= 1e-3} {
            set last_small $time
        }
    }
    if {$last_large eq "" || $last_small eq "" || $last_small <= $last_large} {
        error "parameters: the recovery after $edge s does not pass from 10 mV to 1 mV in the window"
    }
    set tau [expr {($last_small - $last_large) / log(10.0)}]
    if {$last_small + 3.0 * $tau > $edge + $window} {
        error "parameters: the window after $edge s ends within three time constants of the 1 mV crossing, so its last value is not the final one"
    }
    set direction [expr {$final > $extreme ? "rise" : "fall"}]
    return [list direction $direction before $before extreme $extreme final $final slew $slew tau $tau]
}

# Each comparator decision of a converting channel's table: the top plate against vcm 0.3 ns before
# clkc rises, the pattern on the bottom plates then, the value sampled at the last falling edge of
# sample, and comp 3 ns after the edge.
proc parameters::decisions {table} {
    set times [measure::column $table time]
    set half [expr {[tcl::mathfunc::max {*}[measure::column $table clkc]] / 2.0}]
    if {$half <= 0.2} {
        error "parameters: clkc never rises in the table"
    }
    set samplings [measure::edges $times [measure::column $table sample] $half fall]
    set strobes [measure::edges $times [measure::column $table clkc] $half rise]
    if {[llength $samplings] == 0 || [llength $strobes] == 0} {
        error "parameters: the table holds [llength $samplings] samplings and [llength $strobes] decisions"
    }
    set decisions {}
    foreach strobe $strobes {
        set sampled ""
        foreach sampling $samplings {
            if {$sampling < $strobe} {
                set sampled [measure::value_at $times [measure::column $table bottom] $sampling]
            }
        }
        if {$sampled eq ""} {
            continue
        }
        set before [expr {$strobe - 0.3e-9}]
        set code 0
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            set level [measure::value_at $times [measure::column $table b$bit] $before]
            set code [expr {2 * $code + ($level > $half)}]
        }
        set refp [measure::value_at $times [measure::column $table refp] $before]
        set refn [measure::value_at $times [measure::column $table refn] $before]
        set top [expr {[measure::value_at $times [measure::column $table top] $before] \
            - [measure::value_at $times [measure::column $table vcm] $before]}]
        set comp [measure::value_at $times [measure::column $table comp] [expr {$strobe + 3e-9}]]
        lappend decisions [dict create sampled $sampled pattern [expr {$refn + ($refp - $refn) * $code / 1024.0}] \
            code $code top $top decision [expr {$comp > $half}]]
    }
    if {[llength $decisions] < 4} {
        error "parameters: [llength $decisions] decisions after a sampling are too few"
    }
    return $decisions
}

# The top plate against vcm is top_step + attenuation (pattern - sampled), fitted where the pattern
# is within 40 mV of the sampled value, as at the decisions that set the code. In each conversion
# the decision turns where pattern - sampled passes a point between the highest difference decided
# low and the lowest decided high, and the turns of the conversions are returned with their
# sampled values.
proc parameters::top_plate {decisions} {
    set xs {}
    set ys {}
    set brackets [dict create]
    foreach decision $decisions {
        set sampled [dict get $decision sampled]
        set difference [expr {[dict get $decision pattern] - $sampled}]
        if {abs($difference) < 40e-3} {
            lappend xs $difference
            lappend ys [dict get $decision top]
        }
        if {![dict exists $brackets $sampled]} {
            dict set brackets $sampled {low {} high {}}
        }
        set side [expr {[dict get $decision decision] ? "high" : "low"}]
        dict set brackets $sampled $side [concat [dict get $brackets $sampled $side] $difference]
    }
    if {[llength $xs] < 3} {
        error "parameters: [llength $xs] decisions within 40 mV of the sampled value are too few for a fit"
    }
    lassign [polynomial $xs $ys 1 0.0] step attenuation

    set turns {}
    dict for {sampled sides} $brackets {
        set lows [dict get $sides low]
        set highs [dict get $sides high]
        if {[llength $lows] == 0 || [llength $highs] == 0} {
            error "parameters: the decisions after sampling $sampled V are all alike, so they bracket no turn"
        }
        set low [tcl::mathfunc::max {*}$lows]
        set high [tcl::mathfunc::min {*}$highs]
        if {$low >= $high} {
            error "parameters: after sampling $sampled V a pattern [expr {$low * 1e3}] mV from it was decided low and one [expr {$high * 1e3}] mV from it high"
        }
        lappend turns [list sampled $sampled turn [expr {($low + $high) / 2.0}] bracket [expr {$high - $low}]]
    }
    return [list attenuation $attenuation top_step $step turns $turns]
}
