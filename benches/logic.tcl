# The controller's RTL around the channel model, and its reset test, in Icarus

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable model_sources {noise_source.sv driver.sv track.sv dac.sv comparator.sv channel.sv}

    # Noise at the specification's ceilings and kT/C of the DAC at 85 C, then no noise at all,
    # where the tolerance falls to zero and a fault worth one LSB shows. The seed is fixed, so
    # SIGNOFF_SEED is not read.
    variable settings {
        noisy {
            driver_noise 0.25e-3
            comparator_noise 0.2e-3
            dac_farad 2.18e-12
            kelvin 358.15
            seed 1
        }
        quiet {
            driver_noise 0
            comparator_noise 0
            dac_farad 2.18e-12
            kelvin 0
            seed 1
        }
    }
}

# The named figures of a log, each on exactly one line 'name = count'. A figure that is missing,
# repeated, or on a line of any other form is an error.
proc logic::figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        foreach name $names {
            if {![regexp "^\\s*$name\\M" $line]} {
                continue
            }
            if {![regexp "^$name = (\\d+)\$" $line -> value]} {
                error "logic: garbled figure line '$line'"
            }
            if {[dict exists $figures $name]} {
                error "logic: $name is printed twice"
            }
            dict set figures $name [scan $value %d]
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "logic: no figure $name"
        }
    }
    return $figures
}

# Lines worth showing are the failures and notes, without the figures and Icarus' $finish line. The
# caller puts the bench's name before each, so that none of them reads as a figure.
proc logic::notes {text names} {
    set lines {}
    foreach line [split [string trimright $text] \n] {
        if {[regexp {\$finish called} $line] || [regexp "^([join $names |]) = " $line]} {
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc logic::simulate {directory name sources arguments names} {
    set image [file join $directory $name.vvp]
    set log [file join $directory ${name}_compile.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $log} message]} {
        error "logic: iverilog stopped on $name ($message), see $log"
    }
    set log [file join $directory $name.log]

    # the bench stops itself after 100 us of simulated time; the time-out is for a hang
    if {[catch {exec timeout 300 vvp -n $image {*}$arguments >& $log} message]} {
        error "logic: vvp stopped on $name ($message), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [notes $text $names] {
        puts "$name: $line"
    }
    return [figures $text $names]
}

proc logic::main {root} {
    variable model_sources
    variable settings
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build logic]
    }
    file mkdir $directory

    set controller [file join $root rtl sar_control.sv]
    set sources {}
    foreach source $model_sources {
        lappend sources [file join $root model $source]
    }
    lappend sources $controller [file join $root benches logic_bench.sv]

    # each check runs even when the other fails, and only measured figures are printed
    set failed {}
    set totals [dict create failures 0 conversions_checked 0]
    set complete 1
    dict for {run values} $settings {
        set arguments {}
        dict for {name value} $values {
            lappend arguments +$name=$value
        }
        if {[catch {simulate $directory logic_bench_$run $sources $arguments {failures conversions_checked}} result]} {
            lappend failed $result
            set complete 0
        } else {
            dict for {name value} $result {
                puts "${run}_$name = $value"
                dict incr totals $name $value
            }
        }
    }
    if {$complete} {
        dict for {name value} $totals {
            puts "$name = $value"
        }
    }
    set sources [list $controller [file join $root benches logic_reset.sv]]
    if {[catch {simulate $directory logic_reset $sources {} unknown_outputs} result]} {
        lappend failed $result
    } else {
        puts "unknown_outputs = [dict get $result unknown_outputs]"
    }
    if {[llength $failed] > 0} {
        error [join $failed \n]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $logic::root} message]} {
        puts stderr $message
        exit 1
    }
}
