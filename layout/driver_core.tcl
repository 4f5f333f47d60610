set root [file normalize [file join [file dirname [info script]] ..]]
set build $root/build/layout
source [file join $root layout cells.tcl]
file delete -force $build/cells
file mkdir $build/cells
cd $build/cells

# ports, in the order of the .subckt line
set ports {vdd vss col vr4 out sense pbias gain2 gain1 gain0}

# Devices as in the netlists, with n the number of fingers of a transistor, of series
# segments of a resistor, and 1 for a capacitor. Nets are {d g s b}, {a b} or {top bottom},
# named as in the leaf netlists (the ota's inp is vr4).
set devices {
    bias.M1   pmos   8     1     2   {pbeta pbeta vdd vdd}
    bias.M2   pmos   8     1     2   {nbias pbeta vdd vdd}
    bias.M3   nmos   4     1     1   {unit_drain nbias vss vss}
    bias.M4   nmos   16    1     4   {ratio_drain nbias degeneration vss}
    bias.R1   rppd   1     37    4   {degeneration vss}
    bias.M8   nmos   40    5     4   {pbeta nbias ratio_drain vss}
    bias.M9   nmos   40    5     4   {nbias nbias unit_drain vss}
    bias.M5   pmos   0.15  10    1   {start_gate vss vdd vdd}
    bias.M6   nmos   2     0.5   1   {start_gate nbias vss vss}
    bias.M7   nmos   1     0.5   1   {pbeta start_gate nbias vss}
    bias.MP1  pmos   8     1     2   {ctat_drain pbeta vdd vdd}
    bias.MB   nmos   4     0.5   1   {pbias ctat_drain ctat_gate vss}
    bias.RC   rppd   1     50    5   {ctat_gate vss}
    bias.MX   nmos   4     1     1   {copy_drain nbias vss vss}
    bias.MY   nmos   40    5     4   {pbias nbias copy_drain vss}
    bias.MO   pmos   20.8  1     4   {pbias pbias vdd vdd}
    bias.MA   nmos   16    0.3   4   {ctat_drain ctat_gate vss vss}

    ota.M5    pmos   160   1     40  {tail pbias_filtered vdd vdd}
    ota.M12   pmos   8     1     2   {vnc pbias_filtered vdd vdd}
    ota.M15   pmos   8     1     2   {vpc pbias_filtered vdd vdd}
    ota.M7    pmos   320   1     80  {out source_gate vdd vdd}
    ota.M1    pmos   96    0.5   8   {d1 inn tail tail}
    ota.M2    pmos   96    0.5   8   {d2 vr4 tail tail}
    ota.M8    pmos   96    0.5   8   {mirror_gate vpc d1 tail}
    ota.M9    pmos   96    0.5   8   {out1 vpc d2 tail}
    ota.M10   nmos   120   1     24  {mirror_gate vnc mirror_ref vss}
    ota.M11   nmos   120   1     24  {out1 vnc mirror_out vss}
    ota.M13   nmos   6     1     1   {vnc vnc replica_mid vss}
    ota.M3    nmos   40    2     8   {mirror_ref mirror_gate vss vss}
    ota.M4    nmos   40    2     8   {mirror_out mirror_gate vss vss}
    ota.M14   nmos   1.8   2     1   {replica_mid vnc vss vss}
    ota.M6    nmos   27    0.5   6   {out out1 vss vss}
    ota.M16   pmos   64    25    4   {vdd pbias_filtered vdd vdd}
    ota.M17   nmos   40    10    4   {vss vnc vss vss}
    ota.M18   pmos   16    9     4   {vdd vpc vdd vdd}
    ota.R1    rppd   5     2     1   {pbias_filtered source_gate}
    ota.C1    cmim   45    45    1   {source_gate vdd}
    ota.R2    rppd   1     3.5   1   {out1 rz_cc}
    ota.C2    cmim   36.5  36.5  1   {rz_cc out}
    ota.R3    rppd   1     72    8   {vpc vss}
    ota.R4    rppd   0.5   9.5   4   {pbias pbias_filtered}

    xrf       rppd   1     20.88 6   {sense tap0}
    xstep1    rppd   4     0.5   1   {tap0 tap1}
    xstep2    rppd   4     0.5   1   {tap1 tap2}
    xstep3    rppd   4     0.5   1   {tap2 tap3}
    xstep4    rppd   4     0.5   1   {tap3 tap4}
    xstep5    rppd   4     0.5   1   {tap4 tap5}
    xstep6    rppd   4     0.5   1   {tap5 tap6}
    xstep7    rppd   4     0.5   1   {tap6 tap7}
    xrin      rppd   1     3.02  1   {tap7 col}
    xcf       cmim   14    14    1   {sense inn}

    xinv0.p   pmos   1     0.13  1   {gain0_n gain0 vdd vdd}
    xinv0.n   nmos   0.5   0.13  1   {gain0_n gain0 vss vss}
    xbuf0.p   pmos   1     0.13  1   {gain0_p gain0_n vdd vdd}
    xbuf0.n   nmos   0.5   0.13  1   {gain0_p gain0_n vss vss}
    xinv1.p   pmos   1     0.13  1   {gain1_n gain1 vdd vdd}
    xinv1.n   nmos   0.5   0.13  1   {gain1_n gain1 vss vss}
    xbuf1.p   pmos   1     0.13  1   {gain1_p gain1_n vdd vdd}
    xbuf1.n   nmos   0.5   0.13  1   {gain1_p gain1_n vss vss}
    xinv2.p   pmos   1     0.13  1   {gain2_n gain2 vdd vdd}
    xinv2.n   nmos   0.5   0.13  1   {gain2_n gain2 vss vss}
    xbuf2.p   pmos   1     0.13  1   {gain2_p gain2_n vdd vdd}
    xbuf2.n   nmos   0.5   0.13  1   {gain2_p gain2_n vss vss}

    xsel00    nmos   16    0.13  4   {tap0 gain0_n pair0 vss}
    xsel01    nmos   16    0.13  4   {tap1 gain0_p pair0 vss}
    xsel02    nmos   16    0.13  4   {tap2 gain0_n pair1 vss}
    xsel03    nmos   16    0.13  4   {tap3 gain0_p pair1 vss}
    xsel04    nmos   16    0.13  4   {tap4 gain0_n pair2 vss}
    xsel05    nmos   16    0.13  4   {tap5 gain0_p pair2 vss}
    xsel06    nmos   16    0.13  4   {tap6 gain0_n pair3 vss}
    xsel07    nmos   16    0.13  4   {tap7 gain0_p pair3 vss}
    xsel10    nmos   16    0.13  4   {pair0 gain1_n half0 vss}
    xsel11    nmos   16    0.13  4   {pair1 gain1_p half0 vss}
    xsel12    nmos   16    0.13  4   {pair2 gain1_n half1 vss}
    xsel13    nmos   16    0.13  4   {pair3 gain1_p half1 vss}
    xsel20    nmos   16    0.13  4   {half0 gain2_n inn vss}
    xsel21    nmos   16    0.13  4   {half1 gain2_p inn vss}
}

