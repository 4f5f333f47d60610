#!/usr/bin/env tclsh
# usage: tclsh doc/datasheet.tcl ?--out FOLDER? ?--model FOLDER? ?RUN_ROOT?
# RUN_ROOT defaults to build/signoff, --model to build/model and --out to doc

package require json
package require sha256

set datasheet_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $datasheet_root benches settling_post.tcl]
source [file join $datasheet_root benches conversion_post.tcl]

namespace eval datasheet {}

proc datasheet::fail {message} {
    error "datasheet: $message"
}

proc datasheet::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }
    return $text
}

# values.csv of a sign-off run: row,where,value,unit,netlist
proc datasheet::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != 5} {
            fail "$path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            fail "$path line $number has no row or no place"
        }
        if {![string is double -strict $value]} {
            fail "$path line $number holds '$value', which is not a number"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    if {[llength $values] == 0} {
        fail "$path holds no values"
    }
    return $values
}

proc datasheet::read_report {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} {
        fail "$path does not parse as JSON ($report)"
    }
    foreach key {verdict checks figures} {
        if {[catch {dict exists $report $key} found] || !$found} {
            fail "$path has no $key"
        }
    }
    return $report
}

# TOML, as far as the sign-off configurations use it
proc datasheet::skip_space {text indexName} {
    upvar $indexName index
    while {$index < [string length $text]} {
        set char [string index $text $index]
        if {$char eq "#"} {
            set end [string first \n $text $index]
            set index [expr {$end < 0 ? [string length $text] : $end}]
        } elseif {[string is space $char]} {
            incr index
        } else {
            break
        }
    }
}

proc datasheet::parse_value {text indexName} {
    upvar $indexName index
    set char [string index $text $index]
    switch -- $char {
        \" {
            set value ""
            incr index
            while {1} {
                set char [string index $text $index]
                if {$char eq "" || $char eq "\n"} {
                    error "an unclosed string"
                }
                incr index
                if {$char eq "\""} {
                    return $value
                }
                if {$char eq "\\"} {
                    set escaped [string index $text $index]
                    incr index
                    set map {n \n t \t \" \" \\ \\}
                    if {![dict exists $map $escaped]} {
                        error "an unknown escape \\$escaped"
                    }
                    append value [dict get $map $escaped]
                } else {
                    append value $char
                }
            }
        }
        ' {
            set end [string first ' $text [expr {$index + 1}]]
            set value [string range $text [expr {$index + 1}] [expr {$end - 1}]]
            if {$end < 0 || [string first \n $value] >= 0} {
                error "an unclosed string"
            }
            set index [expr {$end + 1}]
            return $value
        }
        \[ {
            set items {}
            incr index
            while {1} {
                skip_space $text index
                if {[string index $text $index] eq "\]"} {
                    incr index
                    return $items
                }
                lappend items [parse_value $text index]
                skip_space $text index
                set char [string index $text $index]
                if {$char eq ","} {
                    incr index
                } elseif {$char ne "\]"} {
                    error "an array item followed by '$char'"
                }
            }
        }
        \{ {
            set table [dict create]
            incr index
            while {1} {
                skip_space $text index
                if {[string index $text $index] eq "\}"} {
                    incr index
                    return $table
                }
                if {![regexp -start $index -indices {\A([A-Za-z0-9_-]+)\s*=\s*} $text whole]} {
                    error "an inline table without key = value"
                }
                set key [string trim [lindex [split [string range $text {*}$whole] =] 0]]
                set index [expr {[lindex $whole 1] + 1}]
                dict set table $key [parse_value $text index]
                skip_space $text index
                if {[string index $text $index] eq ","} {
                    incr index
                }
            }
        }
    }
    if {[regexp -start $index -indices {\A(true|false)\M} $text whole]} {
        set index [expr {[lindex $whole 1] + 1}]
        return [expr {[string range $text {*}$whole] eq "true"}]
    }
    if {[regexp -start $index -indices {\A[-+0-9._eE]+} $text whole]} {
        set number [string map {_ ""} [string range $text {*}$whole]]
        if {[string is double -strict $number]} {
            set index [expr {[lindex $whole 1] + 1}]
            return $number
        }
    }
    error "no value at '[string range $text $index [expr {$index + 20}]]'"
}

# the [[spec]] and [[corner]] tables of a configuration and the files it includes, included ones first
proc datasheet::read_config {path {root .}} {
    set text [read_text [file join $root $path]]
    set index 0
    set section top
    set includes {}
    set tables [dict create spec {} corner {} bench {} cell {}]
    set current ""
    while {1} {
        skip_space $text index
        if {$index >= [string length $text]} {
            break
        }
        set line_number [expr {[regexp -all \n [string range $text 0 $index]] + 1}]
        if {[regexp -start $index -indices {\A\[\[?\s*([A-Za-z0-9_.-]+)\s*\]\]?[ \t]*(?:#[^\n]*)?(?:\n|\Z)} $text whole name]} {
            set header [string range $text {*}$name]
            set index [expr {[lindex $whole 1] + 1}]
            if {$section in {spec corner bench cell}} {
                dict lappend tables $section $current
            }
            set section [expr {$header in {spec corner bench cell} ? $header : "other"}]
            set current [dict create]
            continue
        }
        if {![regexp -start $index -indices {\A([A-Za-z0-9_-]+)[ \t]*=[ \t]*} $text whole]} {
            fail "$path line $line_number is neither a table nor key = value"
        }
        set key [lindex [regexp -inline {^[A-Za-z0-9_-]+} [string range $text {*}$whole]] 0]
        set index [expr {[lindex $whole 1] + 1}]
        if {[catch {parse_value $text index} value]} {
            fail "$path line $line_number: $key holds $value"
        }
        set rest [regexp -start $index -inline {\A[ \t]*(#[^\n]*)?(\n|\Z)} $text]
        if {$rest eq ""} {
            fail "$path line $line_number: more follows the value of $key"
        }
        switch -- $section {
            top {
                if {$key eq "include"} {
                    lappend includes {*}$value
                }
            }
            spec - corner - bench - cell {
                dict set current $key $value
            }
        }
    }
    if {$section in {spec corner bench cell}} {
        dict lappend tables $section $current
    }

    set all_specs {}
    set all_corners {}
    set all_benches {}
    set all_cells {}
    foreach include $includes {
        set included [read_config $include $root]
        lappend all_specs {*}[dict get $included specs]
        lappend all_corners {*}[dict get $included corners]
        lappend all_benches {*}[dict get $included benches]
        lappend all_cells {*}[dict get $included cells]
    }
    lappend all_specs {*}[dict get $tables spec]
    lappend all_corners {*}[dict get $tables corner]
    lappend all_benches {*}[dict get $tables bench]
    lappend all_cells {*}[dict get $tables cell]
    foreach spec $all_specs {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                fail "a \[\[spec\]\] of $path or its includes has no $key"
            }
        }
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            fail "spec row [dict get $spec name] has neither min nor max"
        }
    }
    return [dict create specs $all_specs corners $all_corners benches $all_benches cells $all_cells]
}

# each bench whose deck, with the files that it includes from the project, holds a drawn cell,
# with the drawn cells that it holds
proc datasheet::drawn_benches {config root} {
    set drawn [lmap cell [dict get $config cells] {
        if {![dict exists $cell layout] || [dict get $cell layout] eq ""} continue
        dict get $cell name
    }]
    set benches [dict create]
    foreach bench [dict get $config benches] {
        if {![dict exists $bench deck]} continue
        set text [deck_text [file join $root [dict get $bench deck]] $root]
        regsub -all {\n\s*\+} $text " " text
        foreach cell $drawn {
            if {[regexp -line -nocase "^\\s*x\\S*\\s.*\\s${cell}(\\s|\$)" $text]} {
                dict lappend benches [dict get $bench name] $cell
            }
        }
    }
    return $benches
}

# items as a list in words: a, b and c
proc datasheet::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc datasheet::cell_words {cells} {
    return [series [lmap cell $cells {string map {_ " "} $cell}]]
}

proc datasheet::deck_text {path root} {
    set text [read_text $path]
    foreach {-> name} [regexp -all -inline -line {^\.include\s+\$ROOT/(\S+)} $text] {
        append text \n [deck_text [file join $root $name] $root]
    }
    return $text
}

# pending rows: key, then the reason
proc datasheet::read_pending {path} {
    set pending {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*?)\s*$} $line - key reason]} {
            fail "$path holds a row without a reason: $line"
        }
        lappend pending $key $reason
    }
    return $pending
}

proc datasheet::pending_reason {pending key} {
    foreach {pattern reason} $pending {
        if {[string match $pattern $key]} {
            return $reason
        }
    }
    return ""
}

# every printed "name = number" of a run log; a name printed twice with two values is refused
proc datasheet::read_printed {path} {
    set printed [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line - name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            continue
        }
        if {[dict exists $printed $name] && [dict get $printed $name] != $value} {
            fail "$path prints $name twice, as [dict get $printed $name] and $value"
        }
        dict set printed $name $value
    }
    return $printed
}

