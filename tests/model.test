package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
source [file join $here .. model parameters.tcl]
source [file join $here .. model sndr.tcl]
source [file join $here helpers.tcl]

# a sine through an ideal 10-bit quantizer, amplitude in codes about mid-scale
proc quantized_sine {count bin amplitude} {
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {512.0 + $amplitude * sin(2.0 * acos(-1) * $bin * $index / $count + 0.3)}]
        lappend codes [expr {min(1023, max(0, int(floor($value))))}]
    }
    return $codes
}

proc record {codes} {
    return [makeFile [join $codes \n] record[incr ::record_count].txt]
}

# SNDR
test sndr-ideal {an ideal 10-bit quantizer's full-scale sine gives 6.02 N + 1.76 dB} -body {
    format %.1f [sndr::sndr_db [quantized_sine 2048 1021 511.99] 1021]
} -result 62.0

test sndr-half {half the amplitude costs 6 dB} -body {
    set full [sndr::sndr_db [quantized_sine 2048 1021 511.99] 1021]
    set half [sndr::sndr_db [quantized_sine 2048 1021 255.99] 1021]
    expr {abs($full - $half - 6.02) < 0.5}
} -result 1

test sndr-wrong-bin {the signal looked for in the wrong bin is lost in the rest} -body {
    expr {[sndr::sndr_db [quantized_sine 2048 1021 511.99] 1019] < 0}
} -result 1

test sndr-bin-range {a bin outside the first Nyquist zone fails} -body {
    sndr::sndr_db [quantized_sine 2048 1021 511.99] 1024
} -returnCodes error -match glob -result {*outside*}

test sndr-flat {a record without a signal fails} -body {
    sndr::sndr_db [lrepeat 2048 512] 1021
} -returnCodes error -match glob -result {*leaves no ratio}

test record-good {a record reads back} -body {
    sndr::read_codes [record {0 1023 512}] 3
} -result {0 1023 512}

test record-missing {a missing record fails} -body {
    sndr::read_codes /nonexistent/tone.txt 2048
} -returnCodes error -match glob -result {sndr: no record*}

test record-garbled {a record with a garbled line fails} -body {
    sndr::read_codes [record {12 1x3 14}] 3
} -returnCodes error -match glob -result {*line 2 holds '1x3'*}

test record-range {a code above 1023 fails} -body {
    sndr::read_codes [record {12 1024 14}] 3
} -returnCodes error -match glob -result {*not a 10-bit code}

test record-short {a record with codes missing fails} -body {
    sndr::read_codes [record {12 13}] 3
} -returnCodes error -match glob -result {*holds 2 codes, expected 3}

test spectrum-tone {the spectrum puts the tone at its bin, at its level against full scale} -body {
    set powers [sndr::spectrum_dbfs [quantized_sine 1024 101 255.99]]
    list [llength $powers] [format %.1f [lindex $powers 101]] [expr {[lindex $powers 200] < -60}]
} -result {513 -6.0 1}

# fits
test polynomial-known {a cubic comes back from its own points} -body {
    set xs {}
    set ys {}
    foreach x {0.15 0.2 0.25 0.3 0.35 0.4 0.45} {
        lappend xs $x
        lappend ys [expr {0.6 - 2.0 * ($x - 0.3) + 0.1 * ($x - 0.3) ** 2 - 0.5 * ($x - 0.3) ** 3}]
    }
    lmap value [parameters::polynomial $xs $ys 3 0.3] {format %.4f $value}
} -result {0.6000 -2.0000 0.1000 -0.5000}

test polynomial-few {too few points for the degree fail} -body {
    parameters::polynomial {0 1} {0 1} 2 0
} -returnCodes error -match glob -result {*cannot fit degree 2}

test residue-known {the largest distance from a line} -body {
    format %.3f [parameters::residue {0 1} {0 1 2} {0 1.2 1.9} 0]
} -result 0.200

test figures-log {figures of a log, and a missing one} -body {
    set path [makeFile "noise\nalpha = 1.5e-3\nbeta = x\n" figures.log]
    set figures [parameters::figures $path]
    list [parameters::figure $figures alpha] [catch {parameters::figure $figures beta}]
} -result {1.5e-3 1}

