package require tcltest
namespace import ::tcltest::*

set logic_root [file dirname [file dirname [file normalize [info script]]]]
set logic_work [file join $logic_root build tests logic]
file mkdir $logic_work

# deck with $ROOT put in and its includes read in, as the sign-off tool reads it
proc logic_flat_deck {path root} {
    set file [open $path]
    set text [string map [list {$ROOT} $root] [read $file]]
    close $file
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            lappend lines [logic_flat_deck $name $root]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

test logic-1.1 {sar_control testbench in Icarus: sequence, codes and reset} -body {
    exec iverilog -g2012 -o [file join $logic_work sar_control_tb.vvp] \
        [file join $logic_root tests sar_control_tb.sv] [file join $logic_root rtl sar_control.sv] 2>@1
    set log [exec vvp -n [file join $logic_work sar_control_tb.vvp] 2>@1]
    if {![regexp {sar_control_tb: (\d+) passed, (\d+) failed} $log -> passed failed]} {
        error "no count in the testbench log:\n$log"
    }
    if {$failed != 0} {
        puts $log
    }
    list [expr {$passed >= 10000}] $failed
} -result {1 0}

test logic-2.1 {sar_logic through d_cosim in ngspice: bit order, two conversions at comp low, code 665} -body {
    exec make -C $logic_root build/cosim/sar_control.so 2>@1
    set deck [file join $logic_work cosim_check.sp]
    set file [open $deck w]
    puts $file [logic_flat_deck [file join $logic_root benches cosim_check.sp] $logic_root]
    close $file
    set log [exec ngspice -b $deck 2>@1]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^((?:control|b|code)_\w+) = (\S+)$} $log] {
        lappend figures $name $value
    }
    return $figures
} -result [list \
    control_reset 0 b_reset 512 code_reset 0 \
    control_track 1100 b_track 512 code_track 0 \
    control_sampled 1000 b_sampled 512 code_sampled 0 \
    control_held 0 b_held 512 code_held 0 \
    control_strobe 10 b_strobe 512 code_strobe 0 \
    control_ones 101 b_ones 512 code_ones 1023 \
    control_next 1100 b_next 512 code_next 1023 \
    control_trial 10 b_trial 640 code_trial 1023 \
    control_code665 101 b_code665 512 code_code665 665]

cleanupTests