# Rows from the bottom: name, kind, body net, pins that leave their row the other way (as
# DEVICE:PIN, with glob patterns), and the units from left to right. A device named k times
# takes 1/k of its fingers each time, and a resistor one segment. dummy:NAME is one finger
# or segment of NAME on the body net.
set rows {
    sel      nmos  vss   {xsel*:G down xsel*:S up}
        {xsel00 xsel01 xsel02 xsel03 xsel04 xsel05 xsel06 xsel07
         xsel10 xsel11 xsel12 xsel13 xsel20 xsel21
         xinv0.n xbuf0.n xinv1.n xbuf1.n xinv2.n xbuf2.n
         bias.M4 bias.M3 bias.MX bias.M6 bias.M7 bias.MA bias.MB}
    string   rppd  vss   {}
        {dummy:xrf xrf xstep1 xrf xstep2 xrf xstep3 xstep4 xrin
         xstep5 xrf xstep6 xrf xstep7 xrf dummy:xrf
         ota.R3 ota.R3 ota.R3 ota.R3 ota.R3 ota.R3 ota.R3 ota.R3
         bias.R1 bias.R1 bias.R1 bias.R1}
    pair     pmos  tail  {*:G down}
        {dummy:ota.M1 ota.M1 ota.M2 ota.M2 ota.M1 ota.M1 ota.M2 ota.M2 ota.M1 dummy:ota.M1
         ota.M8 ota.M9 ota.M9 ota.M8 ota.M8 ota.M9 ota.M9 ota.M8}
    mirror   nmos  vss   {}
        {dummy:ota.M3 ota.M3 ota.M4 ota.M4 ota.M3 dummy:ota.M3
         ota.M10 ota.M11 ota.M11 ota.M10 ota.M13 ota.M14 ota.M6 ota.M6 ota.R2}
    logic    pmos  vdd   {}
        {xinv0.p xbuf0.p xinv1.p xbuf1.p xinv2.p xbuf2.p
         bias.M5 bias.M1 bias.M2 bias.MP1 bias.MO ota.M12 ota.M15 ota.M16 ota.M16}
    biasn    nmos  vss   {}
        {bias.M8 bias.M9 bias.M9 bias.M8 bias.MY bias.MY ota.M17 ota.M17
         bias.RC bias.RC bias.RC bias.RC bias.RC ota.R4 ota.R4 ota.R4 ota.R4 ota.R1}
    tail     pmos  vdd   {}
        {ota.M7 ota.M5 ota.M7 ota.M18}
    output   pmos  vdd   {}
        {ota.M7 ota.M5 ota.M7}
}

