set root [file normalize [file join [file dirname [info script]] ..]]
set build $root/build/layout
source [file join $root layout cells.tcl]
file delete -force $build/comparator_cells
file mkdir $build/comparator_cells
cd $build/comparator_cells

# ports, in the order of the .subckt line
set ports {vdd vss inp inn clk out}

# Units as placed, x being the centre and the left half drawn mirrored, so every pair of the
# StrongARM is a mirror image about x = 0. Nets are {d g s}, named as in the schematic.
# Offsets move a pin's stub from its default place on the pin, in the cell's own um. Columns of
# the latch and load rows stand 1.2 um apart, which leaves 0.39 um between their M2 bars.
set units {
    dummy.1       pair  -8.95   1 {nmos 4 0.5 1 dummy}  {vss vss vss}             {}
    MN2.1         pair  -6.73   1 {nmos 4 0.5 2}        {drain_p inp tail}        {D -0.5 G 0.5}
    MN3.1         pair  -4.07   1 {nmos 4 0.5 2}        {drain_n inn tail}        {D -0.5 G 0.5}
    dummy.2       pair  -1.85   1 {nmos 4 0.5 1 dummy}  {vss vss vss}             {}
    MN1           pair   0      0 {nmos 4 0.13 2}       {tail clk_int vss}        {D {-0.5 0.5} G 0}
    dummy.3       pair   1.85   0 {nmos 4 0.5 1 dummy}  {vss vss vss}             {}
    MN3.2         pair   4.07   0 {nmos 4 0.5 2}        {drain_n inn tail}        {D -0.5 G 0.5}
    MN2.2         pair   6.73   0 {nmos 4 0.5 2}        {drain_p inp tail}        {D -0.5 G 0.5}
    dummy.4       pair   8.95   0 {nmos 4 0.5 1 dummy}  {vss vss vss}             {}

    MN4           latch -0.705  1 {nmos 2 0.13 1}       {latch_p latch_n drain_p} {S -0.295}
    MN20          latch -4.305  1 {nmos 0.5 0.13 1}     {set latch_p vss}         {}
    MN22          latch -5.505  1 {nmos 0.5 0.13 1}     {set_b set vss}           {}
    MN10          latch -6.705  1 {nmos 1 0.13 1}       {q set_b set_stack}       {}
    MN11          latch -7.905  1 {nmos 1 0.13 1}       {set_stack qb vss}        {}
    MN15          latch -9.105  1 {nmos 0.5 0.13 1}     {spare q vss}             {}
    MN16          latch -10.305 1 {nmos 0.5 0.13 1}     {clk_b clk vss}           {}
    MN17          latch -11.76  1 {nmos 2 0.13 1}       {clk_int clk_b vss}       {}

    MP4           load  -0.705  1 {pmos 2 0.13 1}       {latch_p latch_n vdd}     {}
    MP6           load  -1.905  1 {pmos 1 0.13 1}       {latch_p clk_int vdd}     {}
    MP8           load  -3.105  1 {pmos 2 0.13 1}       {drain_p clk_int vdd}     {D -0.255}
    MP20          load  -4.305  1 {pmos 1 0.13 1}       {set latch_p vdd}         {}
    MP22          load  -5.505  1 {pmos 1 0.13 1}       {set_b set vdd}           {}
    MP10          load  -6.705  1 {pmos 1 0.13 1}       {q set_b vdd}             {}
    MP11          load  -7.905  1 {pmos 1 0.13 1}       {q qb vdd}                {}
    MP15          load  -9.105  1 {pmos 1 0.13 1}       {spare q vdd}             {}
    MP16          load  -10.305 1 {pmos 1 0.13 1}       {clk_b clk vdd}           {}
    MP17          load  -11.76  1 {pmos 2 0.13 2}       {clk_int clk_b vdd}       {}
}

# the right half of the latch and load rows, mirrored with the nets of the other side
set mirrors {
    MN4 MN5  MN20 MN21  MN22 MN23  MN10 MN12  MN11 MN13  MN15 MN14
    MP4 MP5  MP6 MP7  MP8 MP9  MP20 MP21  MP22 MP23  MP10 MP12  MP11 MP13  MP15 MP14
}
set sides {
    drain_p drain_n  latch_p latch_n  set reset  set_b reset_b  set_stack reset_stack
    q qb  spare out
}