# a kicked output slewing at 0.1 V/ns to within slew * tau and then decaying with tau = 1 ns, both ways
proc kicked {start final edge} {
    set slew 0.1e9
    set tau 1e-9
    set knee [expr {$slew * $tau}]
    set error [expr {$start - $final}]
    set sign [expr {$error < 0 ? -1 : 1}]
    set slewing [expr {(abs($error) - $knee) / $slew}]
    set rows {}
    for {set step 0} {$step <= 1200} {incr step} {
        set time [expr {$step * 0.1e-9}]
        if {$time <= $edge} {
            set value $final
        } elseif {$slewing < 0} {
            set value [expr {$final + $error * exp(-($time - $edge) / $tau)}]
        } elseif {$time - $edge < $slewing} {
            set value [expr {$final + $error - $sign * $slew * ($time - $edge)}]
        } else {
            set value [expr {$final + $sign * $knee * exp(-($time - $edge - $slewing) / $tau)}]
        }
        lappend rows [list $time $value]
    }
    set table [measure::read_table [write_table {time out} $rows]]
    return [list [measure::column $table time] [measure::column $table out]]
}

test recovery-down {kicked down, the output rises with its slew rate and time constant} -body {
    lassign [kicked 0.5 0.9 10e-9] times values
    set recovery [parameters::recovery $times $values 10e-9 100e-9]
    list [dict get $recovery direction] [format %.3f [expr {[dict get $recovery slew] * 1e-9}]] \
        [format %.2f [expr {[dict get $recovery tau] * 1e9}]] [format %.3f [dict get $recovery extreme]]
} -result {rise 0.100 1.00 0.510}

test recovery-up {kicked up, the output falls} -body {
    lassign [kicked 0.6 0.3 10e-9] times values
    dict get [parameters::recovery $times $values 10e-9 100e-9] direction
} -result fall

test recovery-unsettled {a window that ends before the output settles fails} -body {
    lassign [kicked 0.5 0.9 10e-9] times values
    parameters::recovery $times $values 10e-9 5e-9
} -returnCodes error -match glob -result {*not the final one}

test recovery-flat {an output that never leaves 10 mV of its final value fails} -body {
    lassign [kicked 0.905 0.9 10e-9] times values
    parameters::recovery $times $values 10e-9 100e-9
} -returnCodes error -match glob -result {*does not pass from 10 mV to 1 mV*}

# decisions of a converting channel: top plate 3 mV up and attenuated by 0.9, turn 1 mV below the
# sampled value
proc decision_table {sampled} {
    set names {time top vcm bottom sample clkc comp refp refn b9 b8 b7 b6 b5 b4 b3 b2 b1 b0}
    set rows {}
    set code 0
    set pattern 0
    set trial 512
    for {set step 0} {$step <= 2400} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set cycle [expr {$step / 125}]
        set phase [expr {$step % 125}]
        set sample [expr {$cycle < 4 ? 1.2 : 0.0}]
        set clkc [expr {$cycle >= 5 && $cycle <= 14 && $phase >= 63 ? 1.2 : 0.0}]
        if {$cycle >= 5 && $cycle <= 14 && $phase == 0} {
            set pattern [expr {$code | $trial}]
        }
        set volts [expr {0.3 + 0.6 * $pattern / 1024.0}]
        set top [expr {0.6 + 3e-3 + 0.9 * ($volts - $sampled)}]
        if {$clkc > 0 && $phase == 63} {
            set high [expr {$volts - $sampled > -1e-3}]
            if {!$high} {
                set code $pattern
            }
            set trial [expr {$trial >> 1}]
        }
        set comp [expr {[info exists high] && $high ? 1.2 : 0.0}]
        set row [list $time $top 0.6 $sampled $sample $clkc $comp 0.9 0.3]
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            lappend row [expr {($pattern >> $bit) & 1 ? 1.2 : 0.0}]
        }
        lappend rows $row
    }
    return [measure::read_table [write_table $names $rows]]
}

test top-plate-known {attenuation, step and the turn of a known channel} -body {
    set result [parameters::top_plate [parameters::decisions [decision_table 0.6123]]]
    set turn [lindex [dict get $result turns] 0]
    list [format %.3f [dict get $result attenuation]] [format %.2f [expr {1e3 * [dict get $result top_step]}]] \
        [llength [dict get $result turns]] [dict get $turn sampled] \
        [expr {abs([dict get $turn turn] + 1e-3) <= [dict get $turn bracket] / 2}] \
        [expr {[dict get $turn bracket] < 0.6e-3}]
} -result {0.900 3.00 1 0.6123 1 1}

