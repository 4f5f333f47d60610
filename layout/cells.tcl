# geometry

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# a 0.2 um box, which Magic fills with one cut
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {x y width height} {
    return [list [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# {layer {rect ...}} in um, from a saved cell
proc shapes_of {name} {
    set shapes [dict create]
    set scale 0.01
    set layer ""
    set file [open $name.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [lmap v [list $x0 $y0 $x1 $y1] {expr {$v * $scale}}]
        }
    }
    close $file
    return $shapes
}

proc cell_bbox {} {
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# Draws a cell with one of the kit's generators and returns its shapes, which are read from a
# first copy saved under another name, so that the cell itself is saved only once.
proc kit_cell {name command} {
    foreach cell [list ${name}_probe $name] {
        cellname create $cell
        load $cell
        box values 0 0 0 0
        {*}$command
    }
    load ${name}_probe
    save ${name}_probe
    set shapes [shapes_of ${name}_probe]
    file delete ${name}_probe.mag
    load $name
    cellname delete ${name}_probe
    return $shapes
}

proc cell_name {args} {
    return [string map {. p} [join $args _]]
}

# device cells

# The kit's transistor with M2 pins: G over the gate contacts at the top, D and S as bars
# across the upper and lower ends of the diffusion contacts, or side by side as pads where
# a single finger is too short for two bars.
proc mos_cell {kind w l nf {tied 0}} {
    global cellinfo
    set name [cell_name $kind w$w l$l f$nf {*}[expr {$tied ? "dummy" : ""}]]
    if {[info exists cellinfo($name)]} {return $name}
    set shapes [kit_cell $name [list sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 conn_gates [expr {$nf > 1}] gate_ring 0 \
        viasrc 0 viadrn 0 viagate 100 doports 0]]]]

    set columns {}
    foreach r [dict get $shapes [string index $kind 0]diffc] {
        lassign $r x0 y0 x1 y1
        set x [snap [expr {($x0 + $x1) / 2.0}]]
        if {[dict exists $columns $x]} {
            lassign [dict get $columns $x] a b
            set y0 [expr {min($a, $y0)}]; set y1 [expr {max($b, $y1)}]
        }
        dict set columns $x [list $y0 $y1]
    }
    set xs [lsort -real [dict keys $columns]]
    set cy0 -1e9; set cy1 1e9
    foreach x $xs {
        lassign [dict get $columns $x] a b
        set cy0 [expr {max($cy0, $a)}]; set cy1 [expr {min($cy1, $b)}]
    }
    lassign [bounds [concat [dict get $shapes via1] [dict get $shapes metal2]]] - gy0 - gy1
    set left [expr {[lindex $xs 0] - 0.15}]
    set right [expr {[lindex $xs end] + 0.15}]

    set pins [dict create G [list $left $gy0 $right $gy1]]
    rect m2 {*}[dict get $pins G]
    set yd [snap [expr {min($gy0 - 0.4, $cy1 - 0.15)}]]
    set ys [snap [expr {$cy0 + 0.15}]]
    if {$yd - $ys >= 0.51} {
        foreach pin {D S} y [list $yd $ys] parity {0 1} {
            foreach x $xs k [lsearch -all $xs *] {
                if {$k % 2 == $parity} {via via1 $x $y}
            }
            dict set pins $pin [list $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]]
            rect m2 {*}[dict get $pins $pin]
        }
    } elseif {$nf == 1} {
        set y [snap [expr {min(($cy0 + $cy1) / 2.0, $gy0 - 0.5)}]]
        foreach pin {D S} x $xs {
            rect m1 [expr {$x - 0.13}] [expr {min($cy0, $y - 0.15)}] [expr {$x + 0.13}] [expr {max($cy1, $y + 0.15)}]
            via via1 $x $y
            dict set pins $pin [pad $x $y 0.3 0.5]
            rect m2 {*}[dict get $pins $pin]
        }
    } else {
        error "$name: fingers too short for the D and S bars; name the device once for each finger"
    }

    # a dummy's D, G and S meet in an M2 strap along its left edge
    if {$tied} {
        lassign [dict get $pins S] x0 y0
        rect m2 $x0 $y0 [expr {$x0 + 0.3}] $gy1
    }
    set cellinfo($name) [dict create bbox [cell_bbox] pins $pins]
    save $name
    return $name
}

# the kit's rppd stripe, A at the top end and B at the bottom
proc res_cell {w l} {
    global cellinfo
    set name [cell_name rppd w$w l$l]
    if {[info exists cellinfo($name)]} {return $name}
    set shapes [kit_cell $name [list sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
        [list w $w l $l m 1 nx 1 guard 0 bar 0 doports 0]]]]

    # end pads 0.6 um wider than the stripe, so the stubs have room
    set top {}; set bottom {}
    foreach r [concat [dict get $shapes metal2] [dict get $shapes via1]] {
        if {[lindex $r 1] + [lindex $r 3] > 0} {lappend top $r} else {lappend bottom $r}
    }
    set pins [dict create]
    foreach pin {A B} rects [list $top $bottom] {
        lassign [bounds $rects] x0 y0 x1 y1
        dict set pins $pin [list [expr {$x0 - 0.6}] [expr {($y0 + $y1) / 2.0 - 0.15}] [expr {$x1 + 0.6}] [expr {($y0 + $y1) / 2.0 + 0.15}]]
        rect m2 {*}[dict get $pins $pin]
    }

    # Magic writes no EXTBlock over an rppd unless the cell asks for it
    lassign [bounds [concat [dict get $shapes poly] [dict get $shapes ppolyres]]] x0 y0 x1 y1
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
        [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]]
    set cellinfo($name) [dict create bbox [cell_bbox] pins $pins]
    save $name
    return $name
}

proc plate_cell {w l} {
    global cellinfo
    set name [cell_name cmim w$w l$l]
    if {[info exists cellinfo($name)]} {return $name}
    kit_cell $name [list sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l nx 1 ny 1 doports 0]]]
    set cellinfo($name) [dict create bbox [cell_bbox] pins {}]
    save $name
    return $name
}

# wiring

# substrate or well tie along a row, with an M2 strap over it
proc tie_strip {kind x0 x1 y0 height} {
    set y1 [expr {$y0 + $height}]
    set ym [expr {($y0 + $y1) / 2.0}]
    lassign [expr {$kind eq "nmos" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect m2 [expr {$x0 + 0.2}] [expr {$ym - 0.15}] [expr {$x1 - 0.2}] [expr {$ym + 0.15}]
    for {set x [expr {$x0 + 0.5}]} {$x < $x1 - 0.4} {set x [expr {$x + 4.0}]} {
        via via1 $x $ym
    }
}

# Via stack from an M2 track at (x, y) to a capacitor whose edge is at height edge above it,
# TopVia1 and a TopMetal1 strap for the top plate, a Metal5 strap for the bottom one.
proc plate_contact {plate x y edge} {
    via via2 $x $y
    rect m3 {*}[pad $x $y 0.3 0.5]
    via via3 $x $y
    rect m4 {*}[pad $x $y 0.3 0.5]
    via via4 $x $y
    if {$plate eq "top"} {
        rect via5 {*}[pad $x $y 0.62 0.62]
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.63}] [expr {$x + 0.82}] [expr {$edge + 2.3}]
    } else {
        rect m5 [expr {$x - 0.4}] [expr {$y - 0.25}] [expr {$x + 0.4}] [expr {$edge + 0.1}]
    }
}
