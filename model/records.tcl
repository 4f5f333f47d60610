# Records too long for CI, on the model with a corner's parameters from the model bench:
#   tclsh model/records.tcl linearity|spectrum PARAMETERS FOLDER CORNER

set records_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $records_root model model.tcl]

# the +name=value lines that the model bench wrote
proc read_parameters {path} {
    if {![file readable $path]} {
        error "records: no parameters at $path (make sndr writes them)"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set parameters [dict create]
    foreach line $lines {
        if {![regexp {^\+(\w+)=(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "records: $path holds '$line', which is not a parameter"
        }
        dict set parameters $name $value
    }
    foreach name {driver_c0 driver_c1 driver_c2 driver_c3 dac_attenuation comparator_offset} {
        if {![dict exists $parameters $name]} {
            error "records: $path gives no $name"
        }
    }
    return $parameters
}

# A slow staircase from beyond one end of the span to beyond the other, 64 conversions a code.
# The end codes take the overrange, so widths are taken from codes 1 to 1022.
proc linearity {image parameters folder} {
    set points 65536
    set middle [model::middle_level $parameters]
    set half [expr {1.03 * 0.3 / abs([dict get $parameters driver_c1])}]
    set settings [dict create mode levels points $points \
        level_first [expr {$middle + $half}] level_last [expr {$middle - $half}]]
    set codes [model::convert $image $parameters $settings ramp.txt $points]
    set counts [lrepeat 1024 0]
    foreach code $codes {
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    set inner [lrange $counts 1 1022]
    set mean [expr {[tcl::mathop::+ {*}$inner] / 1022.0}]
    if {$mean < 8} {
        error "records: $mean conversions a code are too few for a histogram"
    }
    set handle [open [file join $folder codes.txt] w]
    puts $handle "code dnl_lsb inl_lsb"
    set inl 0.0
    set worst_dnl 0.0
    set worst_inl 0.0
    set missing 0
    for {set code 1} {$code <= 1022} {incr code} {
        set count [lindex $counts $code]
        set dnl [expr {$count / $mean - 1.0}]
        set inl [expr {$inl + $dnl}]
        puts $handle [format "%d %.4f %.4f" $code $dnl $inl]
        set worst_dnl [expr {max($worst_dnl, abs($dnl))}]
        set worst_inl [expr {max($worst_inl, abs($inl))}]
        if {$count == 0} {
            incr missing
        }
    }
    close $handle
    puts "conversions_per_code = [format %.2f $mean]"
    puts "dnl_worst_lsb = [format %.3f $worst_dnl]"
    puts "inl_worst_lsb = [format %.3f $worst_inl]"
    puts "missing_codes = $missing"
}

# a coherent tone near Nyquist over 8192 conversions
proc spectrum {image parameters folder corner} {
    set points 8192
    set bin 4093
    set settings [dict create mode tone points $points bin $bin \
        level [model::middle_level $parameters] \
        amplitude [expr {0.97 * 0.3 / abs([dict get $parameters driver_c1])}]]
    set codes [model::convert $image $parameters $settings tone.txt $points]
    set sndr [sndr::sndr_db $codes $bin]
    set powers [sndr::spectrum_dbfs $codes]
    set handle [open [file join $folder spectrum.txt] w]
    puts $handle [format "# sndr_db = %.2f corner = %s points = %d" $sndr $corner $points]
    puts $handle "bin frequency_mhz power_dbfs"
    set index 0
    foreach power $powers {
        puts $handle [format "%d %.6f %.2f" $index [expr {5.0 * $index / $points}] $power]
        incr index
    }
    close $handle
    puts "spectrum_points = $points"
    puts "spectrum_sndr_db = [format %.2f $sndr]"
}

if {[llength $argv] != 4 || [lindex $argv 0] ni {linearity spectrum}} {
    puts stderr "usage: tclsh model/records.tcl linearity|spectrum PARAMETERS FOLDER CORNER"
    exit 2
}
lassign $argv record path folder corner
if {[catch {
    file mkdir $folder
    set ::env(SIGNOFF_DIR) [file normalize $folder]
    set parameters [read_parameters $path]
    set image [model::compile $records_root]
    if {$record eq "linearity"} {
        linearity $image $parameters $folder
    } else {
        spectrum $image $parameters $folder $corner
    }
} message]} {
    puts stderr $message
    exit 1
}