test top-plate-alike {decisions all alike bracket nothing} -body {
    parameters::top_plate [list {pattern 0.58 sampled 0.6 top -0.02 decision 0} \
        {pattern 0.57 sampled 0.6 top -0.03 decision 0} {pattern 0.59 sampled 0.6 top -0.01 decision 0}]
} -returnCodes error -match glob -result {*all alike*}

test top-plate-crossed {a high decision below a low one after the same sampling fails} -body {
    parameters::top_plate [list {pattern 0.598 sampled 0.6 top -0.002 decision 1} \
        {pattern 0.599 sampled 0.6 top -0.001 decision 0} {pattern 0.5995 sampled 0.6 top -0.0005 decision 0}]
} -returnCodes error -match glob -result {*decided low and one*high}

test top-plate-two {two conversions give a turn each, in the order sampled} -body {
    set turns [dict get [parameters::top_plate [list \
        {pattern 0.889 sampled 0.89 top 0.002 decision 1} {pattern 0.888 sampled 0.89 top 0.001 decision 0} \
        {pattern 0.3105 sampled 0.311 top 0.0026 decision 1} {pattern 0.3095 sampled 0.311 top 0.0017 decision 0}]] turns]
    lmap turn $turns {format "%.4f %.2f" [dict get $turn sampled] [expr {1e3 * [dict get $turn turn]}]}
} -result {{0.8900 -1.50} {0.3110 -1.00}}

# decks for the block runs
test deck-cells {a listed cell's subcircuit is left out, includes are read in, a .param takes its value} -body {
    source [file join $here .. model model.tcl]
    set include [makeFile "* levels\n.subckt tgate a b\nr1 a b 1\n.ends\n.subckt level a\nr1 a 0 1\n.ends" deck_include.spice]
    set deck [makeFile "title line\n.include $include\n.param gain_code=4 level=0.3\nx1 n level\n.end" deck_cells.sp]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    model::write_deck [temporaryDirectory] deck_cells_out $deck /root {gain_code 6}
    set handle [open [file join [temporaryDirectory] deck_cells_out.sp]]
    set text [read $handle]
    close $handle
    removeFile deck_cells_out.sp
    list [regexp {subckt tgate} $text] [regexp {subckt level} $text] [regexp -line {^\.param gain_code=6 level=0.3$} $text] \
        [lindex [split $text \n] 0] [regexp -line {^\.include cells.spice$} $text]
} -result {0 1 1 {title line} 1}

test deck-setting-missing {a setting that no .param line takes fails} -body {
    source [file join $here .. model model.tcl]
    set deck [makeFile "title line\n.param level=0.3\n.end" deck_missing.sp]
    model::write_deck [temporaryDirectory] deck_missing_out $deck /root {gain_code 6}
} -returnCodes error -match glob -result {*has no .param gain_code*}

# agreement with the transistors
test shift-agrees {codes that sit on the model's thresholds allow shifts between their edges} -body {
    source [file join $here .. model model.tcl]
    lmap value [model::shift_bounds {1008.328 161.991 21.180} {1008 162 21}] {format %.3f $value}
} -result {0.009 0.672}

test shift-none {codes that need shifts of opposite sign leave no common shift} -body {
    source [file join $here .. model model.tcl]
    lassign [model::shift_bounds {100.9 200.1} {101 199}] low high
    expr {$low > $high}
} -result 1

test thresholds-good {a threshold record reads back} -body {
    source [file join $here .. model model.tcl]
    model::read_thresholds [makeFile "12.5\n13.25" thresholds_good.txt] 2
} -result {12.5 13.25}

test thresholds-missing {a missing threshold record fails} -body {
    source [file join $here .. model model.tcl]
    model::read_thresholds [file join [temporaryDirectory] no_thresholds.txt] 8
} -returnCodes error -match glob -result {*no thresholds*}

test thresholds-garbled {a garbled or short threshold record fails} -body {
    source [file join $here .. model model.tcl]
    set garbled [catch {model::read_thresholds [makeFile "12.5\nnan?" thresholds_garbled.txt] 2}]
    set short [catch {model::read_thresholds [makeFile "12.5" thresholds_short.txt] 2}]
    list $garbled $short
} -result {1 1}

cleanupTests