proc datasheet::printed_value {printed name path} {
    if {![dict exists $printed $name]} {
        fail "$path prints no $name"
    }
    return [dict get $printed $name]
}

# The gain code that each of the benches printed in one run folder of theirs. Every driver bench
# finds it by the conversion bench's search, so codes that differ are refused.
proc datasheet::gain_code {run_root benches folder} {
    set code ""
    foreach bench $benches {
        set log [file join $run_root spec $bench $folder run.log]
        set value [printed_value [read_printed $log] gain_code $log]
        if {![string is integer -strict $value] || $value < 0 || $value > 7} {
            fail "$log prints gain_code = $value, which is no 3-bit code"
        }
        if {$code ne "" && $value != $code} {
            fail "$log prints gain_code = $value, where [lindex $benches 0] found $code in $folder"
        }
        set code $value
    }
    return $code
}

# the ports table of README.md, as rows of cells
proc datasheet::read_ports {path} {
    set lines [split [read_text $path] \n]
    set start [lsearch -exact $lines "## Ports of the channel"]
    if {$start < 0} {
        fail "$path has no section 'Ports of the channel'"
    }
    set rows {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "## *" $line]} {
            break
        }
        if {![string match "|*|" [string trim $line]]} {
            continue
        }
        set cells [lmap cell [lrange [split [string trim $line] |] 1 end-1] {string trim $cell}]
        if {[regexp {^-+$} [lindex $cells 0]]} {
            continue
        }
        lappend rows $cells
    }
    if {[llength $rows] < 2 || [llength [lindex $rows 0]] != 3} {
        fail "$path has no table of three columns under 'Ports of the channel'"
    }
    return $rows
}

# the least margin to the limits picks the worst value; the first of equals wins
proc datasheet::margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {[llength $margins] == 0} {
        fail "row [dict get $spec name] has no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc datasheet::worst {spec entries} {
    if {[llength $entries] == 0} {
        fail "row [dict get $spec name] has no value to pick the worst from"
    }
    set worst ""
    foreach entry $entries {
        set margin [margin $spec [dict get $entry value]]
        if {$worst eq "" || $margin < $least} {
            set worst $entry
            set least $margin
        }
    }
    return $worst
}

proc datasheet::number {value} {
    set text [format %.4g $value]
    if {[string match *e+* $text]} {
        set text [format %.0f $value]
    }
    return $text
}

proc datasheet::limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[dict get $spec min] to [dict get $spec max]$unit"
    }
    if {[dict exists $spec min]} {
        return "at least [dict get $spec min]$unit"
    }
    return "at most [dict get $spec max]$unit"
}

# A bench labelled schematic that holds a drawn cell simulates its extraction beside the other
# blocks' schematics, and one labelled configured or layout holds drawn cells alone. drawn gives
# the drawn cells of each bench.
proc datasheet::source_of {spec entries default {drawn {}}} {
    switch -glob -- [dict get $spec figure] {
        model.* {return model}
        logic.* {return RTL}
        flow.* {return "routed controller"}
    }
    set labels [lsort -unique [lmap entry $entries {dict get $entry netlist}]]
    if {[llength $labels] == 0} {
        return $default
    }
    set bench [lindex [split [dict get $spec figure] .] 0]
    set sources {}
    foreach label $labels {
        switch -- $label {
            schematic {
                if {[dict exists $drawn $bench]} {
                    lappend sources "extracted [cell_words [dict get $drawn $bench]], other blocks schematic"
                } else {
                    lappend sources schematic
                }
            }
            configured - layout {
                if {[dict exists $drawn $bench]} {
                    lappend sources "extracted [cell_words [dict get $drawn $bench]]"
                } else {
                    lappend sources extracted
                }
            }
            default {fail "row [dict get $spec name] is labelled '$label', which names no known netlist"}
        }
    }
    return [join [lsort -unique $sources] ", "]
}

