package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here helpers.tcl]
source [file join $root doc datasheet.tcl]
set cases [file join $here cases]

proc spec {args} {
    return [dict create name row figure bench.figure about "a row" {*}$args]
}

proc entries {pairs} {
    lmap {where value} $pairs {dict create where $where value $value}
}

# values.csv
test values-known {rows, places and values of a known file} -body {
    set values [datasheet::read_values [file join $cases datasheet_values.csv]]
    list [llength $values] [dict get [lindex $values 4] where] [dict get [lindex $values 4] value] \
        [dict get [lindex $values 3] unit] [dict get [lindex $values 8] netlist]
} -result {9 ss_1v14_m40 1.11 {} schematic}

test values-missing {a missing file fails and names it} -body {
    datasheet::read_values /nonexistent/values.csv
} -returnCodes error -result {datasheet: /nonexistent/values.csv is missing}

test values-garbled {a value that is not a number fails} -body {
    datasheet::read_values [file join $cases datasheet_garbled.csv]
} -returnCodes error -match glob -result {*datasheet_garbled.csv line 3 holds 'seventy', which is not a number}

test values-empty {an empty file fails} -body {
    datasheet::read_values [makeFile "" values_empty.csv]
} -returnCodes error -match glob -result {*values_empty.csv is empty}

test values-header-only {a header without values fails} -body {
    datasheet::read_values [makeFile "row,where,value,unit,netlist" values_header.csv]
} -returnCodes error -match glob -result {*holds no values}

test values-header {another header fails} -body {
    datasheet::read_values [makeFile "row,value\ngain,71" values_other.csv]
} -returnCodes error -match glob -result {*does not start with the header*}

# the worst value, unequal values in both orders
test worst-max {the largest value is worst under a max} -body {
    list [datasheet::worst [spec max 0.29] [entries {tt 0.07 ff 4.8}]] \
        [datasheet::worst [spec max 0.29] [entries {ff 4.8 tt 0.07}]]
} -result {{where ff value 4.8} {where ff value 4.8}}

test worst-min {the smallest value is worst under a min} -body {
    list [datasheet::worst [spec min 60] [entries {tt 73.6 ff 61.7}]] \
        [datasheet::worst [spec min 60] [entries {ff 61.7 tt 73.6}]]
} -result {{where ff value 61.7} {where ff value 61.7}}

test worst-band {the value nearest either limit of a band is worst} -body {
    list [datasheet::worst [spec min 0.85 max 1.15] [entries {ss 1.11 ff 0.88}]] \
        [datasheet::worst [spec min 0.85 max 1.15] [entries {ff 0.88 ss 1.11}]]
} -result {{where ff value 0.88} {where ff value 0.88}}

test worst-outside {a value outside the band is worse than one inside} -body {
    list [datasheet::worst [spec min 0.85 max 1.15] [entries {tt 1.0 ss 1.2}]] \
        [datasheet::worst [spec min 0.85 max 1.15] [entries {ss 1.2 tt 1.0}]]
} -result {{where ss value 1.2} {where ss value 1.2}}

test worst-none {no value to pick from fails} -body {
    datasheet::worst [spec max 1] {}
} -returnCodes error -match glob -result {*no value to pick*}

# rows of the results table
set corners {tt_1v20_27 ss_1v14_m40 ff_1v26_85}
set values [datasheet::read_values [file join $cases datasheet_values.csv]]
set pending [datasheet::read_pending [file join $cases datasheet_pending]]
set report {checks {spec {items {{name gain status pass} {name spread status pass} {name error status fail}
    {name sndr status fail} {name logic_bench status fail}}}}}

test row-met {a row met at every corner, with its worst} -body {
    set row [datasheet::result_row [spec name gain min 66 unit dB] $values $corners $report $pending atisar transistors]
    dict with row {list $cells $worst $status $source}
} -result {{71.2 72.9 67.3} {67.3 dB (ff_1v26_85)} met schematic}

test row-drawn {a schematic row of a bench that holds a drawn cell says the extraction is in it} -body {
    set row [datasheet::result_row [spec name gain figure openloop.gain_db min 66 unit dB] $values $corners \
        $report $pending atisar transistors {stability driver_core openloop driver_core}]
    dict get $row source
} -result {extracted driver core, other blocks schematic}

test row-drawn-two {a bench that holds two drawn cells names both} -body {
    set row [datasheet::result_row [spec name gain figure openloop.gain_db min 66 unit dB] $values $corners \
        $report $pending atisar transistors {openloop {driver_core comparator}}]
    dict get $row source
} -result {extracted driver core and comparator, other blocks schematic}

