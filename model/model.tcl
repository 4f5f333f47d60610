# The model bench: block decks at the corner give the parameters, the model converts the conversion
# bench's eight levels and a tone, and the transistor channel converts the same eight levels.

set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root benches measure.tcl]
source [file join $model_root benches conversion_post.tcl]
source [file join $model_root model parameters.tcl]
source [file join $model_root model sndr.tcl]

namespace eval model {
    variable cells {driver_core tgate dac_switch comparator}
    variable sources {noise_source.sv driver.sv track.sv dac.sv comparator.sv channel.sv model_bench.sv}

    # column levels of top_step.sp, near both ends of the span and in its middle, away from the
    # major carries at every corner's gain code
    variable top_levels {high 0.175 middle 0.27 low 0.43}
}

# The deck with its includes read in and $ROOT put in. Subcircuits of the listed cells are left out,
# because the sign-off's netlist brings them, and .param lines take the values given.
proc model::flat_deck {path root settings} {
    variable cells
    if {![file readable $path]} {
        error "model: no deck at $path"
    }
    set handle [open $path]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set lines {}
    set skipping 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            lappend lines [flat_deck $name $root $settings]
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name in $cells} {
            set skipping 1
        }
        if {$skipping} {
            if {[regexp -nocase {^\.ends} $line]} {
                set skipping 0
            }
            continue
        }
        if {[regexp -nocase {^\.param\s} $line]} {
            dict for {name value} $settings {
                regsub "(\\m$name\\s*=\\s*)\\S+" $line "\\1$value" line
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# a deck in a folder, through the corner's header and the sign-off's netlist
proc model::write_deck {directory name deck root settings} {
    set body [flat_deck $deck $root $settings]
    dict for {setting value} $settings {
        if {![regexp -line -nocase "^\\.param\\s.*\\m$setting\\s*=\\s*[string map {. \\.} $value]\\M" $body]} {
            error "model: $name.sp has no .param $setting to take $value"
        }
    }
    set title [lindex [split $body \n] 0]
    set handle [open [file join $directory $name.sp] w]
    puts $handle $title
    puts $handle ".include $::env(SIGNOFF_HEADER)"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    puts $handle [join [lrange [split $body \n] 1 end] \n]
    close $handle
}

# any line of an error in an ngspice log fails the deck
proc model::check_log {name log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|fatal|aborted|no such vector|cannot compute|simulation\(s\) aborted} $line]} {
            error "model: $name.sp: $line (see $log)"
        }
    }
}

proc model::simulate {name deck root settings} {
    set directory $::env(SIGNOFF_DIR)
    write_deck $directory $name $deck $root $settings
    set log [file join $directory $name.log]
    set started [clock seconds]
    if {[catch {exec ngspice -b $name.sp >& $log} message]} {
        error "model: ngspice stopped on $name.sp ($message), see $log"
    }
    check_log $name $log
    puts "${name}_seconds = [expr {[clock seconds] - $started}]"
    return $log
}

# A deck that runs beside the others, on a thread of its own, in a folder of its own or in the
# bench's. The transistor channel and top_step.sp each take about as long as all the other decks.
proc model::start_deck {name deck root settings {folder ""}} {
    set directory $::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set directory [file join $directory $folder]
        file mkdir $directory
        file copy -force [file join $::env(SIGNOFF_DIR) .spiceinit] $directory
    }
    write_deck $directory $name $deck $root $settings
    set command [list sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1} sh $directory $name]
    return [list [open |$command r] [clock seconds] $directory $name]
}

proc model::finish_deck {running} {
    lassign $running pipe started directory name
    set log [file join $directory $name.log]
    if {[catch {close $pipe} message]} {
        error "model: ngspice stopped on $name.sp ($message), see $log"
    }
    check_log $name $log
    set label [expr {$directory eq $::env(SIGNOFF_DIR) ? $name : [file tail $directory]}]
    puts "${label}_seconds = [expr {[clock seconds] - $started}]"
    return $log
}

proc model::stop_deck {running} {
    catch {exec kill {*}[pid [lindex $running 0]]}
}

