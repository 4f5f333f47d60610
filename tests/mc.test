package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches mc_worst.tcl]

# a sim folder with one run log a sample, each holding the lines given
proc samples {name logs} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    set sample 0
    foreach text $logs {
        set run [file join $folder spec offset tt_1v20_27_sample_[incr sample]]
        file mkdir $run
        set handle [open [file join $run run.log] w]
        puts $handle $text
        close $handle
    }
    return $folder
}

test mc-worst {the largest magnitude and its sample, with mean and sigma} -body {
    set folder [samples good {"offset_mv = 0.5" "offset_mv = -1.5" "offset_mv = 1.0"}]
    set result [mc_worst $folder offset tt_1v20_27 offset_mv 3]
    list [dict get $result sample] [dict get $result worst] [dict get $result mean] \
        [format %.3f [dict get $result sigma]]
} -result {2 -1.5 0.0 1.323}

test mc-missing-sample {fewer samples than asked for fail} -body {
    mc_worst [samples short {"offset_mv = 0.5"}] offset tt_1v20_27 offset_mv 2
} -returnCodes error -match glob -result {*sample 2 has no log*}

test mc-garbled {a sample without a number for the figure fails} -body {
    mc_worst [samples garbled {"offset_mv = 0.5" "offset_mv = "}] offset tt_1v20_27 offset_mv 2
} -returnCodes error -match glob -result {*sample 2 prints no single offset_mv*}

test mc-twice {a sample that prints the figure twice fails} -body {
    mc_worst [samples twice {"offset_mv = 0.5\noffset_mv = 0.7"}] offset tt_1v20_27 offset_mv 1
} -returnCodes error -match glob -result {*sample 1 prints no single offset_mv*}

foreach name {good short garbled twice} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