# the split of each schematic device into units, where it is split
#   MN1   w=8 ng=2: one cell of two 4 um fingers, centred in the pair row between dummies
#   MN2   w=16 ng=4: two cells of two 4 um fingers, at the ends of ABBA
#   MN3   w=16 ng=4: two cells of two 4 um fingers, in the middle of ABBA
#   MP17  w=4: two 2 um fingers, so the load row stays low

# Rows from the bottom, each above the channel of the same index. A pin goes to the
# channel below (down) or above (up) its row unless a net has its own rule.
set rows {
    pair   nmos {D up G down S down}
    latch  nmos {D up G up S down}
    load   pmos {D down G down}
}
# Pins with a way of their own: MN1's gate ends the clock spine on the axis, the reset gates
# hang on the clock bus along the load row, MP8 and MP9 reach the drain tracks across the latch
# row, and the clock buffer's output rises to the feed over the vdd strap.
set rules {
    MN1 {D 0 G spine} MP8 {D 1 G bus} MP9 {D 1 G bus} MP6 {G bus} MP7 {G bus}
    MN17 {D feed} MP17 {D feed}
}

# Track levels of each channel from the bottom; nets on one level must not overlap.
set levels {
    0 {inp tail inn}
    1 {shield.0 drain_p drain_n shield.1}
    2 {q {set_b latch_p reset_b} {clk_b set reset} {clk spare latch_n out} qb}
}

# nets that are drawn as mirror images, their tracks made equally long
set pairs {drain_p drain_n inp inn latch_p latch_n q qb set reset set_b reset_b}

# C1 and C2 over the latch and load rows, C3 and C4 over the pair row. Each has its centre,
# then the x, channel and net of its top plate's contact and of its bottom plate's, which
# goes down to the latch row's strap or to the clock spine.
set plates {
    C1  10   latch -6.1   {-5.5 1 drain_p}  {-1.6 strap vss}
    C2  10   latch  6.1   {5.5 1 drain_n}   {1.6 strap vss}
    C3  2.5  pair  -2.3   {-2.3 0 inp}      {0 spine clk_int}
    C4  2.5  pair   2.3   {2.3 0 inn}       {0 spine clk_int}
}

# the series NMOS of each NAND, joined on M2 between their pads
set bridges {MN10 MN11 set_stack MN12 MN13 reset_stack}

# M3 between the pair and latch straps at both ends
set joiners {-10 10}

set pitch 0.6
set margin 0.5
set strip_height 0.6

# geometry of placed units