# one row of the results table, judged from the values and held against the run's own verdict
proc datasheet::result_row {spec values corners report pending config_name default_source {drawn {}}} {
    set name [dict get $spec name]
    set entries [lmap entry $values {
        if {[dict get $entry row] ne $name} continue
        set entry
    }]
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    foreach entry $entries {
        if {[dict get $entry unit] ne $unit} {
            fail "row $name is given in '[dict get $entry unit]', and its limit in '$unit'"
        }
    }
    set judged [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corners}]
    set samples [expr {[dict exists $spec samples] ? [dict get $spec samples] : 0}]
    set conditions [dict exists $spec at]

    set cells {}
    set unmeasured {}
    foreach corner $corners {
        if {$corner ni $judged || ($samples > 0 && $corner ne [lindex $judged 0])} {
            lappend cells n/a
            continue
        }
        # a row with conditions is run at the corner with its own temperature or supply
        set here [lmap entry $entries {
            if {$samples > 0} {
                if {![string match "$corner sample *" [dict get $entry where]]} continue
            } elseif {$conditions} {
                if {![string match "$corner *" [dict get $entry where]]} continue
            } elseif {[dict get $entry where] ne $corner} continue
            dict get $entry value
        }]
        if {[llength $here] == 0} {
            lappend cells "not measured"
            lappend unmeasured $corner
        } elseif {$conditions && [llength $here] > 1} {
            set low [number [tcl::mathfunc::min {*}$here]]
            set high [number [tcl::mathfunc::max {*}$here]]
            lappend cells "$low to $high ([llength $here] conditions)"
        } elseif {$samples > 0} {
            set low [number [tcl::mathfunc::min {*}$here]]
            set high [number [tcl::mathfunc::max {*}$here]]
            lappend cells "$low to $high ([llength $here] samples)"
            if {[llength $here] < $samples} {
                lappend unmeasured "[expr {$samples - [llength $here]}] samples"
            }
        } else {
            lappend cells [number [lindex $here 0]]
        }
    }

    set missed {}
    foreach entry $entries {
        if {[margin $spec [dict get $entry value]] < 0} {
            lappend missed [dict get $entry where]
        }
    }
    set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
    if {[llength $entries] == 0} {
        set worst_text "not measured"
        set status "not measured"
    } else {
        set worst [worst $spec $entries]
        set worst_text "[number [dict get $worst value]]"
        if {$unit ne ""} {
            append worst_text " $unit"
        }
        append worst_text " ([dict get $worst where])"
        if {[llength $missed] > 0} {
            set missed_corners [lmap corner $corners {
                if {[lsearch -glob $missed "$corner*"] < 0} continue
                set corner
            }]
            set status "missed at [join $missed_corners {, }]"
        } elseif {[llength $unmeasured] > 0} {
            set status "not measured at [join $unmeasured {, }]"
        } else {
            set status met
        }
    }

    # the run's own verdict on the row must agree
    set verdict ""
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq $name} {
            set verdict [dict get $item status]
        }
    }
    if {[llength $entries] > 0 && !$stretch} {
        if {$verdict eq ""} {
            fail "report.json of $config_name has no verdict on row $name"
        }
        if {($status eq "met") != ($verdict eq "pass")} {
            fail "row $name reads '$status' from values.csv, and report.json of $config_name says $verdict"
        }
    }
    set reason [pending_reason $pending "$config_name:spec:$name"]
    if {$stretch} {
        append status " (stretch)"
    }
    if {$reason ne "" && ![string match met* $status]} {
        append status ", pending: $reason"
    }

    return [dict create name $name about [dict get $spec about] limit [limit_text $spec] cells $cells \
        worst $worst_text status $status source [source_of $spec $entries $default_source $drawn] \
        measured [expr {[llength $entries] > 0}]]
}

# the commit of the checkout that made a run: the report's own, or the newest commit before the run began
proc datasheet::run_commit {root report started inputs} {
    if {[dict exists $report commit]} {
        return [list [string range [dict get $report commit] 0 6] "the one that report.json gives"]
    }
    set before [clock format $started -format "%Y-%m-%d %H:%M:%S +0000" -gmt 1]
    if {[catch {exec git -C $root rev-list -1 --before=$before HEAD} commit] || $commit eq ""
            || [catch {exec git -C $root log -1 --format=%ct $commit} committed] || $committed > $started} {
        fail "no commit of $root precedes the run of $before"
    }
    set differing {}
    dict for {path hash} $inputs {
        if {[catch {exec git -C $root cat-file -e $commit:$path}]} {
            continue
        }
        set stored [open "|git -C [list $root] show [list $commit:$path]" r]
        fconfigure $stored -translation binary
        set blob [read $stored]
        close $stored
        if {[sha2::sha256 -hex $blob] ne $hash} {
            lappend differing $path
        }
    }
    set how "the checkout's newest commit before the run began, because report.json names none"
    if {[llength $differing] > 0} {
        append how " (the run's [join $differing {, }] differ from that commit's)"
    }
    return [list [string range $commit 0 6] $how]
}

proc datasheet::run_started {path report} {
    set seconds 0.0
    dict for {check body} [dict get $report checks] {
        if {[dict exists $body seconds]} {
            set seconds [expr {$seconds + [dict get $body seconds]}]
        }
    }
    return [expr {[file mtime $path] - int(ceil($seconds))}]
}

proc datasheet::day {seconds} {
    return [clock format $seconds -format %Y-%m-%d -gmt 1]
}

