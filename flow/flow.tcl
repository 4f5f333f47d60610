namespace eval flow {
    variable supply_v 1.2
    variable model_sources {noise_source.sv driver.sv track.sv dac.sv comparator.sv channel.sv}
    variable conversions 100
    variable least_annotated 0.95
}

proc flow::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "flow: no $what at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Tcl reads nan and inf as doubles, and the timer prints INF where no path is constrained
proc flow::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# the value on the one line of a report that matches pattern
proc flow::figure {text pattern path what} {
    set found [regexp -all -inline -line -- $pattern $text]
    if {[llength $found] == 0} {
        error "flow: $path has no $what"
    }
    if {[llength $found] != 2} {
        error "flow: $path has [expr {[llength $found] / 2}] lines for $what"
    }
    set value [lindex $found 1]
    if {![is_number $value]} {
        error "flow: $path gives '$value' for $what, which is not a number"
    }
    return $value
}

# setup and hold slack of one corner, in ns
proc flow::corner_slacks {path} {
    set text [read_text $path "timing report"]
    set unannotated [figure $text {^loaded drivers without parasitics (\S+)$} $path "parasitic annotation"]
    if {$unannotated != 0} {
        error "flow: $path: $unannotated loaded drivers have no parasitics"
    }
    if {![regexp {\nelectrical checks\n(.*?)end of electrical checks\n} $text -> electrical]} {
        error "flow: $path has no electrical checks"
    }
    return [dict create \
        setup [figure $text {^worst slack max (\S+)$} $path "worst setup slack"] \
        hold [figure $text {^worst slack min (\S+)$} $path "worst hold slack"] \
        electrical [regexp -all -line {\(VIOLATED\)$} $electrical]]
}

# the worst value of key over {corner figures ...}, with its corner: the smallest slack, or
# the largest count with largest set
proc flow::worst {corners key {largest 0}} {
    set worst {}
    dict for {corner figures} $corners {
        set value [dict get $figures $key]
        if {$worst eq "" || ($largest ? $value > [lindex $worst 1] : $value < [lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    if {$worst eq ""} {
        error "flow: no corner to take the worst $key from"
    }
    return $worst
}

# The detailed router's final count: the last count in its log, which must agree with the
# violations listed in the report it writes at the end.
proc flow::route_drc {log report} {
    set text [read_text $log "detailed routing log"]
    set counts [regexp -all -inline -line {Number of violations = (\S+?)\.?$} $text]
    if {[llength $counts] == 0} {
        error "flow: $log has no violation count"
    }
    set count [lindex $counts end]
    if {![string is integer -strict $count]} {
        error "flow: $log gives '$count' violations, which is not a count"
    }
    set listed [regexp -all -line {^\s*violation type:} [read_text $report "detailed routing DRC report"]]
    if {$listed != $count} {
        error "flow: $report lists $listed violations and $log counts $count"
    }
    return $count
}

proc flow::klayout_drc {path} {
    set text [read_text $path "KLayout report database"]
    if {![regexp {^<\?xml[^>]*>\s*<report-database>.*</report-database>\s*$} $text]} {
        error "flow: $path is not a whole KLayout report database"
    }
    if {![regexp {<categories>\s*<category>} $text]} {
        error "flow: $path holds no rule categories"
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "flow: $path has no list of items"
    }
    return [regexp -all {<item>} $items]
}

# total power in W, and the die area and standard cells that the power run counts
proc flow::power_report {path} {
    set text [read_text $path "power report"]
    if {![regexp -line {^\s+Power\s+Power\s+Power\s+Power \(Watts\)$} $text]} {
        error "flow: $path has no power table in watts"
    }
    set total [figure $text {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+%$} $path "total power"]
    if {$total <= 0} {
        error "flow: $path gives a total power of $total W"
    }
    return [dict create \
        total_w $total \
        die_area_um2 [figure $text {^die area um2 (\S+)$} $path "die area"] \
        cells [figure $text {^standard cells (\S+)$} $path "cell count"]]
}

# The netlist's simulation must have checked every conversion of the record and found each code
# right, or its activity is not the controller's. Icarus leaves the SDF's timing checks to the
# timer and says so, and any other message of its own, an SDF error above all, fails.
proc flow::netlist_check {path conversions} {
    set text [read_text $path "netlist simulation log"]
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^(conversions_checked|failures) = } $line]
            || [regexp {^failure at } $line]
            || [regexp {^VCD info: dumpfile .* opened for output\.$} $line]
            || [regexp {^SDF WARNING: .*: TIMINGCHECK not supported\.$} $line]
            || [regexp {: \$finish called at \d+ } $line]} {
            continue
        }
        error "flow: $path: unexpected line '$line' from the netlist's simulation"
    }
    set checked [figure $text {^conversions_checked = (\S+)$} $path "count of checked conversions"]
    set failures [figure $text {^failures = (\S+)$} $path "count of failures"]
    if {$failures != 0} {
        error "flow: the routed netlist gave $failures wrong codes, see $path"
    }
    if {$checked != $conversions} {
        error "flow: $path checks $checked conversions of $conversions"
    }
    return $checked
}