proc place {unit cell x bottom flip} {
    global cellinfo placed
    lassign [dict get $cellinfo($cell) bbox] bx0 by0 bx1 by1
    set y [expr {$bottom - $by0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    if {[string match *x* $flip]} {sideways}
    if {[string match *y* $flip]} {upsidedown}
    select clear
    set placed($unit) [list $cell $x $y [string match *x* $flip] [string match *y* $flip]]
}

# a point of a unit's cell in the layout
proc at {unit px py} {
    global cellinfo placed
    lassign $placed($unit) cell x y fx fy
    lassign [dict get $cellinfo($cell) bbox] bx0 by0 bx1 by1
    set ax [expr {$fx ? $x + $bx0 + $bx1 - $px : $x + $px}]
    set ay [expr {$fy ? $y + $by0 + $by1 - $py : $y + $py}]
    return [list $ax $ay]
}

proc pin_rect {unit pin} {
    global cellinfo placed
    set cell [lindex $placed($unit) 0]
    lassign [dict get $cellinfo($cell) pins $pin] x0 y0 x1 y1
    lassign [at $unit $x0 $y0] ax0 ay0
    lassign [at $unit $x1 $y1] ax1 ay1
    return [list [expr {min($ax0, $ax1)}] [expr {min($ay0, $ay1)}] [expr {max($ax0, $ax1)}] [expr {max($ay0, $ay1)}]]
}

proc build_comparator {top} {
    global units mirrors sides rows rules levels pairs plates bridges joiners ports
    global pitch margin strip_height cellinfo placed

    # right half
    set all {}
    set opposite [dict merge $sides [lreverse $sides]]
    foreach {unit row x flip device nets offsets} $units {
        lappend all $unit $row $x $flip $device $nets $offsets
        if {[dict exists $mirrors $unit]} {
            set nets [lmap net $nets {expr {[dict exists $opposite $net] ? [dict get $opposite $net] : $net}}]
            lappend all [dict get $mirrors $unit] $row [expr {-$x}] [expr {!$flip}] $device $nets $offsets
        }
    }

    # cells
    set rowheight {}
    foreach {unit row x flip device nets offsets} $all {
        lassign $device kind w l nf dummy
        set cellof($unit) [mos_cell $kind $w $l $nf [expr {$dummy eq "dummy"}]]
        lassign [dict get $cellinfo($cellof($unit)) bbox] x0 y0 x1 y1
        if {![dict exists $rowheight $row]} {dict set rowheight $row 0}
        dict set rowheight $row [expr {max([dict get $rowheight $row], $y1 - $y0)}]
    }
    foreach {name size row x top_contact bottom_contact} $plates {
        set cellof($name) [plate_cell $size $size]
    }

    # heights of the channels and rows
    set y 0
    set r 0
    foreach {row kind dirs} $rows {
        set trackys($r) {}
        set y [expr {$y + $margin}]
        foreach level [dict get $levels $r] {
            lappend trackys($r) [snap [expr {$y + 0.15}]]
            set y [expr {$y + $pitch}]
        }
        set y [snap [expr {$y - $pitch + 0.3 + $margin}]]
        set base($row) $y
        if {$kind eq "nmos"} {
            set strap($row) [expr {$y + $strip_height / 2.0}]
            set bottom($row) [expr {$y + 2 * $strip_height}]
            set y [expr {$bottom($row) + [dict get $rowheight $row]}]
        } else {
            set bottom($row) $y
            set y [expr {$y + [dict get $rowheight $row] + $strip_height}]
            set strap($row) [expr {$y + $strip_height / 2.0}]
            set y [expr {$y + $strip_height}]
        }
        set rowof($row) $r
        set rowdirs($row) $dirs
        incr r
    }
    set height [expr {$y + 0.4}]

    cellname create $top
    load $top
    box values 0 0 0 0

    # devices, the load row upside down so that its gates face the latch row
    set xmin 1e9; set xmax -1e9
    foreach {unit row x flip device nets offsets} $all {
        set kind [lindex $device 0]
        set orient [expr {$flip ? "x" : ""}]
        if {$kind eq "pmos"} {append orient y}
        place $unit $cellof($unit) $x $bottom($row) $orient
        lassign [dict get $cellinfo($cellof($unit)) bbox] x0 - x1
        set xmin [expr {min($xmin, $x + $x0)}]
        set xmax [expr {max($xmax, $x + $x1)}]
    }
    foreach {name size row x top_contact bottom_contact} $plates {
        lassign [dict get $cellinfo($cellof($name)) bbox] x0 y0 x1 y1
        set xmin [expr {min($xmin, $x + $x0)}]
        set xmax [expr {max($xmax, $x + $x1)}]
    }
    set xmin [snap [expr {$xmin - 0.5}]]
    set xmax [snap [expr {$xmax + 0.5}]]

    # ties and well
    foreach {row kind dirs} $rows {
        tie_strip $kind [expr {$xmin + 0.3}] [expr {$xmax - 0.3}] [expr {$strap($row) - $strip_height / 2.0}] $strip_height
        if {$kind eq "pmos"} {
            rect nwell $xmin [expr {$bottom($row) - 0.1}] $xmax [expr {$strap($row) + $strip_height / 2.0 + 0.4}]
        }
    }

    # pins: rails straight to the strap on M2, bridges on M2, the rest by M3 stubs
    set lines {}
    set marks {}
    set feeds {}
    set bus {}
    foreach {unit row x flip device nets offsets} $all {
        set r $rowof($row)
        set rail [expr {[lindex $device 0] eq "nmos" ? "vss" : "vdd"}]
        foreach pin {D G S} net $nets {
            if {![dict exists $cellinfo($cellof($unit)) pins $pin]} continue
            lassign [dict get $cellinfo($cellof($unit)) pins $pin] px0 py0 px1 py1
            if {$px1 - $px0 < 0.5} {
                set xs [list [expr {($px0 + $px1) / 2.0}]]
            } elseif {[dict exists $offsets $pin]} {
                set xs [dict get $offsets $pin]
            } else {
                set xs [dict get {D -0.2 G 0.25 S 0} $pin]
            }
            set py [expr {($py0 + $py1) / 2.0}]
            if {$net in $bridges} continue
            if {$net eq $rail} {
                if {$pin ne "S"} {
                    if {[lindex $device 4] eq "dummy"} continue
                    error "$unit: $pin on the rail"
                }
                lassign [at $unit [lindex $xs 0] $py] ax ay
                set half [expr {$px1 - $px0 < 0.5 ? ($px1 - $px0) / 2.0 : 0.15}]
                rect m2 [expr {$ax - $half}] [expr {min($ay, $strap($row))}] [expr {$ax + $half}] [expr {max($ay, $strap($row))}]
                continue
            }
            set c [expr {[dict get $rowdirs($row) $pin] eq "up" ? $r + 1 : $r}]
            if {[dict exists $rules $unit $pin]} {set c [dict get $rules $unit $pin]}
            foreach px $xs {
                lassign [at $unit $px $py] ax ay
                if {$c eq "feed"} {
                    set xfeed [snap $ax]
                    lappend feeds $ay
                    continue
                }
                if {$c eq "spine"} {
                    set yspine $ay
                    continue
                }
                if {$c eq "bus"} {
                    lappend bus [snap $ax] $ay
                    continue
                }
                lappend marks [list $c $net [snap $ax]]
                lappend lines [list $net [snap $ax] $ay $c]
            }
        }
    }
    foreach {name size row x top_contact bottom_contact} $plates {
        foreach contact [list $top_contact $bottom_contact] {
            lassign $contact cx c net
            if {[string is integer $c]} {lappend marks [list $c $net $cx]}
        }
    }
    foreach x $joiners {lappend marks [list 1 shield.0 $x] [list 1 shield.1 $x]}

    # tracks, from the stubs that reach them
    foreach mark $marks {
        lassign $mark c net x
        if {![info exists extent($c,$net)]} {set extent($c,$net) [list $x $x]}
        lassign $extent($c,$net) lo hi
        set extent($c,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
    foreach {a b} $pairs {
        foreach key [array names extent *,$a] {
            set c [lindex [split $key ,] 0]
            if {![info exists extent($c,$b)]} continue
            lassign $extent($c,$a) alo ahi
            lassign $extent($c,$b) blo bhi
            set lo [expr {min($alo, -$bhi)}]
            set hi [expr {max($ahi, -$blo)}]
            set extent($c,$a) [list $lo $hi]
            set extent($c,$b) [list [expr {-$hi}] [expr {-$lo}]]
        }
    }
    foreach key [array names extent] {
        lassign [split $key ,] c net
        set k 0
        set level ""
        foreach nets [dict get $levels $c] {
            if {$net in $nets} {set level $k}
            incr k
        }
        if {$level eq ""} {error "$net has no track in channel $c"}
        lassign $extent($key) lo hi
        set lo [expr {$lo - 0.2}]
        set hi [expr {$hi + 0.2}]
        if {$hi - $lo < 1.0} {
            set lo [expr {($lo + $hi) / 2.0 - 0.5}]
            set hi [expr {$lo + 1.0}]
        }
        set ty [lindex $trackys($c) $level]
        foreach other [array names track] {
            lassign $track($other) oc olevel olo ohi
            if {$oc == $c && $olevel == $level && $lo < $ohi + 0.25 && $olo < $hi + 0.25} {
                error "$net overlaps $other in channel $c"
            }
        }
        set track($key) [list $c $level $lo $hi $ty]
        rect m2 $lo [expr {$ty - 0.15}] $hi [expr {$ty + 0.15}]
    }

    # stubs
    set drawn {}
    foreach line $lines {
        lassign $line net x y c
        set ty [lindex $track($c,$net) 4]
        via via2 $x $y
        via via2 $x $ty
        set y0 [expr {min($y, $ty) - 0.15}]
        set y1 [expr {max($y, $ty) + 0.15}]
        rect m3 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
        foreach other $drawn {
            lassign $other onet ox oy0 oy1
            if {$onet ne $net && abs($ox - $x) < 0.41 && $y0 < $oy1 + 0.21 && $oy0 < $y1 + 0.21} {
                error "stubs of $net and $onet too close at x = $x"
            }
        }
        lappend drawn [list $net $x $y0 $y1]
    }

    # bridges, at the height of the pads
    foreach {upper lower net} $bridges {
        set a [pin_rect $upper S]
        set b [pin_rect $lower D]
        lassign [bounds [list $a $b]] x0 - x1 -
        set ylo [expr {max([lindex $a 1], [lindex $b 1])}]
        rect m2 $x0 $ylo $x1 [expr {$ylo + 0.3}]
        box values [um [expr {($x0 + $x1) / 2.0}]] [um [expr {$ylo + 0.15}]] [um [expr {($x0 + $x1) / 2.0}]] [um [expr {$ylo + 0.15}]]
        label $net c m2
    }

    # Clock: from the buffer to the axis on M4 over the vdd strap, then down the axis to the
    # tail's gate. The feed runs where no latch or drain wire lies under it, so that both
    # halves see the same coupling and the same length from the axis on.
    set ytop $strap(load)
    foreach y $feeds {via via2 $xfeed $y}
    rect m3 [expr {$xfeed - 0.1}] [expr {[tcl::mathfunc::min {*}$feeds] - 0.15}] [expr {$xfeed + 0.1}] [expr {$ytop + 0.15}]
    via via3 $xfeed $ytop
    via via2 0 $yspine
    via via3 0 $yspine
    rect m3 {*}[pad 0 $yspine 0.3 0.5]
    rect m4 [expr {$xfeed - 0.15}] [expr {$ytop - 0.15}] 0.15 [expr {$ytop + 0.15}]
    rect m4 -0.15 [expr {$yspine - 0.15}] 0.15 [expr {$ytop + 0.15}]

    # The reset gates of the load row take the clock from an M4 bus along their gate bars
    # and not from a track in the channel, where it would couple more to one latch node.
    set xs {}
    foreach {x y} $bus {
        via via2 $x $y
        via via3 $x $y
        rect m3 {*}[pad $x $y 0.2 0.75]
        lappend xs $x
        set ybus $y
    }
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$ybus - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$ybus + 0.15}]

    # joiners of the NMOS straps and the shield under the drain tracks
    foreach x $joiners {
        via via2 $x $strap(pair)
        via via2 $x [lindex $track(1,shield.0) 4]
        via via2 $x [lindex $track(1,shield.1) 4]
        via via2 $x $strap(latch)
        rect m3 [expr {$x - 0.1}] [expr {$strap(pair) - 0.15}] [expr {$x + 0.1}] [expr {$strap(latch) + 0.15}]
    }

    # capacitors, the plates' contacts below them
    foreach {name size row x top_contact bottom_contact} $plates {
        set cell $cellof($name)
        lassign [dict get $cellinfo($cell) bbox] x0 y0 x1 y1
        set edge [expr {$base($row) + 0.3}]
        box values 0 0 0 0
        getcell $cell child ll parent [um [expr {$x + $x0}]] [um $edge]
        select clear
        lassign $top_contact cx c net
        plate_contact top $cx [lindex $track($c,$net) 4] $edge
        lassign $bottom_contact cx c net
        if {$c eq "spine"} {
            # C3 and C4 meet on M5 across the axis and drop onto the clock spine there
            set ym [expr {$edge + ($y1 - $y0) / 2.0}]
            set inner [expr {$x < 0 ? $x + $x1 - 0.6 : $x + $x0 + 0.6}]
            rect m5 {*}[bounds [list [list $inner [expr {$ym - 0.4}] [expr {$x < 0 ? 0.4 : -0.4}] [expr {$ym + 0.4}]]]]
            via via4 0 $ym
            rect m4 -0.15 [expr {$ym - 0.3}] 0.15 [expr {max($ym + 0.3, $yspine)}]
        } else {
            # the latch row's strap runs under the plate's edge
            via via2 $cx $strap($row)
            rect m3 {*}[pad $cx $strap($row) 0.3 0.5]
            via via3 $cx $strap($row)
            rect m4 {*}[pad $cx $strap($row) 0.3 0.5]
            via via4 $cx $strap($row)
            rect m5 [expr {$cx - 0.4}] [expr {$strap($row) - 0.25}] [expr {$cx + 0.4}] [expr {$edge + 0.6}]
        }
    }

    # labels: ports and the nets that benches probe, on their tracks or straps
    set labels {}
    foreach key [lsort [array names track]] {
        lassign [split $key ,] c net
        if {[dict exists $labels $net] || [string match shield.* $net]} continue
        lassign $track($key) - - lo - ty
        dict set labels $net [list [expr {$lo + 0.1}] $ty]
    }
    dict set labels vss [list [expr {$xmin + 1.0}] $strap(pair)]
    dict set labels vdd [list [expr {$xmin + 1.0}] $strap(load)]
    dict for {net place} $labels {
        lassign $place x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c m2
        if {$net in $ports} {port make}
    }
    foreach port $ports {
        if {![dict exists $labels $port]} {error "port $port has no label"}
    }

    puts [format "%s: %.2f um x %.2f um, %.0f um2" $top [expr {$xmax - $xmin}] $height [expr {($xmax - $xmin) * $height}]]
}

build_comparator comparator
cd $build
gds write comparator
quit -noprompt