test row-configured {a row run on drawn cells alone is the extraction's} -body {
    list [dict get [datasheet::result_row [spec name spread min 0.85 max 1.15] $values $corners $report \
            $pending atisar transistors {}] source] \
        [dict get [datasheet::result_row [spec name spread figure bias.bias_ratio min 0.85 max 1.15] $values \
            $corners $report $pending atisar transistors {bias driver_core}] source]
} -result {extracted {extracted driver core}}

test row-samples {a mismatch row spans its samples and is missed at the sample over the limit} -body {
    set row [datasheet::result_row [spec name error max 0.29 unit mV samples 3] $values $corners $report $pending atisar transistors]
    dict with row {list $cells $worst $status}
} -result {{{0.05 to 0.31 (3 samples)} n/a n/a} {0.31 mV (tt_1v20_27 sample 2)} {missed at tt_1v20_27}}

test row-conditions {a row run at its own temperature and supply reads its values at each corner} -body {
    set hot {}
    foreach {where value} {{tt_1v20_27 temp=85.0 vdd=1.14} 0.45 {ss_1v14_m40 temp=85.0 vdd=1.14} 0.21
            {ff_1v26_85 temp=85.0 vdd=1.14} 0.12} {
        lappend hot [dict create row hot where $where value $value unit mV netlist schematic]
    }
    set judged {checks {spec {items {{name hot status fail}}}}}
    set row [datasheet::result_row [spec name hot max 0.29 unit mV at {temp 85 vdd 1.14}] $hot $corners \
        $judged {} atisar "not measured"]
    dict with row {list $cells $worst $status}
} -result {{0.45 0.21 0.12} {0.45 mV (tt_1v20_27 temp=85.0 vdd=1.14)} {missed at tt_1v20_27}}

test row-conditions-none {values at the corners alone leave a row with conditions unmeasured, against a passing report} -body {
    datasheet::result_row [spec name gain min 66 unit dB at {temp 85}] $values $corners $report $pending \
        atisar "not measured"
} -returnCodes error -match glob -result {*row gain reads 'not measured at tt_1v20_27, ss_1v14_m40, ff_1v26_85'*says pass}

test row-not-measured {a row without values is not measured, with its pending reason, never met} -body {
    set row [datasheet::result_row [spec name sndr figure model.sndr_db min 54 unit dB corners ss_1v14_m40] \
        $values $corners $report $pending atisar transistors]
    dict with row {list $cells $worst $status $source}
} -result {{n/a {not measured} n/a} {not measured} {not measured, pending: the model is not built yet} model}

test row-pattern {a pending row with a pattern gives its reason, and logic rows come from the RTL} -body {
    set row [datasheet::result_row [spec name logic_bench figure logic.failures max 0 corners tt_1v20_27] \
        $values $corners $report $pending atisar transistors]
    dict with row {list $status $source}
} -result {{not measured, pending: the logic bench is not built yet} RTL}

test row-disagrees {a row met in values.csv and failed in report.json fails} -body {
    set failed {checks {spec {items {{name gain status fail}}}}}
    datasheet::result_row [spec name gain min 66 unit dB] $values $corners $failed $pending atisar transistors
} -returnCodes error -match glob -result {*row gain reads 'met' from values.csv, and report.json of atisar says fail}

test row-unit {a row given in another unit than its limit fails} -body {
    datasheet::result_row [spec name gain min 66 unit deg] $values $corners $report $pending atisar transistors
} -returnCodes error -match glob -result {*row gain is given in 'dB', and its limit in 'deg'}

# configurations
test config-rows {included rows come first, with their limits and corners} -body {
    set config [datasheet::read_config tests/cases/datasheet_config.toml $root]
    list [lmap spec [dict get $config specs] {dict get $spec name}] \
        [dict get [lindex [dict get $config specs] 1] corners] \
        [dict get [lindex [dict get $config specs] 2] at] \
        [lmap corner [dict get $config corners] {dict get $corner vdd}]
} -result {{gain sndr spread} ss_1v14_m40 {temp {-40 85} vdd 1.2} {1.2 1.14}}

test config-drawn {a bench holds a drawn cell through the files its deck includes, and only then} -body {
    set config [datasheet::read_config tests/cases/datasheet_config.toml $root]
    list [datasheet::drawn_benches $config $root] \
        [datasheet::drawn_benches [dict merge $config {cells {{name comparator layout comparator.gds}}}] $root] \
        [datasheet::drawn_benches [dict merge $config {cells {{name cdac}}}] $root]
} -result {{openloop driver_core} {} {}}