# capacitors over the rows, by the row under the channel of their contacts
set overlay {
    xcf      sel
    ota.C1   logic
    ota.C2   logic
}

# wider tracks
set wide {vdd 0.8 vss 0.8 out 0.6 tail 0.6}

# pitches and clearances in um
set stub_pitch 0.5
set spine_pitch 0.7
set track_space 0.3
set channel_margin 0.5
set strip_height 0.6

# placement

# the point of [lo, hi] nearest to want that keeps its pitch from every {x pitch} in blocks
proc free_x {lo hi want blocks} {
    set lo [snap $lo]; set hi [snap $hi]
    if {$lo > $hi} {return ""}
    set candidates [list [snap [expr {min(max($want, $lo), $hi)}]]]
    foreach b $blocks {
        lassign $b x pitch
        foreach c [list [snap [expr {$x - $pitch}]] [snap [expr {$x + $pitch}]]] {
            if {$c >= $lo && $c <= $hi} {lappend candidates $c}
        }
    }
    set best ""
    foreach c $candidates {
        set clear 1
        foreach b $blocks {
            lassign $b x pitch
            if {abs($c - $x) < $pitch - 1e-6} {set clear 0; break}
        }
        if {$clear && ($best eq "" || abs($c - $want) < abs($best - $want))} {set best $c}
    }
    return $best
}