# settling of the worst bit, as the settling post picks it: |error| in mV against ns after the edge
proc datasheet::settling_curve {path span} {
    if {[catch {settling_report $path} report]} {
        fail "$path: $report"
    }
    if {![regexp {^edge (\S+) ns, bit (\d+)$} [dict get $report worst_case] - edge_label bit]} {
        fail "$path: no worst case in '[dict get $report worst_case]'"
    }
    set table [measure::read_table $path]
    set time [measure::column $table time]
    set track [measure::column $table track]
    set sample [measure::column $table sample]
    set half [expr {0.5 * [tcl::mathfunc::max {*}$track]}]
    set edge ""
    foreach candidate [measure::edges $time $track $half rise] {
        if {[format %.1f [expr {$candidate * 1e9}]] eq $edge_label} {
            set edge $candidate
        }
    }
    set end ""
    foreach candidate [measure::edges $time $sample $half fall] {
        if {$edge ne "" && $candidate > $edge} {
            set end [expr {$candidate - 1e-9}]
            break
        }
    }
    if {$edge eq "" || $end eq ""} {
        fail "$path: the track window at $edge_label ns is not in the table"
    }
    set difference [lmap b [measure::column $table bot$bit] t [measure::column $table top] {expr {$b - $t}}]
    set final [measure::value_at $time $difference $end]
    set points {}
    foreach t $time v $difference {
        if {$t >= $edge && $t <= $edge + $span} {
            lappend points [expr {($t - $edge) * 1e9}] [expr {abs($v - $final) * 1e3}]
        }
    }
    return [dict create bit $bit edge_ns $edge_label error_50ns_mv [dict get $report error_50ns_mv] \
        settle_ns [dict get $report settle_ns] points $points]
}

# frequency, loop gain in dB and phase in degrees, with the crossover and margin found as the bench finds them
proc datasheet::read_loop {path} {
    if {[catch {measure::read_table $path} table]} {
        fail $table
    }
    foreach name {frequency loop_db loop_deg} {
        if {[catch {measure::column $table $name} column]} {
            fail "$path: $column"
        }
        set $name $column
    }
    set count [llength $frequency]
    set index 0
    while {$index < $count - 1 && [lindex $loop_db [expr {$index + 1}]] > 0} {
        incr index
    }
    if {$index >= $count - 1 || [lindex $loop_db 0] <= 0} {
        fail "$path: the loop gain does not cross 0 dB"
    }
    set low [lindex $loop_db $index]
    set high [lindex $loop_db [expr {$index + 1}]]
    set share [expr {$low / ($low - $high)}]
    set f0 [lindex $frequency $index]
    set f1 [lindex $frequency [expr {$index + 1}]]
    set phase0 [lindex $loop_deg $index]
    set phase1 [lindex $loop_deg [expr {$index + 1}]]
    return [dict create frequency $frequency loop_db $loop_db loop_deg $loop_deg \
        crossover_mhz [expr {$f0 * exp($share * log($f1 / $f0)) / 1e6}] \
        margin_deg [expr {180 + $phase0 + $share * ($phase1 - $phase0)}]]
}

proc datasheet::agrees {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-12)}]
}

# code dnl_lsb inl_lsb, one row for each code from 1 to 1022 (the end codes take the overrange)
proc datasheet::read_codes {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {code dnl_lsb inl_lsb}} {
        fail "$path does not start with the header code dnl_lsb inl_lsb"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != 1022} {
        fail "$path holds [llength $rows] codes, not 1022"
    }
    return [numbered_rows $path $rows code 1]
}

# rows of three numbers whose first counts up from first, each one named by noun in a failure
proc datasheet::numbered_rows {path rows noun first} {
    set data {}
    set expected $first
    foreach line $rows {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path: $noun $expected has [llength $fields] fields, not 3"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$path: $noun $expected holds '$field', which is not a number"
            }
        }
        if {[lindex $fields 0] != $expected} {
            fail "$path: $noun [lindex $fields 0] stands where $noun $expected belongs"
        }
        lappend data $fields
        incr expected
    }
    return $data
}

# bin frequency_mhz power_dbfs, bins 0 to N/2, after an optional comment "# sndr_db = X corner = C points = N"
proc datasheet::read_spectrum {path} {
    set lines [split [string trim [read_text $path]] \n]
    set about [dict create]
    if {[string match #* [lindex $lines 0]]} {
        set comment [string trim [string range [lindex $lines 0] 1 end]]
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $comment] {
            dict set about $key $value
        }
        if {[dict size $about] == 0} {
            fail "$path: the comment '$comment' holds no key = value"
        }
        set lines [lrange $lines 1 end]
    }
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {bin frequency_mhz power_dbfs}} {
        fail "$path does not start with the header bin frequency_mhz power_dbfs"
    }
    set rows [lrange $lines 1 end]
    set data [numbered_rows $path $rows bin 0]
    set expected [llength $data]
    if {$expected < 3} {
        fail "$path holds fewer than three bins"
    }
    set points [expr {2 * ($expected - 1)}]
    if {[dict exists $about points] && [dict get $about points] != $points} {
        fail "$path holds [llength $rows] bins, which is not [dict get $about points] points"
    }
    if {[dict exists $about sndr_db] && ![string is double -strict [dict get $about sndr_db]]} {
        fail "$path: sndr_db is '[dict get $about sndr_db]', which is not a number"
    }
    dict set about points $points
    return [list $about $data]
}

# plots