test config-drawn-continued {an instance continued on a + line is found, a comment naming the cell is not} -body {
    set continued [makeFile "title\nxdut vdd 0 inp\n+ inn clk out comparator\n.end" drawn_continued.sp]
    set commented [makeFile "title\n* the comparator is driven\n.end" drawn_commented.sp]
    datasheet::drawn_benches [list benches [list [list name continued deck $continued] \
        [list name commented deck $commented]] cells {{name comparator layout comparator.gds}}] $root
} -result {continued comparator}

test config-drawn-missing {a deck that is missing fails} -body {
    datasheet::drawn_benches {benches {{name lost deck benches/nonexistent.sp}} cells {{name driver_core layout core.gds}}} $root
} -returnCodes error -match glob -result {*nonexistent.sp is missing}

test config-garbled {a value that does not parse fails with its line} -body {
    datasheet::read_config tests/cases/datasheet_garbled.toml $root
} -returnCodes error -match glob -result {*datasheet_garbled.toml line 4: min holds no value at 'sixty*}

test config-missing {a missing include fails} -body {
    datasheet::read_config [file tail [makeFile {include = "tests/cases/nonexistent.toml"} include.toml]] [temporaryDirectory]
} -returnCodes error -match glob -result {*nonexistent.toml is missing}

# run logs and reports
test printed-known {figures printed by a run, and other lines left alone} -body {
    set printed [datasheet::read_printed [file join $cases datasheet_run.log]]
    list [dict keys $printed] [dict get $printed gain_code]
} -result {{gain_code trim_gain supply_ma} 4}

test printed-twice {a figure printed twice with two values fails} -body {
    datasheet::read_printed [makeFile "gain_code = 4\ngain_code = 5" twice.log]
} -returnCodes error -match glob -result {*prints gain_code twice, as 4 and 5}

test printed-absent {a figure the log does not print fails} -body {
    datasheet::printed_value [datasheet::read_printed [file join $cases datasheet_run.log]] max_error_lsb run.log
} -returnCodes error -result {datasheet: run.log prints no max_error_lsb}

test report-garbled {a report that does not parse as JSON fails} -body {
    datasheet::read_report [file join $cases datasheet_report.json]
} -returnCodes error -match glob -result {*datasheet_report.json does not parse as JSON*}

test report-incomplete {a report without a verdict fails} -body {
    datasheet::read_report [makeFile {{"checks": {}, "figures": {}}} report_short.json]
} -returnCodes error -match glob -result {*has no verdict}

# loop gain: one pole at 100 kHz under 60 dB crosses at 100 MHz with 90 degrees of margin
test loop-one-pole {crossover and margin of a one-pole loop} -body {
    set rows {}
    foreach exponent [steps 3 10 0.025] {
        set f [expr {10.0 ** $exponent}]
        set ratio [expr {$f / 1e5}]
        lappend rows [list $f [expr {60 - 10 * log10(1 + $ratio ** 2)}] [expr {-atan($ratio) * 180 / acos(-1)}]]
    }
    set loop [datasheet::read_loop [write_table {frequency loop_db loop_deg} $rows]]
    list [format %.0f [dict get $loop crossover_mhz]] [format %.0f [dict get $loop margin_deg]]
} -result {100 90}

test loop-no-crossing {a loop that never crosses 0 dB fails} -body {
    datasheet::read_loop [write_table {frequency loop_db loop_deg} {{1e3 40 0} {1e6 20 -90}}]
} -returnCodes error -match glob -result {*does not cross 0 dB}

test loop-missing {a missing loop table fails and names it} -body {
    datasheet::read_loop /nonexistent/stability.txt
} -returnCodes error -match glob -result {*no table at /nonexistent/stability.txt}

# the model's records
test codes-short {a linearity record without every code fails} -body {
    datasheet::read_codes [makeFile "code dnl_lsb inl_lsb\n0 0 0\n1 0.1 0.1" codes_short.txt]
} -returnCodes error -match glob -result {*holds 2 codes, not 1022}

test spectrum-points {a spectrum whose bins disagree with its point count fails} -body {
    datasheet::read_spectrum [makeFile "# sndr_db = 57 points = 8\nbin frequency_mhz power_dbfs\n0 0 -90\n1 1 -3\n2 2 -80" spectrum_short.txt]
} -returnCodes error -match glob -result {*which is not 8 points}

test spectrum-known {the comment's figures and the point count of a short spectrum} -body {
    lassign [datasheet::read_spectrum [makeFile "# sndr_db = 57.1 corner = ss_1v14_m40 points = 4\nbin frequency_mhz power_dbfs\n0 0 -90\n1 1.25 -3\n2 2.5 -80" spectrum_known.txt]] about rows
    list $about [llength $rows]
} -result {{sndr_db 57.1 corner ss_1v14_m40 points 4} 3}

# settling: one slow bit after the second edge, 0.6 V away with tau 6 ns against 5 ns for the others,
# so 0.6 exp(-50/6) V at 50 ns
test settling-worst-bit {the curve is the slow bit's after its own edge} -body {
    set rows {}
    foreach t [steps 0 620e-9 0.1e-9] {
        set track [expr {($t >= 10e-9 && $t < 256e-9) || $t >= 300e-9 ? 1.2 : 0.0}]
        set sample [expr {($t >= 10e-9 && $t < 250e-9) || ($t >= 300e-9 && $t < 600e-9) ? 1.2 : 0.0}]
        set edge [expr {$t >= 300e-9 ? 300e-9 : 10e-9}]
        set row [list $t $track $sample 0.6]
        for {set bit 0} {$bit < 10} {incr bit} {
            set tau [expr {$bit == 3 && $edge == 300e-9 ? 6e-9 : 5e-9}]
            lappend row [expr {$t < 10e-9 ? 0.9 : 0.9 + 0.6 * exp(-($t - $edge) / $tau)}]
        }
        lappend rows $row
    }
    set path [write_table {time track sample top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9} $rows]
    set curve [datasheet::settling_curve $path 100e-9]
    set at_50 ""
    foreach {t error} [dict get $curve points] {
        if {$at_50 eq "" && $t >= 50.0} {
            set at_50 [expr {abs($error - 0.6e3 * exp(-50.0 / 6)) < 0.005}]
        }
    }
    list [dict get $curve bit] [dict get $curve edge_ns] $at_50
} -result {3 299.9 1}

# gain codes of the driver benches in one run
proc gain_run {codes} {
    set run [tcltest::makeDirectory gain_run[incr ::gain_runs]]
    foreach {bench code} $codes {
        file mkdir [file join $run spec $bench ff_1v26_85]
        set handle [open [file join $run spec $bench ff_1v26_85 run.log] w]
        puts $handle "gains by code: 1.70 1.74 1.79 1.83 1.87 1.92 1.97 2.02\ngain_code = $code\ntrim_gain = 1.97"
        close $handle
    }
    return $run
}

test gain-code-agree {benches that found the same code give it} -body {
    datasheet::gain_code [gain_run {conversion 6 settling 6 noise 6}] {conversion settling noise} ff_1v26_85
} -result 6

test gain-code-differ {a bench that found another code fails, in either order} -body {
    list [catch {datasheet::gain_code [gain_run {conversion 6 settling 4}] {conversion settling} ff_1v26_85} one] \
        [string match "*settling*prints gain_code = 4, where conversion found 6*" $one] \
        [catch {datasheet::gain_code [gain_run {conversion 4 settling 6}] {conversion settling} ff_1v26_85} two] \
        [string match "*settling*prints gain_code = 6, where conversion found 4*" $two]
} -result {1 1 1 1}

test gain-code-range {a code outside the three bits fails} -body {
    datasheet::gain_code [gain_run {settling 8}] settling ff_1v26_85
} -returnCodes error -match glob -result {*prints gain_code = 8, which is no 3-bit code}

test gain-code-missing {a bench without a run log fails} -body {
    datasheet::gain_code [gain_run {conversion 6}] {conversion stability} ff_1v26_85
} -returnCodes error -match glob -result {*stability*ff_1v26_85*run.log*}

# the commit of a run
test commit-newest {the newest commit before the run, with the inputs that differ from it} -body {
    set head [exec git -C $root rev-parse --short=7 HEAD]
    lassign [datasheet::run_commit $root {} [clock seconds] {README.md 0000}] commit how
    list [expr {$commit eq $head}] [string match "*README.md differ*" $how]
} -result {1 1}

test commit-given {a commit given by the report is taken as it stands} -body {
    lindex [datasheet::run_commit $root {commit 0123456789abcdef} [clock seconds] {}] 0
} -result 0123456

test commit-none {a run older than every commit fails} -body {
    datasheet::run_commit $root {} 0 {}
} -returnCodes error -match glob -result {*no commit of * precedes the run*}

cleanupTests