# Stubs run on M3 from each pin to the channel above or below its row, narrowest pins first.
# Returns {failed row} or {placed stubs}, a stub being {channel net x {unit pin net dir lo hi y row}}.
proc place_stubs {units rows} {
    global cellinfo stub_pitch strip_height
    set pins {}
    foreach u $units {
        set r [dict get $u row]
        lassign [dict get $cellinfo([dict get $u cell]) bbox] bx0 by0
        set dx [expr {[dict get $rows $r shift] + [dict get $u x] - $bx0}]
        set dy [expr {[dict get $rows $r lift] - $by0}]
        foreach {pin net dir} [dict get $u pins] {
            lassign [dict get $cellinfo([dict get $u cell]) pins $pin] x0 y0 x1 y1
            lappend pins [list [dict get $u id] $pin $net $dir [expr {$x0 + $dx + 0.1}] [expr {$x1 + $dx - 0.1}] \
                [expr {($y0 + $y1) / 2.0 + $dy}] $r]
        }
    }
    dict for {r row} $rows {
        if {[dict get $row kind] in {nmos pmos}} {
            set x0 [dict get $row shift]
            lappend pins [list tap$r tap [dict get $row body] down [expr {$x0 + 0.8}] \
                [expr {$x0 + [dict get $row width] - 0.8}] [expr {$strip_height / 2.0}] $r]
        }
    }

    set stubs {}
    dict for {r row} $rows {
        dict set stubs_at $r {}
        dict set stubs_at [expr {$r + 1}] {}
        dict set crossing $r {}
    }
    foreach p [lsort -real -index 0 [lmap p $pins {list [expr {[lindex $p 5] - [lindex $p 4]}] $p}]] {
        set p [lindex $p 1]
        lassign $p id pin net dir lo hi y r
        # A pin without room in its own channel takes the one across its row. Stubs that
        # cross the same height of a row must keep their pitch as well.
        set x ""
        foreach c [list [expr {$dir eq "up" ? $r + 1 : $r}] [expr {$dir eq "up" ? $r : $r + 1}]] {
            set up [expr {$c > $r}]
            set blocks [lmap x [dict get $stubs_at $c] {list $x $stub_pitch}]
            foreach other [dict get $crossing $r] {
                lassign $other ox oup oy
                if {$oup != $up && ($up ? $oy > $y - 0.52 : $oy < $y + 0.52)} {lappend blocks [list $ox $stub_pitch]}
            }
            set want [expr {$pin eq "D" ? $lo : $pin eq "S" ? $hi : ($lo + $hi) / 2.0}]
            set x [free_x $lo $hi $want $blocks]
            if {$x ne ""} break
        }
        if {$x eq ""} {return [list failed $r]}
        dict lappend stubs_at $c $x
        dict lappend crossing $r [list $x $up $y]
        lappend stubs [list $c $net $x $p]
    }
    return [list placed $stubs]
}