proc datasheet::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc datasheet::gnuplot {script png} {
    variable work
    set script_path [file join $work [file rootname [file tail $png]].gp]
    write_file $script_path $script
    file delete $png
    if {[catch {exec gnuplot $script_path 2>@1} output]} {
        fail "gnuplot failed on $script_path: $output"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
}

proc datasheet::terminal {png height} {
    return "set terminal pngcairo size 720,$height font 'DejaVu Sans,10'\nset output '$png'\n"
}

proc datasheet::plot_settling {curves limit_mv window_ns work png} {
    set plots {}
    set styles {1 2 3}
    foreach {corner curve} $curves style $styles {
        set data [file join $work settling_$corner.txt]
        set text ""
        foreach {t e} [dict get $curve points] {
            append text "$t $e\n"
        }
        write_file $data $text
        lappend plots "'$data' using 1:2 with lines linewidth 1.5 linecolor $style title\
            '$corner, bit [dict get $curve bit], edge at [dict get $curve edge_ns] ns' noenhanced"
    }
    set script [terminal $png 420]
    append script "set logscale y\nset format y '10^{%L}'\nset yrange \[1e-3:1e3\]\nset xrange \[0:100\]\n"
    append script "set xlabel 'time after the track edge (ns)'\nset ylabel '|error| at the DAC (mV)'\n"
    append script "set grid\nset key top right\n"
    append script "set arrow from $window_ns,1e-3 to $window_ns,1e3 nohead dashtype 2 linecolor 'black'\n"
    append script "set label '$window_ns ns' at [expr {$window_ns + 1}],2e-3\n"
    append script "plot [join $plots {, }], $limit_mv with lines dashtype 2 linecolor 'black' title '$limit_mv mV'\n"
    gnuplot $script $png
}

proc datasheet::plot_loop {loops work png} {
    set gain_plots {}
    set phase_plots {}
    set style 0
    foreach {corner loop} $loops {
        incr style
        set data [file join $work loop_$corner.txt]
        set text ""
        foreach f [dict get $loop frequency] g [dict get $loop loop_db] p [dict get $loop loop_deg] {
            append text "$f $g $p\n"
        }
        write_file $data $text
        lappend gain_plots "'$data' using 1:2 with lines linewidth 1.5 linecolor $style title '$corner' noenhanced"
        lappend phase_plots "'$data' using 1:3 with lines linewidth 1.5 linecolor $style notitle"
    }
    set script [terminal $png 560]
    append script "set multiplot layout 2,1\nset logscale x\nset format x '10^{%L}'\nset xrange \[1e3:1e10\]\nset grid\n"
    append script "set ylabel 'loop gain (dB)'\nset key top right\nset format x ''\n"
    append script "plot [join $gain_plots {, }], 0 with lines dashtype 2 linecolor 'black' notitle\n"
    append script "set format x '10^{%L}'\nset xlabel 'frequency (Hz)'\nset ylabel 'phase (deg)'\nset ytics 90\n"
    append script "plot [join $phase_plots {, }], -180 with lines dashtype 2 linecolor 'black' notitle\n"
    append script "unset multiplot\n"
    gnuplot $script $png
}

proc datasheet::write_rows {path rows} {
    write_file $path [join [lmap row $rows {join $row " "}] \n]\n
}

proc datasheet::plot_linearity {rows work png} {
    set codes_path [file join $work codes.txt]
    write_rows $codes_path $rows
    set script [terminal $png 480]
    append script "set multiplot layout 2,1\nset xrange \[0:1023\]\nset grid\nset key off\n"
    append script "set ylabel 'DNL (LSB)'\nset format x ''\n"
    append script "plot '$codes_path' using 1:2 with steps linecolor 1\n"
    append script "set format x '%g'\nset xlabel 'code'\nset ylabel 'INL (LSB)'\n"
    append script "plot '$codes_path' using 1:3 with steps linecolor 2\n"
    append script "unset multiplot\n"
    gnuplot $script $png
}

proc datasheet::plot_spectrum {rows work png} {
    set spectrum_path [file join $work spectrum.txt]
    write_rows $spectrum_path $rows
    set script [terminal $png 400]
    append script "set grid\nset key off\nset xlabel 'frequency (MHz)'\nset ylabel 'power (dBFS)'\nset yrange \[-140:0\]\n"
    append script "plot '$spectrum_path' using 2:3 with lines linecolor 1\n"
    gnuplot $script $png
}

# the rst

proc datasheet::list_table {rows {widths ""}} {
    set text ".. list-table::\n   :header-rows: 1\n"
    if {$widths ne ""} {
        append text "   :widths: $widths\n"
    }
    append text \n
    foreach row $rows {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return "$text\n"
}

proc datasheet::paragraph {text {indent ""}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line "$indent$word"
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

proc datasheet::heading {title {mark -}} {
    return "$title\n[string repeat $mark [string length $title]]\n\n"
}

proc datasheet::figure {png caption} {
    return ".. figure:: [file tail $png]\n\n[string map {\n "\n   "} "   [string trim [paragraph $caption]]"]\n\n"
}

# one configuration's last sign-off run: its configuration, values, report, the commit it ran on
# and a name for it that begins with prefix
proc datasheet::read_run {run_root name prefix} {
    variable ::datasheet_root
    set folder [file join $run_root $name]
    set report_path [file join $folder report.json]
    set report [read_report $report_path]
    set started [run_started $report_path $report]
    lassign [run_commit $datasheet_root $report $started [dict get $report inputs]] commit commit_how
    set config [read_config signoff/$name.toml $datasheet_root]
    return [dict create name $name config $config \
        values [read_values [file join $folder spec values.csv]] \
        report $report report_path $report_path commit_how $commit_how \
        run_name "$prefix [day [file mtime $report_path]] at commit $commit" \
        drawn [drawn_benches $config $datasheet_root]]
}

proc datasheet::main {arguments} {
    variable ::datasheet_root
    set out [file join $datasheet_root doc]
    set model_root [file join $datasheet_root build model]
    set run_root [file join $datasheet_root build signoff]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            --out {set arguments [lassign $arguments out]}
            --model {set arguments [lassign $arguments model_root]}
            default {
                if {[string match -* $argument]} {
                    fail "unknown option $argument"
                }
                set run_root $argument
            }
        }
    }
    foreach name {out model_root run_root} {
        set $name [file normalize [set $name]]
    }
    variable work [file join $datasheet_root build datasheet]
    file mkdir $work $out

    # the runs: the channel's, then each drawn block's own, with the words that name the block in
    # full and for short
    set channel [read_run $run_root atisar "sign-off run of"]
    dict with channel {}
    set channel_run [file join $run_root atisar]
    set blocks {}
    foreach {cell words short} {driver_core "driver core" core comparator comparator comparator} {
        lappend blocks [dict merge [read_run $run_root $cell "run of the drawn $short on"] \
            [list words $words short $short]]
    }
    set corners [lmap corner [dict get $config corners] {dict get $corner name}]
    lassign $corners typical
    set pending [read_pending [file join $datasheet_root signoff pending]]
    set ports [read_ports [file join $datasheet_root README.md]]

    # results
    set rows {}
    foreach run [list $channel {*}$blocks] {
        set run_specs [dict get $run config specs]
        set names [lmap spec $run_specs {dict get $spec name}]
        foreach entry [dict get $run values] {
            if {[dict get $entry row] ni $names} {
                fail "values.csv of [dict get $run name] holds row [dict get $entry row], which its configuration lacks"
            }
        }
        foreach spec $run_specs {
            lappend rows [result_row $spec [dict get $run values] $corners [dict get $run report] $pending \
                [dict get $run name] "not measured" [dict get $run drawn]]
        }
    }
    set model_measured 0
    foreach spec [dict get $config specs] row [lrange $rows 0 [llength [dict get $config specs]]-1] {
        if {[string match model.* [dict get $spec figure]] && [dict get $row measured]} {
            set model_measured 1
        }
    }

    # conversion bench at each corner
    set trims {}
    foreach corner $corners {
        set log [file join $channel_run spec conversion $corner run.log]
        set post_log [file join $channel_run spec conversion $corner post.log]
        set printed [read_printed $log]
        set code [gain_code $channel_run {conversion settling stability openloop noise} $corner]
        dict set trims $corner [dict create code $code gain [printed_value $printed trim_gain $log] \
            supply_ma [printed_value $printed supply_ma $log]]
        if {$corner eq $typical} {
            set post [read_printed $post_log]
            if {[catch {conversion_levels [file join $datasheet_root benches conversion_levels.spice]} levels]} {
                fail $levels
            }
            set codes {}
            foreach level $levels {
                set name [string map {. v} [format %.3f $level]]
                lappend codes [list $level [printed_value $post code_$name $post_log] \
                    [printed_value $post error_${name}_lsb $post_log]]
            }
            set worst_error [printed_value $post max_error_lsb $post_log]
            foreach entry $values {
                if {[dict get $entry row] eq "conversion" && [dict get $entry where] eq $corner
                        && ![agrees [dict get $entry value] $worst_error 1e-3]} {
                    fail "$post_log prints max_error_lsb = $worst_error, and values.csv [dict get $entry value]"
                }
            }
        }
    }

    # the controller's supply current at the typical Liberty
    set flow_log [file join $channel_run spec flow $typical command.log]
    set controller_ua [printed_value [read_printed $flow_log] supply_ua $flow_log]
    if {![string is double -strict $controller_ua] || $controller_ua <= 0} {
        fail "$flow_log prints supply_ua = $controller_ua, which is no current"
    }

    # settling at each corner
    set settling_curves {}
    foreach corner $corners {
        set path [file join $channel_run spec settling $corner settling.txt]
        set curve [settling_curve $path 100e-9]
        set row_value ""
        foreach entry $values {
            if {[dict get $entry row] eq "settling" && [dict get $entry where] eq $corner} {
                set row_value [dict get $entry value]
            }
        }
        if {$row_value eq "" || ![agrees $row_value [dict get $curve error_50ns_mv] 2e-3]} {
            fail "$path gives [number [dict get $curve error_50ns_mv]] mV at 50 ns, and values.csv '$row_value'"
        }
        lappend settling_curves $corner $curve
    }
    set hot_codes {}
    foreach corner $corners {
        set folders [glob -nocomplain -tails -directory [file join $channel_run spec settling] \
            ${corner}_temp_85_vdd_1.14]
        if {[llength $folders] != 1} {
            fail "[file join $channel_run spec settling] holds no run of $corner at 85 C and 1.14 V"
        }
        lappend hot_codes [gain_code $channel_run settling [lindex $folders 0]]
    }
    set sample_codes [dict create]
    foreach folder [lsort -dictionary [glob -nocomplain -tails -directory \
            [file join $channel_run spec settling] ${typical}_sample_*]] {
        dict incr sample_codes [gain_code $channel_run settling $folder]
    }

    # loop gain at each corner
    set loops {}
    foreach corner $corners {
        set folder [file join $channel_run spec stability $corner]
        set loop [read_loop [file join $folder stability.txt]]
        set log [file join $folder run.log]
        set printed [read_printed $log]
        set crossover [printed_value $printed crossover_mhz $log]
        set margin [printed_value $printed pm_out_0v6_deg $log]
        set lowest [printed_value $printed phase_margin_deg $log]
        set row_value ""
        foreach entry $values {
            if {[dict get $entry row] eq "phase_margin" && [dict get $entry where] eq $corner} {
                set row_value [dict get $entry value]
            }
        }
        if {$row_value eq "" || ![agrees $row_value $lowest 1e-4]} {
            fail "$log prints phase_margin_deg = $lowest, and values.csv '$row_value' at $corner"
        }
        if {![agrees $crossover [dict get $loop crossover_mhz] 1e-3] || abs($margin - [dict get $loop margin_deg]) > 0.05} {
            fail "[file join $folder stability.txt] gives [number [dict get $loop crossover_mhz]] MHz and\
                [number [dict get $loop margin_deg]] deg, and its run.log $crossover MHz and $margin deg"
        }
        dict set loop margin_deg $margin
        dict set loop crossover_mhz $crossover
        lappend loops $corner $loop
    }

    # the model's records, needed once the run measures the model
    if {$model_measured} {
        set codes_path [file join $model_root linearity codes.txt]
        set spectrum_path [file join $model_root spectrum spectrum.txt]
        set code_rows [read_codes $codes_path]
        lassign [read_spectrum $spectrum_path] spectrum_about spectrum_rows
        set model_started [file mtime $codes_path]
        lassign [run_commit $datasheet_root {} $model_started {}] model_commit
        set model_name "model records of [day $model_started] at commit $model_commit"
    }

    # layout pictures
    foreach cell [lmap block $blocks {dict get $block name}] {
        set layout_png($cell) [file join $datasheet_root doc ${cell}_layout.png]
        if {![file isfile $layout_png($cell)] || [file size $layout_png($cell)] == 0} {
            fail "$layout_png($cell) is missing (make doc/${cell}_layout.png)"
        }
    }

    # plots
    set settling_png [file join $out settling.png]
    set loop_png [file join $out loop_gain.png]
    plot_settling $settling_curves 0.29 50 $work $settling_png
    plot_loop $loops $work $loop_png
    if {$model_measured} {
        set linearity_png [file join $out model_linearity.png]
        set spectrum_png [file join $out model_spectrum.png]
        plot_linearity $code_rows $work $linearity_png
        plot_spectrum $spectrum_rows $work $spectrum_png
    }

    # text
    set doc ".. written by make datasheet (tclsh doc/datasheet.tcl) from the last sign-off run\n\n"
    append doc [heading "atisar-driver datasheet" =]
    append doc [paragraph "This datasheet is generated by ``make datasheet`` (``tclsh doc/datasheet.tcl``) from the\
        last ``signoff run`` of signoff/atisar.toml and signoff/driver_core.toml, and is overwritten on\
        each run of it."]
    append doc [paragraph "atisar-driver is one column channel of an image sensor's read-out: a 10-bit successive\
        approximation ADC of 5 MS/s with its own inverting driver of gain -2, on IHP SG13G2 at 1.2 V. Every\
        device is sg13_lv. The driver, a two-stage Miller op-amp closed by an rppd string with a 3-bit gain\
        trim, takes the column through the pixel column's 2 kOhm and drives the bottom plates of a capacitor\
        DAC of 1024 cap_cmim units through the track switches. A StrongARM comparator with an SR latch\
        compares the top plate against vcm, and sar_control, a synchronous controller in SystemVerilog, sets\
        the trial pattern bit by bit and presents the code."]

    append doc [heading Ports]
    append doc [list_table $ports "15 10 75"]

    append doc [heading "Operating conditions"]
    append doc [list_table {
        {Quantity Value}
        {"Supply (vdd to vss)" "1.14 to 1.26 V, 1.2 V typical"}
        {Temperature "-40 to 85 C"}
        {"Column input (col)" "0.15 to 0.45 V, through the pixel column's 2 kOhm"}
        {"References vrefn, vr4, vcm, vrefp" "0.3, 0.4, 0.6 and 0.9 V"}
        {Clock "80 MHz"}
        {Conversion "16 clock cycles, 4 of them tracking (50 ns), 5 MS/s"}
    } "40 60"]
    set corner_rows {{Corner Process Supply Temperature Passives}}
    foreach corner [dict get $config corners] {
        set passives typical
        if {[dict exists $corner res]} {
            set passives "res [dict get $corner res], cap [dict get $corner cap]"
        }
        lappend corner_rows [list [dict get $corner name] [dict get $corner process] \
            "[dict get $corner vdd] V" "[dict get $corner temp] C" $passives]
    }
    append doc [paragraph "The sign-off run judges every transistor row at three corners:"]
    append doc [list_table $corner_rows]

    append doc [heading Transfer]
    append doc [paragraph "The driver maps the column voltage onto the DAC as v_dac = 0.4 V + 2 (0.4 V - v_col), and\
        the DAC spans vrefn to vrefp, so the code is 1024 (v_dac - 0.3 V)/0.6 V. The code rises as the column\
        voltage falls: 0.45 V gives code 0 and 0.15 V gives full scale."]
    append doc [paragraph "The gain trim code (gain2 to gain0) is found at each corner by the conversion bench, as the\
        code whose closed-loop gain is the largest not above 2.0. The settling, stability, open-loop and noise\
        benches run the same search in their own decks, and in the $run_name each found the conversion bench's\
        code at each corner, so every driver figure of this datasheet is taken at the code below. The codes,\
        with the gain at that code and the supply current averaged over the eight conversions:"]
    set trim_rows {{Corner "Gain code" "Closed-loop gain" "Supply current"}}
    foreach corner $corners {
        set trim [dict get $trims $corner]
        lappend trim_rows [list $corner [dict get $trim code] [number [dict get $trim gain]] \
            "[number [dict get $trim supply_ma]] mA"]
    }
    append doc [list_table $trim_rows]
    append doc [paragraph "The supply current is judged at $typical only. The eight codes at $typical, from the same\
        run, for column levels in seven equal steps (error after the endpoint trim):"]
    set code_rows_rst {{"Column level" "Ideal code" Code "Error (LSB)"}}
    foreach entry $codes {
        lassign $entry level code error
        lappend code_rows_rst [list "[format %.4f $level] V" [format %.1f [ideal_code $level]] \
            [format %.0f $code] [string map {-0.00 0.00} [format %.2f $error]]]
    }
    append doc [list_table $code_rows_rst]

    append doc [heading "Supply current"]
    append doc [paragraph "The IP's total supply current at $typical is the channel's transistors, averaged over the\
        eight conversions of the conversion bench, and the controller's from the flow bench. The controller's\
        figure is OpenSTA's power of the routed netlist at the typical Liberty, with the activity of every net\
        read from a VCD of that netlist simulated with the kit's cell models under the logic bench's\
        stimulus. Both are from the $run_name."]
    set transistors_ma [dict get $trims $typical supply_ma]
    set total_ma [expr {$transistors_ma + $controller_ua / 1000.0}]
    append doc [list_table [list {Part "Supply current"} \
        [list "Channel transistors (extracted driver core and comparator, DAC and switches schematic)" \
            "[number $transistors_ma] mA"] \
        [list "Controller (routed netlist, simulated activity)" "[number [expr {$controller_ua / 1000.0}]] mA"] \
        [list "Total, against the specification's 0.8 mA" "[number $total_ma] mA"]] "70 30"]

    append doc [heading Results]
    set commits [lsort -unique [lmap run [list $channel {*}$blocks] {dict get $run commit_how}]]
    if {[llength $commits] == 1} {
        set commit_words "For each run, the commit is $commit_how."
    } else {
        set commit_words "The sign-off run's commit is $commit_how, [join [lmap block $blocks {
            string cat "the drawn [dict get $block short]'s run's " [dict get $block commit_how]}] { and }]."
    }
    append doc [paragraph "The table gives every row of the specification from the $run_name, the\
        [join [lmap block $blocks {dict get $block run_name}] { and the }]. $commit_words The From column\
        names the netlist of each figure. The channel's benches simulate the extracted driver core and\
        comparator with the DAC and switches on the schematic, the bias and start-up benches the extracted core alone, the\
        comparator bench the extracted comparator alone, and the track-switch and hold-leak benches the\
        schematic alone. The drawn core's row is simulated on its extraction with the DAC load on the\
        schematic, and the drawn comparator's on its extraction alone. Rows of the model, the RTL and the\
        routed controller come from their own benches. A row that no bench has measured is given as not\
        measured."]
    append doc [paragraph "All noise figures are .noise estimates, because ngspice has no periodic noise analysis.\
        The comparator's is a .noise of a replica of its input pair at the integration bias, integrated over\
        the integration window, with the reset noise of its drain nodes, where the integration time and the\
        drain capacitance are measured on the extracted comparator."]
    set table [list [list Row Limit {*}$corners Worst Status From]]
    foreach row $rows {
        lappend table [list "[dict get $row about] (``[dict get $row name]``)" [dict get $row limit] \
            {*}[dict get $row cells] [dict get $row worst] [dict get $row status] [dict get $row source]]
    }
    append doc [list_table $table "26 10 9 9 9 12 17 8"]
    set notes {}
    foreach spec [concat {*}[lmap run [list $channel {*}$blocks] {dict get $run config specs}]] {
        if {[dict exists $spec reason]} {
            lappend notes "- ``[dict get $spec name]`` is judged at [join [dict get $spec corners] {, }] only:\
                [dict get $spec reason]."
        }
        if {[dict exists $spec samples]} {
            lappend notes "- ``[dict get $spec name]`` is judged over [dict get $spec samples] mismatch samples\
                with fixed seeds at $typical."
        }
    }
    lappend notes "- A stretch row is judged and printed, and gates nothing."
    append doc [paragraph "n/a marks a corner at which a row is not judged."]
    foreach note $notes {
        append doc [string trimright [paragraph $note "  "]] \n
    }
    append doc \n
    set failed {}
    foreach item [dict get $report checks spec items] {
        if {[string match */* [dict get $item name]] && [dict get $item status] ne "pass"} {
            lappend failed "[dict get $item name] ([dict get $item text])"
        }
    }
    set verdict_text "The run's verdict in report.json is [dict get $report verdict]."
    if {[llength $failed] > 0} {
        append verdict_text " It also failed on [join $failed {; }]."
    }
    append doc [paragraph "$verdict_text Only a run whose last line is SIGNOFF PASS is signed off."]

    append doc [heading "Drawn blocks"]
    append doc [paragraph "The driver core and the comparator are drawn in Magic, each from its own script under\
        layout/, and each has its own sign-off configuration. Their areas and checks:"]
    foreach block $blocks {
        set cell [dict get $block name]
        set words [dict get $block words]
        set drawn_report [dict get $block report]
        set drawn_report_path [dict get $block report_path]
        set drawn_run_name [dict get $block run_name]
        set drawn_rows {{Item Result}}
        lappend drawn_rows [list Area "[format %.0f [dict get $drawn_report figures $cell.area_um2]] um2"]
        foreach check {drc lvs pex} {
            if {![dict exists $drawn_report checks $check]} {
                fail "$drawn_report_path has no $check check"
            }
            set body [dict get $drawn_report checks $check]
            set texts [lmap item [dict get $body items] {dict get $item text}]
            lappend drawn_rows [list [string toupper $check] "[dict get $body status]: [join $texts {; }]"]
        }
        append doc [heading "[string totitle $words 0 0]" ~]
        append doc [paragraph "From layout/$cell.tcl, in the $drawn_run_name:"]
        append doc [list_table $drawn_rows "20 80"]
        append doc [figure $layout_png($cell) "The drawn $words (make doc/${cell}_layout.png, from the GDS that\
            layout/$cell.tcl draws)."]
    }

    append doc [heading Settling]
    append doc [paragraph "The settling bench steps the column full scale at both track edges and takes the error of\
        each bit's bottom-to-top voltage against its value at the end of a long track. The plot shows the bit\
        and edge with the largest error at 50 ns at each corner, and the table gives that error and the time\
        after which every bit stays inside 0.29 mV."]
    set settling_rows {{Corner "Gain code" "Worst bit, edge" "Error at 50 ns" "Inside 0.29 mV after"}}
    foreach {corner curve} $settling_curves {
        lappend settling_rows [list $corner [dict get $trims $corner code] \
            "bit [dict get $curve bit], [dict get $curve edge_ns] ns" \
            "[number [dict get $curve error_50ns_mv]] mV" "[format %.1f [dict get $curve settle_ns]] ns"]
    }
    append doc [list_table $settling_rows]
    append doc [paragraph "At 1.14 V and 85 C the settling bench's own search finds codes [series $hot_codes] at\
        [series $corners], because the rppd string's temperature coefficient moves the gain against the\
        column's fixed 2 kOhm."]
    if {[dict size $sample_codes] > 0} {
        set counts [lmap code [lsort -integer [dict keys $sample_codes]] {
            string cat "code $code in [dict get $sample_codes $code]"
        }]
        append doc [paragraph "Each mismatch sample at $typical runs its own search, as each die is trimmed, and the\
            samples find [series $counts]."]
    }
    append doc [figure $settling_png "Error of the worst bit after the track edge, extracted core with the DAC and switches on\
        the schematic, $run_name. The\
        dashed lines mark the 0.29 mV limit and the end of the 50 ns track window."]

    append doc [heading "Loop gain"]
    append doc [paragraph "The stability bench cuts the loop between the op-amp's output and the top of the feedback\
        string and finds the loop gain from a voltage and a current injection. The plot and the table are of\
        the track run at 0.6 V output. The phase margin row takes the lowest margin of 0.3, 0.6 and 0.9 V\
        output."]
    set loop_rows {{Corner "Gain code" Crossover "Phase margin"}}
    foreach {corner loop} $loops {
        lappend loop_rows [list $corner [dict get $trims $corner code] \
            "[number [dict get $loop crossover_mhz]] MHz" "[number [dict get $loop margin_deg]] deg"]
    }
    append doc [list_table $loop_rows]
    append doc [figure $loop_png "Loop gain and phase in track at 0.6 V output, extracted core with the DAC and\
        switches on the schematic, $run_name."]

    append doc [heading Model]
    if {$model_measured} {
        set sndr_words ""
        if {[dict exists $spectrum_about sndr_db]} {
            set sndr_words " The record gives an SNDR of [number [dict get $spectrum_about sndr_db]] dB"
            if {[dict exists $spectrum_about corner]} {
                append sndr_words " with the parameters of [dict get $spectrum_about corner]"
            }
            append sndr_words "."
        }
        append doc [paragraph "The real-number model's long records give the code error over the span and the\
            spectrum of a [dict get $spectrum_about points]-point record.$sndr_words"]
        append doc [figure $linearity_png "DNL and INL against code, model, $model_name."]
        append doc [figure $spectrum_png "Spectrum in dBFS, model, $model_name."]
    } else {
        set reason [pending_reason $pending atisar:spec:sndr]
        if {$reason eq ""} {
            set reason [pending_reason $pending model]
        }
        set sentence "The model's rows are not measured in the $run_name"
        if {$reason ne ""} {
            append sentence ", because $reason"
        }
        append doc [paragraph "$sentence. The plots of its code error and spectrum follow once they are."]
    }

    set rst [file join $out datasheet.rst]
    write_file $rst.tmp $doc
    file rename -force $rst.tmp $rst
    return $rst
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} result]} {
        puts stderr $result
        exit 1
    }
    puts "datasheet: wrote $result"
}
