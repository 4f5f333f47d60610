#!/usr/bin/env tclsh

set unit 1.14u

proc um {value} {
    return [format %gu [expr {round($value * 100) / 100.0}]]
}

proc fingers {width} {
    return [expr {max(1, int(ceil($width / 4.0)))}]
}

puts "* cdac, typed out by spice/cdac.tcl"
puts ".subckt cdac vdd vss out vrefp vrefn vcm top track sample b9 b8 b7 b6 b5 b4 b3 b2 b1 b0"

puts "\n* unit capacitors"
for {set bit 9} {$bit >= 0} {incr bit -1} {
    for {set index 0} {$index < (1 << $bit)} {incr index} {
        puts "xc${bit}_$index top bot$bit cap_cmim w=$unit l=$unit m=1"
    }
}
puts "xcdummy top vrefn cap_cmim w=$unit l=$unit m=1"

# widths scale with the weight down to the minimum device
puts "\n* track switches and reference switches"
for {set bit 9} {$bit >= 0} {incr bit -1} {
    set weight [expr {1 << $bit}]
    set wn [expr {max(0.15, 0.125 * $weight)}]
    set wp [expr {max(0.3, 0.25 * $weight)}]
    set wd [expr {max(0.3, 4.0 * $weight / 512)}]
    puts "xtrack$bit vdd vss out bot$bit track tgate wn=[um $wn] wp=[um $wp] l_n=0.3u l_p=0.13u\
        ngn=[fingers $wn] ngp=[fingers $wp] wd=[um $wd]"
    set refp [expr {max(0.15, 24.0 * $weight / 512)}]
    set refn [expr {max(0.15, 10.0 * $weight / 512)}]
    set refd [expr {max(0.3, 1.0 * $weight / 512)}]
    puts "xref$bit vdd vss bot$bit vrefp vrefn track b$bit dac_switch wp=[um $refp] wn=[um $refn]\
        ngp=[fingers $refp] ngn=[fingers $refn] wd=[um $refd]"
}

# The top-plate switch's charge divides against the track path, whose R_on peaks at mid-span, so
# at the MSB's size it bowed the code by about an LSB over the span. A quarter of it leaves the
# step flat, and its larger resistance at vcm only delays the tracking.
puts "\n* top-plate switch: sample falls before track, so the charge is sampled on the bottom plates"
puts "xsample vdd vss top vcm sample tgate wn=16u wp=32u l_n=0.3u l_p=0.13u ngn=4 ngp=8 wd=1u"

puts "\n* wire estimates"
puts "cwire_out out vss 40f"
puts "cwire_top top vss 30f"
for {set bit 9} {$bit >= 0} {incr bit -1} {
    puts "cwire_bot$bit bot$bit vss [format %gf [expr {2 + 0.05 * (1 << $bit)}]]"
}

puts ".ends cdac"