# Devices stand in rows with a channel of horizontal M2 tracks, one for each net, below and
# above every row. An M3 stub runs from each pin to its net's track, with vias only at its
# two ends, and an M4 spine joins the tracks of a net in several channels.
proc build_layout {top devices rows overlay ports} {
    global cellinfo wide stub_pitch spine_pitch track_space channel_margin strip_height

    # table checks
    foreach {name kind w l n nets} $devices {
        set device($name) [list $kind $w $l $n $nets]
    }
    foreach {row kind body dirs tokens} $rows {
        foreach token $tokens {
            set name [regsub {^dummy:} $token ""]
            if {![info exists device($name)]} {error "row $row: no device $name"}
            lassign $device($name) dkind - - - nets
            if {$dkind eq "cmim"} {error "$name: capacitors go over the rows"}
            if {$dkind in {nmos pmos} && ($dkind ne $kind || [lindex $nets 3] ne $body)} {
                error "$name: row $row holds $kind devices with their body on $body"
            }
            if {$name eq $token} {incr uses($name)}
        }
    }
    foreach name [array names device] {
        lassign $device($name) kind w l n nets
        if {[dict exists $overlay $name]} continue
        if {![info exists uses($name)]} {error "$name is in no row"}
        if {$n % $uses($name) != 0 || ($kind eq "rppd" && $uses($name) != $n)} {
            error "$name: $n fingers or segments do not split into $uses($name) units"
        }
    }

    # units
    set units {}
    set r 0
    foreach {row kind body dirs tokens} $rows {
        set x 1.0
        set height 0
        foreach token $tokens {
            set name [regsub {^dummy:} $token ""]
            set dummy [expr {$name ne $token}]
            lassign $device($name) dkind w l n nets
            set id $name
            if {$uses($name) > 1 && !$dummy} {append id #[incr count($name)]}
            if {$dkind eq "rppd"} {
                set cell [res_cell $w [snap [expr {double($l) / $n}]]]
                if {$dummy} {
                    set pins [list A $body up B $body down]
                } else {
                    # segments in series, each turned to meet the next at the same end
                    set k [expr {[incr segment($name)] - 1}]
                    set ends [lmap j [list $k [expr {$k + 1}]] {
                        expr {$j == 0 ? [lindex $nets 0] : $j == $n ? [lindex $nets 1] : "$name.$j"}
                    }]
                    if {$k % 2} {set ends [lreverse $ends]}
                    set pins [list A [lindex $ends 0] up B [lindex $ends 1] down]
                }
            } else {
                set nf [expr {$dummy ? 1 : $n / $uses($name)}]
                set cell [mos_cell $dkind [expr {double($w) / $n}] $l $nf $dummy]
                lassign $nets d g s
                # a single finger is too narrow for two stubs upwards
                set pins [list D $d [expr {$nf == 1 ? "down" : "up"}] G $g up S $s down]
                if {$dummy} {set pins [list S $body down]}
            }
            dict for {key dir} $dirs {
                lassign [split $key :] pattern pin
                if {![string match $pattern $name]} continue
                set at [lsearch -exact $pins $pin]
                if {$at >= 0 && $at % 3 == 0} {lset pins [expr {$at + 2}] $dir}
            }
            lassign [dict get $cellinfo($cell) bbox] x0 y0 x1 y1
            lappend units [dict create row $r cell $cell id $id pins $pins x $x]
            set x [expr {$x + $x1 - $x0 + ($kind eq "rppd" ? 0.5 : 0.6)}]
            set height [expr {max($height, $y1 - $y0)}]
        }
        set lift [expr {$kind in {nmos pmos} ? $strip_height + 0.6 : 0}]
        dict set rowinfo $r [dict create name $row kind $kind body $body width [expr {$x + 0.4}] \
            height $height lift $lift nudge 0]
        incr r
    }
    set nrows $r
    set width [expr {[tcl::mathfunc::max {*}[lmap {r row} $rowinfo {dict get $row width}]] + 3.0}]

    # Rows are centred. Where fixed pins of two rows leave a stub no room, the row of that
    # stub moves by 0.25 um and the stubs are placed again.
    for {set attempt 0} {1} {incr attempt} {
        dict for {r row} $rowinfo {
            dict set rowinfo $r shift [snap [expr {($width - [dict get $row width]) / 2.0 + [dict get $row nudge]}]]
        }
        lassign [place_stubs $units $rowinfo] result stubs
        if {$result eq "placed"} break
        if {$attempt == 40} {error "no room for the stubs of row [dict get $rowinfo $stubs name]"}
        set nudge [dict get $rowinfo $stubs nudge]
        dict set rowinfo $stubs nudge [expr {$nudge > 1.4 ? -1.5 : $nudge + 0.25}]
    }
    foreach s $stubs {
        lassign $s c net x
        lappend used($c) $x
        dict lappend present($c) $net $x
    }

    # capacitors over the rows, each coming down to the channel above its row through two
    # via stacks, TopMetal1 and TopVia1 for the top plate and Metal5 for the bottom one
    set plates {}
    set placed {}
    set stacks {}
    set room {}
    foreach {name row} $overlay {
        set r [lsearch -exact [lmap {r info} $rowinfo {dict get $info name}] $row]
        if {$r < 0} {error "$name: no row $row"}
        set c [expr {$r + 1}]
        lassign $device($name) kind w l n nets
        if {$kind ne "cmim"} {error "$name: only capacitors go over the rows"}
        set cell [plate_cell $w $l]
        lassign [dict get $cellinfo($cell) bbox] x0 y0 x1 y1
        lappend plates [list $name $cell $c [expr {$x1 - $x0}] $nets]
        dict set room $c [expr {([dict exists $room $c] ? [dict get $room $c] : 0) + $x1 - $x0 + 2.5}]
    }
    foreach plate $plates {
        lassign $plate name cell c size nets
        dict set room $c [expr {[dict get $room $c] - $size - 2.5}]

        # centred on the stubs of its nets in that channel, as far as the others allow
        set xs {}
        foreach s $stubs {
            if {[lindex $s 0] == $c && [lindex $s 1] in $nets} {lappend xs [lindex $s 2]}
        }
        set left [expr {[llength $xs] ? [tcl::mathop::+ {*}$xs] / [llength $xs] - $size / 2.0 : 1.0}]
        if {![info exists cursor($c)]} {set cursor($c) 1.0}
        set left [snap [expr {max($cursor($c), min($left, $width - 1.0 - $size - [dict get $room $c]))}]]
        set right [expr {$left + $size}]
        set cursor($c) [expr {$right + 2.5}]
        if {![info exists used($c)]} {set used($c) {}}
        set blocks [lmap x $used($c) {list $x [expr {$stub_pitch + 0.05}]}]
        set xt [free_x [expr {$left + 2.5}] [expr {$right - 2.5}] [expr {$left + 0.75 * ($right - $left)}] $blocks]
        lappend blocks [list $xt 2.5]
        set xb [free_x [expr {$left + 1.5}] [expr {$right - 1.5}] [expr {$left + 0.25 * ($right - $left)}] $blocks]
        if {$xt eq "" || $xb eq ""} {error "no room for the contacts of $name"}
        foreach x [list $xt $xb] net $nets {
            lappend used($c) $x
            dict lappend present($c) $net $x
        }
        lappend placed [list $name $cell $c $left $xt $xb $nets]
        lappend stacks $c $xt $c $xb
    }
    set plates $placed

    # spines on M4 for the nets in more than one channel, longest first
    foreach c [array names present] {
        dict for {net xs} $present($c) {
            lappend channels($net) $c
            lappend positions($net) {*}$xs
        }
    }
    set wanted {}
    foreach net [array names channels] {
        set span [lsort -integer -unique $channels($net)]
        if {[llength $span] < 2} continue
        set mean [expr {[tcl::mathop::+ {*}$positions($net)] / double([llength $positions($net)])}]
        lappend wanted [list [expr {[lindex $span end] - [lindex $span 0]}] $net $span $mean]
    }
    set spines {}
    foreach q [lsort -integer -decreasing -index 0 $wanted] {
        lassign $q - net span mean
        set lo [lindex $span 0]
        set hi [lindex $span end]
        set blocks {}
        foreach c $span {
            foreach x $used($c) {lappend blocks [list $x [expr {$stub_pitch + 0.05}]]}
        }
        foreach s $spines {
            lassign $s - olo ohi ox
            if {$olo <= $hi && $ohi >= $lo} {lappend blocks [list $ox $spine_pitch]}
        }
        foreach {c x} $stacks {
            if {$c >= $lo && $c <= $hi} {lappend blocks [list $x $spine_pitch]}
        }
        set x [free_x 1.0 [expr {$width - 1.0}] $mean $blocks]
        if {$x eq ""} {error "no room for the spine of $net"}
        lappend spines [list $net $lo $hi $x]
        foreach c $span {dict lappend present($c) $net $x}
    }

    # tracks on M2, packed from the left in each channel
    for {set c 0} {$c <= $nrows} {incr c} {
        set thickness($c) {}
        if {![info exists present($c)]} continue
        set intervals {}
        dict for {net xs} $present($c) {
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            if {$x1 - $x0 < 1.0} {
                set x0 [expr {($x0 + $x1) / 2.0 - 0.5}]
                set x1 [expr {$x0 + 1.0}]
            }
            lappend intervals [list $x0 $x1 $net [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.3}]]
        }
        set ends {}
        foreach interval [lsort -real -index 0 $intervals] {
            lassign $interval x0 x1 net thick
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] + $track_space + 0.1 > $x0} {incr t}
            if {$t == [llength $ends]} {
                lappend ends $x1
                lappend thickness($c) $thick
            } else {
                lset ends $t $x1
                lset thickness($c) $t [expr {max([lindex $thickness($c) $t], $thick)}]
            }
            set track($c,$net) [list $t $x0 $x1 $thick]
        }
    }

    # heights of the channels and rows, from the bottom
    set y 0
    for {set c 0} {$c <= $nrows} {incr c} {
        set y [expr {$y + $channel_margin}]
        set trackys($c) {}
        foreach thick $thickness($c) {
            lappend trackys($c) [snap [expr {$y + $thick / 2.0}]]
            set y [expr {$y + $thick + $track_space}]
        }
        if {[llength $trackys($c)]} {set y [expr {$y - $track_space}]}
        set y [snap [expr {$y + $channel_margin}]]
        if {$c < $nrows} {
            set base($c) $y
            set y [expr {$y + [dict get $rowinfo $c lift] + [dict get $rowinfo $c height]}]
        }
    }
    set height $y
    foreach plate $plates {
        lassign $plate name cell c
        lassign [dict get $cellinfo($cell) bbox] x0 y0 x1 y1
        set bottom($name) [expr {($c < $nrows ? $base($c) : $height) + 0.3}]
        set height [expr {max($height, $bottom($name) + $y1 - $y0 + 0.5)}]
    }

    # devices
    cellname create $top
    load $top
    box values 0 0 0 0
    foreach u $units {
        set r [dict get $u row]
        lassign [dict get $cellinfo([dict get $u cell]) bbox] x0 y0
        getcell [dict get $u cell] child ll parent [um [expr {[dict get $rowinfo $r shift] + [dict get $u x]}]] \
            [um [expr {$base($r) + [dict get $rowinfo $r lift]}]]
    }

    # substrate and well ties along the bottom of each transistor row
    dict for {r row} $rowinfo {
        set kind [dict get $row kind]
        if {$kind ni {nmos pmos}} continue
        set x0 [expr {[dict get $row shift] + 0.3}]
        set x1 [expr {[dict get $row shift] + [dict get $row width] - 0.3}]
        set y0 $base($r)
        tie_strip $kind $x0 $x1 $y0 $strip_height
        if {$kind eq "pmos"} {
            rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] \
                [expr {$y0 + [dict get $row lift] + [dict get $row height] + 0.3}]
        }
    }

    # stubs
    foreach s $stubs {
        lassign $s c net x p
        lassign $p id pin net dir lo hi y r
        set y [expr {$y + $base($r)}]
        set ty [lindex $trackys($c) [lindex $track($c,$net) 0]]
        via via2 $x $y
        via via2 $x $ty
        rect m3 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.15}]
    }

    # tracks
    foreach key [array names track] {
        lassign [split $key ,] c net
        lassign $track($key) t x0 x1 thick
        set ty [lindex $trackys($c) $t]
        rect m2 $x0 [expr {$ty - $thick / 2.0}] $x1 [expr {$ty + $thick / 2.0}]
    }

    # spines
    foreach s $spines {
        lassign $s net lo hi x
        set ys {}
        for {set c $lo} {$c <= $hi} {incr c} {
            if {![info exists track($c,$net)]} continue
            set ty [lindex $trackys($c) [lindex $track($c,$net) 0]]
            lappend ys $ty
            via via2 $x $ty
            via via3 $x $ty
            rect m3 {*}[pad $x $ty 0.3 0.5]
        }
        rect m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.3}]
    }

    # capacitors
    set taken {}
    foreach plate $plates {
        lassign $plate name cell c left xt xb nets
        lassign [dict get $cellinfo($cell) bbox] x0 y0 x1 y1
        set area [list $left [expr {[lindex $trackys($c) 0] - 1.0}] [expr {$left + $x1 - $x0}] [expr {$bottom($name) + $y1 - $y0}]]
        foreach other $taken {
            lassign $other ox0 oy0 ox1 oy1
            if {[lindex $area 0] < $ox1 && $ox0 < [lindex $area 2] && [lindex $area 1] < $oy1 && $oy0 < [lindex $area 3]} {
                error "$name overlaps another capacitor"
            }
        }
        lappend taken $area
        box values 0 0 0 0
        getcell $cell child ll parent [um $left] [um $bottom($name)]
        set edge $bottom($name)
        foreach x [list $xt $xb] net $nets {
            set ty [lindex $trackys($c) [lindex $track($c,$net) 0]]
            plate_contact [expr {$x == $xt ? "top" : "bottom"}] $x $ty $edge
        }
    }

    # port labels on the lowest track of each port
    foreach port $ports {
        set c 0
        while {$c <= $nrows && ![info exists track($c,$port)]} {incr c}
        if {$c > $nrows} {error "port $port is on no track"}
        lassign $track($c,$port) t x0
        set ty [lindex $trackys($c) $t]
        box values [um [expr {$x0 + 0.05}]] [um $ty] [um [expr {$x0 + 0.05}]] [um $ty]
        label $port c m2
        port make
    }

    puts [format "%s: %.1f um x %.1f um" $top $width $height]
}

build_layout driver_core $devices $rows $overlay $ports
cd $build
gds write driver_core
quit -noprompt