proc flow::activity_file {path} {
    if {![file isfile $path]} {
        error "flow: no VCD at $path"
    }
    if {[file size $path] == 0} {
        error "flow: the VCD at $path is empty"
    }
    set text [read_text $path VCD]
    set header [string first {$enddefinitions} $text]
    if {$header < 0} {
        error "flow: the VCD at $path has no end of definitions"
    }
    if {![regexp -line -start $header {^#\d+$} $text]} {
        error "flow: the VCD at $path has no time step after its definitions"
    }
}

# Pins annotated from the VCD, and their share of all pins. Every line between the markers must
# be one of the timer's known lines. The strobe clkc pulses 10 times in a conversion of 16
# cycles, so the timer's warning that its period differs from clk's is expected for clkc alone,
# and with exactly that ratio.
proc flow::activity_annotation {path least} {
    set text [read_text $path "power report"]
    if {![regexp {(?:^|\n)activity annotation\n(.*?)end of activity annotation\n} $text -> block]} {
        error "flow: $path has no activity annotation"
    }
    set counts [dict create]
    foreach line [split [string trimright $block \n] \n] {
        if {[regexp {^Annotated (\d+) pin activities\.$} $line -> count]} {
            set key read
        } elseif {[regexp {^vcd\s+(\d+)$} $line -> count]} {
            set key vcd
        } elseif {[regexp {^unannotated\s+(\d+)$} $line -> count]} {
            set key unannotated
        } elseif {[regexp {^\[WARNING STA-1452\] clock clkc vcd period (\S+) differs from SDC clock period (\S+)$} $line -> simulated period]
                  && [is_number $simulated] && [is_number $period] && $period > 0
                  && abs($simulated / $period - 1.6) < 0.01} {
            continue
        } else {
            error "flow: $path: unparsed line '$line' in the activity annotation"
        }
        if {[dict exists $counts $key]} {
            error "flow: $path has two lines for the $key pin count"
        }
        dict set counts $key [scan $count %d]
    }
    if {![dict exists $counts read]} {
        error "flow: $path does not say how many pins the VCD annotated"
    }
    if {[dict get $counts read] == 0} {
        error "flow: the VCD annotates no pins ($path)"
    }
    foreach key {vcd unannotated} {
        if {![dict exists $counts $key]} {
            error "flow: $path has no $key pin count"
        }
    }
    set annotated [dict get $counts vcd]
    if {$annotated != [dict get $counts read]} {
        error "flow: $path: read_vcd annotated [dict get $counts read] pins and the report counts $annotated"
    }
    set fraction [expr {double($annotated) / ($annotated + [dict get $counts unannotated])}]
    if {$fraction < $least} {
        error "flow: the VCD annotates $annotated pins, [format %.1f [expr {100 * $fraction}]]% of them, fewer than [format %.0f [expr {100 * $least}]]% ($path)"
    }
    return [dict create pins $annotated fraction $fraction]
}

proc flow::supply_ua {total_w} {
    variable supply_v
    return [expr {$total_w / $supply_v * 1e6}]
}

proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set tail {}
        if {[file readable $log]} {
            set handle [open $log]
            set tail [join [lrange [split [string trimright [read $handle]] \n] end-15 end] \n]
            close $handle
        }
        error "flow: [lindex $args 0] failed, see $log\n$tail"
    }
}

