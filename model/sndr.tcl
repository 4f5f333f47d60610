# SNDR and spectrum of a record of codes

namespace eval sndr {
    namespace export *
}

# one code a line, 0 to 1023, exactly count of them
proc sndr::read_codes {path count} {
    if {![file readable $path]} {
        error "sndr: no record at $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    set codes {}
    set line 0
    foreach value [split $text \n] {
        incr line
        set value [string trim $value]
        if {![string is integer -strict $value] || $value < 0 || $value > 1023} {
            error "sndr: $path line $line holds '$value', which is not a 10-bit code"
        }
        lappend codes $value
    }
    if {[llength $codes] != $count} {
        error "sndr: $path holds [llength $codes] codes, expected $count"
    }
    return $codes
}

# The signal's power is that of its bin and the mirror bin, the rest is total power less DC, so a
# coherent record needs no window.
proc sndr::sndr_db {codes bin} {
    set count [llength $codes]
    if {$count < 16} {
        error "sndr: $count codes are too few"
    }
    if {![string is integer -strict $bin] || $bin <= 0 || 2 * $bin >= $count} {
        error "sndr: bin $bin is outside 1 to [expr {$count / 2 - 1}]"
    }
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set total 0.0
    set real 0.0
    set imaginary 0.0
    set step [expr {2.0 * acos(-1) * $bin / $count}]
    set index 0
    foreach code $codes {
        set value [expr {$code - $mean}]
        set total [expr {$total + $value * $value}]
        set real [expr {$real + $value * cos($step * $index)}]
        set imaginary [expr {$imaginary - $value * sin($step * $index)}]
        incr index
    }
    set signal [expr {2.0 * ($real * $real + $imaginary * $imaginary) / $count}]
    set rest [expr {$total - $signal}]
    if {$signal <= 0.0 || $rest <= 0.0} {
        error "sndr: signal power $signal against $rest leaves no ratio"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

# radix-2 transform of a list of reals, as lists of real and imaginary parts
proc sndr::fft {values} {
    set count [llength $values]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {(1 << $bits) != $count} {
        error "sndr: $count points are not a power of two"
    }
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$index & (1 << $bit)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $bit))}]
            }
        }
        lset real $reversed [expr {double([lindex $values $index])}]
    }
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * acos(-1) / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set wr [expr {cos($angle * $k)}]
                set wi [expr {sin($angle * $k)}]
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set br [lindex $real $bottom]
                set bi [lindex $imaginary $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imaginary $top]
                lset real $top [expr {$ar + $tr}]
                lset imaginary $top [expr {$ai + $ti}]
                lset real $bottom [expr {$ar - $tr}]
                lset imaginary $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# power of bins 0 to N/2 in dB against a full-scale sine of the 10-bit span
proc sndr::spectrum_dbfs {codes} {
    set count [llength $codes]
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set centred {}
    foreach code $codes {
        lappend centred [expr {$code - $mean}]
    }
    lassign [fft $centred] real imaginary
    set full_scale [expr {512.0 * 512.0 / 2.0}]
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set power [expr {2.0 * ([lindex $real $bin] ** 2 + [lindex $imaginary $bin] ** 2) / ($count * $count)}]
        lappend powers [expr {10.0 * log10(max($power, 1e-20) / $full_scale)}]
    }
    return $powers
}