# The conversion deck's own gain search, cut off before its transient, so that the block decks
# can start at the same gain code while the channel converts.
proc model::gain_deck {root} {
    set lines [split [flat_deck [file join $root benches conversion.sp] $root {}] \n]
    set end [lsearch -regexp $lines {^echo "trim_gain = }]
    if {$end < 0} {
        error "model: the conversion deck no longer prints trim_gain"
    }
    set path [file join $::env(SIGNOFF_DIR) gain_search.sp]
    set handle [open $path w]
    puts $handle [join [lrange $lines 0 $end] \n]
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    return $path
}

proc model::spiceinit {} {
    set handle [open [file join $::env(SIGNOFF_DIR) .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set norefvalue"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    close $handle
}

proc model::parameters {root gain_code temperature} {
    set settings [dict create gain_code $gain_code]
    set parameters [dict create]

    # static transfer, cubic in the column voltage about 0.3 V
    set log [simulate transfer [file join $root model decks transfer.sp] $root $settings]
    set table [measure::read_table [file join $::env(SIGNOFF_DIR) transfer.txt]]
    set columns [measure::column $table v-sweep]
    set outs [measure::column $table out]
    set xs {}
    set ys {}
    foreach column $columns out $outs {
        if {$column >= 0.145 && $column <= 0.455} {
            lappend xs $column
            lappend ys $out
        }
    }
    set cubic [parameters::polynomial $xs $ys 3 0.3]
    set line [parameters::polynomial $xs $ys 1 0.3]
    foreach index {0 1 2 3} {
        dict set parameters driver_c$index [lindex $cubic $index]
    }
    puts "driver_gain = [lindex $line 1]"
    puts "driver_linear_residue_mv = [expr {1e3 * [parameters::residue $line $xs $ys 0.3]}]"
    puts "driver_cubic_residue_mv = [expr {1e3 * [parameters::residue $cubic $xs $ys 0.3]}]"
    set noise_mv [parameters::figure [parameters::figures $log] driver_noise_mv]
    dict set parameters driver_noise [expr {$noise_mv * 1e-3}]

    # recovery from the bottom plates' charge at the two track edges
    simulate step [file join $root model decks step.sp] $root $settings
    set table [measure::read_table [file join $::env(SIGNOFF_DIR) step.txt]]
    set times [measure::column $table time]
    set outs [measure::column $table out]
    set kicks {}
    foreach edge {50e-9 250e-9} {
        set recovery [parameters::recovery $times $outs $edge 80e-9]
        set direction [dict get $recovery direction]
        if {[dict exists $parameters driver_slew_$direction]} {
            error "model: both track edges of step.sp recover in the direction $direction"
        }
        dict set parameters driver_slew_$direction [expr {[dict get $recovery slew] * 1e-9}]
        dict set parameters driver_tau_$direction [expr {[dict get $recovery tau] * 1e9}]
        set before [dict get $recovery before]
        lappend kicks [expr {([dict get $recovery extreme] - $before) / (0.6 - $before)}]
    }
    dict set parameters driver_kick [expr {([lindex $kicks 0] + [lindex $kicks 1]) / 2.0}]

    # track path over the span, and the DAC's capacitance to its top plate
    set log [simulate track_path [file join $root model decks track_path.sp] $root {}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set rows [regexp -all -inline -line {^path (\S+) (\S+) (\S+)$} $text]
    if {[llength $rows] != 4 * 13} {
        error "model: track_path.sp gave [expr {[llength $rows] / 4}] points of its 13"
    }
    set index 0
    foreach {-> volts ohms farads} $rows {
        if {![string is double -strict $ohms] || $ohms <= 0} {
            error "model: track_path.sp gives '$ohms' Ohm at $volts V"
        }
        dict set parameters path_ohm_$index $ohms
        if {abs($volts - 0.6) < 1e-6} {
            dict set parameters path_farad $farads
        }
        incr index
    }
    if {![dict exists $parameters path_farad]} {
        error "model: track_path.sp gave no point at 0.6 V"
    }
    set log [simulate dac_cap [file join $root model decks dac_cap.sp] $root {}]
    set dac_pf [parameters::figure [parameters::figures $log] dac_pf]
    dict set parameters dac_farad [expr {$dac_pf * 1e-12}]
    dict set parameters kelvin [expr {$temperature + 273.15}]

    # comparator noise and decision time
    set log [simulate comparator [file join $root benches comparator.sp] $root {}]
    set figures [parameters::figures $log]
    dict set parameters comparator_noise [expr {1e-3 * [parameters::figure $figures noise_mv]}]
    dict set parameters comparator_decision_ns [parameters::figure $figures decision_ns]
    return $parameters
}

# Top plate and comparator as the channel converts, from top_step.sp run at three column levels
# beside the other decks. The comparator's threshold on the floating plate and the top plate's step
# act together, so the model's comparator turns at zero and its step puts the turn, at each level,
# at the mean of the three conversions after the dummy, each taken back to the dummy unit's share at
# vrefn. The turn moves with the level by up to an LSB, because the top-plate switch's charge
# divides against the track path, whose R_on peaks at mid-span, so the step is a parabola in the
# sampled value through the three levels.
proc model::top_plate_parameters {parameters} {
    variable top_levels
    set levels {}
    set steps {}
    set attenuations {}
    foreach name [dict keys $top_levels] {
        set table [measure::read_table [file join $::env(SIGNOFF_DIR) top_$name top_step.txt]]
        set top_plate [parameters::top_plate [parameters::decisions $table]]
        set attenuation [dict get $top_plate attenuation]
        set turns [dict get $top_plate turns]
        if {[llength $turns] != 4} {
            error "model: top_step.sp at the $name level gave [llength $turns] conversions, expected 4"
        }
        set turn 0.0
        set level 0.0
        foreach conversion [lrange $turns 1 end] {
            set sampled [dict get $conversion sampled]
            set label [string map {. v} [format %.4f $sampled]]
            puts "turn_${label}_mv = [expr {1e3 * [dict get $conversion turn]}]"
            puts "turn_bracket_${label}_mv = [expr {1e3 * [dict get $conversion bracket]}]"
            set turn [expr {$turn + ([dict get $conversion turn] + ($sampled - 0.3) / 1024.0) / 3.0}]
            set level [expr {$level + $sampled / 3.0}]
        }
        puts "turn_${name}_mv = [expr {1e3 * $turn}]"
        puts "turn_${name}_level_v = $level"
        puts "top_step_fit_${name}_mv = [expr {1e3 * [dict get $top_plate top_step]}]"
        lappend levels $level
        lappend steps [expr {-$attenuation * $turn}]
        lappend attenuations $attenuation
    }
    lassign [parameters::polynomial $levels $steps 2 0.6] step slope curve
    set sum 0.0
    foreach attenuation $attenuations {
        set sum [expr {$sum + $attenuation}]
    }
    dict set parameters dac_attenuation [expr {$sum / [llength $attenuations]}]
    dict set parameters top_step $step
    dict set parameters top_step_slope $slope
    dict set parameters top_step_curve $curve
    dict set parameters comparator_offset 0.0
    return $parameters
}

proc model::compile {root} {
    variable sources
    set files {}
    foreach source $sources {
        lappend files [file join $root model $source]
    }
    lappend files [file join $root rtl sar_control.sv]
    set image [file join $::env(SIGNOFF_DIR) model.vvp]
    exec iverilog -g2012 -o $image {*}$files 2>@1
    return $image
}

# plusargs of the parameters, and of the run
proc model::plusargs {parameters settings} {
    set arguments {}
    dict for {name value} [dict merge $parameters $settings] {
        lappend arguments +$name=$value
    }
    return $arguments
}

proc model::convert {image parameters settings record count} {
    set path [file join $::env(SIGNOFF_DIR) $record]
    exec vvp -n $image {*}[plusargs $parameters $settings] +record=$path 2>@1
    return [sndr::read_codes $path $count]
}

proc model::read_thresholds {path count} {
    if {![file readable $path]} {
        error "model: no thresholds at $path"
    }
    set handle [open $path]
    set values [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $values] != $count} {
        error "model: $path holds [llength $values] thresholds, expected $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "model: $path holds '$value', which is not a threshold"
        }
    }
    return $values
}

# A transistor code T puts the turn between T and T + 1 LSB, so a shift d of the model's
# threshold F agrees with it for T - F <= d < T + 1 - F. Low above high means that no constant
# shift agrees with every code.
proc model::shift_bounds {thresholds codes} {
    set low -1e9
    set high 1e9
    foreach threshold $thresholds code $codes {
        set low [expr {max($low, $code - $threshold)}]
        set high [expr {min($high, $code + 1 - $threshold)}]
    }
    return [list $low $high]
}

# column level at which the driver's output is the DAC's middle, by Newton steps on the cubic
proc model::middle_level {parameters} {
    set coefficients [list [dict get $parameters driver_c0] [dict get $parameters driver_c1] \
        [dict get $parameters driver_c2] [dict get $parameters driver_c3]]
    set slope [list [dict get $parameters driver_c1] [expr {2 * [dict get $parameters driver_c2]}] \
        [expr {3 * [dict get $parameters driver_c3]}]]
    set level 0.3
    for {set step 0} {$step < 20} {incr step} {
        set level [expr {$level - ([parameters::evaluate $coefficients $level 0.3] - 0.6) \
            / [parameters::evaluate $slope $level 0.3]}]
    }
    return $level
}

proc model::main {root} {
    variable top_levels
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "model: $name is not set"
        }
    }
    cd $::env(SIGNOFF_DIR)
    spiceinit
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed $::env(SIGNOFF_SEED)
    }

    # The transistor channel converts beside the block decks, which take the gain code of its own
    # search. A failed deck stops the channel too, so that no simulation outlives the bench.
    set channel [start_deck conversion [file join $root benches conversion.sp] $root {} channel]
    set running [list $channel]
    if {[catch {
        set log [simulate gain [gain_deck $root] $root {}]
        set gain_code [parameters::figure [parameters::figures $log] gain_code]
        puts "gain_code = $gain_code"
        set top_steps {}
        dict for {name level} $top_levels {
            lappend top_steps [start_deck top_step [file join $root model decks top_step.sp] $root \
                [dict create gain_code $gain_code level $level] top_$name]
        }
        lappend running {*}$top_steps
        set parameters [parameters $root $gain_code $::env(SIGNOFF_TEMP)]
        foreach top_step $top_steps {
            finish_deck $top_step
        }
        set running [list $channel]
        top_plate_parameters $parameters
    } parameters options]} {
        foreach deck $running {
            stop_deck $deck
        }
        return -options $options $parameters
    }
    set log [finish_deck $channel]
    if {[parameters::figure [parameters::figures $log] gain_code] != $gain_code} {
        error "model: the channel's conversion deck found another gain code than gain.sp"
    }
    set levels [conversion_levels [file join $root benches conversion_levels.spice]]
    set report [conversion_report [file join $::env(SIGNOFF_DIR) channel conversion.txt] $levels]
    set transistor_codes [dict get $report codes]
    dict set parameters seed $seed
    set handle [open [file join $::env(SIGNOFF_DIR) parameters.txt] w]
    puts $handle [join [plusargs $parameters {}] \n]
    close $handle
    dict for {name value} $parameters {
        puts "$name = $value"
    }

    # Eight levels on the model against the transistors. A transient of the transistors carries no
    # noise, so the model's generators are off for this comparison.
    set image [compile $root]
    set quiet [dict merge $parameters {driver_noise 0 comparator_noise 0 kelvin 0}]
    set thresholds [file join $::env(SIGNOFF_DIR) thresholds.txt]
    set settings [dict create mode levels points 8 thresholds $thresholds \
        level_first [lindex $levels 0] level_last [lindex $levels end]]
    set model_codes [convert $image $quiet $settings levels.txt 8]
    set model_thresholds [read_thresholds $thresholds 8]
    set worst 0
    foreach level $levels model $model_codes transistor $transistor_codes threshold $model_thresholds {
        set name [string map {. v} [format %.3f $level]]
        puts "model_code_$name = $model"
        puts "transistor_code_$name = $transistor"
        puts "code_difference_$name = [expr {$model - $transistor}]"
        puts "model_threshold_$name = [format %.3f $threshold]"
        set worst [expr {max($worst, abs($model - $transistor))}]
    }
    puts "agreement_lsb = $worst"

    # the constant shift of the model's thresholds that every transistor code allows
    lassign [shift_bounds $model_thresholds $transistor_codes] low high
    puts "shift_low_lsb = [format %.3f $low]"
    puts "shift_high_lsb = [format %.3f $high]"

    # coherent tone just under full scale
    set level [middle_level $parameters]
    set amplitude [expr {0.97 * 0.3 / abs([dict get $parameters driver_c1])}]
    set settings [dict create mode tone points 2048 bin 1021 level $level amplitude $amplitude]
    set codes [convert $image $parameters $settings tone.txt 2048]
    puts "tone_level_v = $level"
    puts "tone_amplitude_v = $amplitude"
    puts "tone_low_code = [tcl::mathfunc::min {*}$codes]"
    puts "tone_high_code = [tcl::mathfunc::max {*}$codes]"
    puts "sndr_db = [format %.2f [sndr::sndr_db $codes 1021]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $model_root} message]} {
        puts stderr $message
        exit 1
    }
}