proc flow::main {} {
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            error "flow: $name does not name a folder"
        }
    }
    set here [file dirname [file normalize [info script]]]
    set root [file dirname $here]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    foreach folder {results logs reports objects} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set results [file join $work results ihp-sg13g2 sar_control base]
    set reports [file join $work reports ihp-sg13g2 sar_control base]
    set logs [file join $work logs ihp-sg13g2 sar_control base]

    # stock flow
    run [file join $work make.log] make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work
    foreach file {6_final.odb 6_final.spef 6_final.gds} {
        if {![file isfile [file join $results $file]]} {
            error "flow: the flow wrote no $file"
        }
    }

    # timing, one corner at a time
    set lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set env(FLOW_ODB) [file join $results 6_final.odb]
    set env(FLOW_SPEF) [file join $results 6_final.spef]
    set env(FLOW_SDC) [file join $here constraint.sdc]
    set corners {}
    foreach {corner liberty} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
        set env(FLOW_MODE) timing
        set env(FLOW_LIBERTY) [file join $lib $liberty]
        set env(FLOW_REPORT) [file join $work timing_$corner.rpt]
        file delete $env(FLOW_REPORT)
        run [file join $work timing_$corner.log] openroad -exit -no_init [file join $here timing.tcl]
        dict set corners $corner [corner_slacks $env(FLOW_REPORT)]
    }

    # typical delays for the netlist's simulation
    set env(FLOW_MODE) delays
    set env(FLOW_LIBERTY) [file join $lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set env(FLOW_REPORT) [file join $work delays_typ.rpt]
    set env(FLOW_SDF_OUT) [file join $work 6_final_typ.sdf]
    file delete $env(FLOW_REPORT) $env(FLOW_SDF_OUT)
    run [file join $work delays_typ.log] openroad -exit -no_init [file join $here timing.tcl]
    if {![file isfile $env(FLOW_SDF_OUT)]} {
        error "flow: the timer wrote no SDF"
    }

    # Activity: the routed netlist converts fixed-seed levels through the channel model without
    # noise. Icarus takes the SDF's late delays, which are the only ones written at typical.
    variable model_sources
    variable conversions
    variable least_annotated
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set sources [list [file join $models sg13g2_udp.v] [file join $models sg13g2_stdcell.v]]
    foreach source $model_sources {
        lappend sources [file join $root model $source]
    }
    lappend sources [file join $results 6_final.v] [file join $root benches activity_bench.sv]
    set image [file join $work activity.vvp]
    set vcd [file join $work activity.vcd]
    file delete $image $vcd
    run [file join $work activity_compile.log] \
        iverilog -g2012 -gspecify -ginterconnect -Tmax -o $image {*}$sources
    run [file join $work activity.log] timeout 300 vvp -n $image \
        +sdf=$env(FLOW_SDF_OUT) +vcd=$vcd +conversions=$conversions +kelvin=0 +seed=1
    netlist_check [file join $work activity.log] $conversions
    activity_file $vcd

    # power at the typical Liberty
    set env(FLOW_MODE) power
    set env(FLOW_REPORT) [file join $work power_typ.rpt]
    set env(FLOW_VCD) $vcd
    set env(FLOW_SCOPE) activity_bench/control
    file delete $env(FLOW_REPORT)
    run [file join $work power_typ.log] openroad -exit -no_init [file join $here timing.tcl]
    set power [power_report $env(FLOW_REPORT)]
    set activity [activity_annotation $env(FLOW_REPORT) $least_annotated]

    # DRC: the router's own count, and KLayout's on the GDS with the platform's maximal deck.
    # Density rules are left out because they hold over the chip and its fill, not a block.
    set route [route_drc [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    set database [file join $work klayout_drc.lyrdb]
    file delete $database
    run [file join $work klayout_drc.log] klayout -b \
        -rd in_gds=[file join $results 6_final.gds] -rd report_file=$database \
        -rd densityRules=false -rd threads=1 \
        -r [file join $env(FLOW_HOME) platforms ihp-sg13g2 drc sg13g2_maximal.lydrc]
    set klayout [klayout_drc $database]

    return [dict create \
        setup_slack_ns [lindex [worst $corners setup] 1] \
        hold_slack_ns [lindex [worst $corners hold] 1] \
        electrical_violations [lindex [worst $corners electrical 1] 1] \
        drc_violations [expr {$route + $klayout}] \
        supply_ua [supply_ua [dict get $power total_w]] \
        annotated_pins [dict get $activity pins] \
        annotated_fraction [dict get $activity fraction] \
        corners $corners \
        route_drc $route \
        klayout_drc $klayout \
        die_area_um2 [dict get $power die_area_um2] \
        cells [dict get $power cells]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} figures]} {
        puts stderr $figures
        exit 1
    }
    puts "setup_slack_ns = [format %.3f [dict get $figures setup_slack_ns]]"
    puts "hold_slack_ns = [format %.3f [dict get $figures hold_slack_ns]]"
    puts "drc_violations = [dict get $figures drc_violations]"
    puts "supply_ua = [format %.1f [dict get $figures supply_ua]]"
    puts "activity_annotated_pins = [dict get $figures annotated_pins]"
    puts "activity_annotated_fraction = [format %.3f [dict get $figures annotated_fraction]]"
    dict for {corner slacks} [dict get $figures corners] {
        puts "setup_slack_${corner}_ns = [format %.3f [dict get $slacks setup]]"
        puts "hold_slack_${corner}_ns = [format %.3f [dict get $slacks hold]]"
    }
    puts "electrical_violations = [dict get $figures electrical_violations]"
    puts "route_drc_violations = [dict get $figures route_drc]"
    puts "klayout_drc_violations = [dict get $figures klayout_drc]"
    puts "die_area_um2 = [format %.0f [dict get $figures die_area_um2]]"
    puts "cell_count = [dict get $figures cells]"
}
