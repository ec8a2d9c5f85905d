set shapes {}
set labels {}
set net_labels {}

# paint order: plain layers before the contacts that sit on them
set paint_order {
    ndiff hvndiff psd hvpsd nmos hvnmos xres poly
    m1 m2 m3 m4 m5 m6 m7 mimcap
    ndc hvndc psc hvpsc pc via1 via2 via3 via4 via5 via6 mimcc
}

proc nm {microns} {
    return [expr {5 * round($microns * 200.0)}]
}

proc um {nanometres} {
    return [format %.3fum [expr {$nanometres / 1000.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    global shapes paint_order
    if {$layer ni $paint_order} {
        error "no paint order for $layer"
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    lappend shapes $layer $x0 $y0 $x1 $y1
}

# a via field inset from the metal it joins
proc via {layer x0 y0 x1 y1 inset} {
    rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

# port labels, numbered in the order they are given
proc pin {name layer x0 y0 x1 y1} {
    global labels
    lappend labels $name $layer $x0 $y0 $x1 $y1
}

# plain labels that name an inner net for the probes
proc net_label {name layer x0 y0 x1 y1} {
    global net_labels
    lappend net_labels $name $layer $x0 $y0 $x1 $y1
}

# p+ tap with one contact row along its length
proc draw_tap {rules x0 y0 x1 y1} {
    set tap [dict get $rules tap]
    set tap_contact [dict get $rules tap_contact]
    set contact [dict get $rules contact]
    set end [dict get $rules tap_contact_end]
    rect $tap $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set inset [expr {($y1 - $y0 - $contact) / 2}]
        rect $tap_contact [expr {$x0 + $end}] [expr {$y0 + $inset}] [expr {$x1 - $end}] [expr {$y1 - $inset}]
    } else {
        set inset [expr {($x1 - $x0 - $contact) / 2}]
        rect $tap_contact [expr {$x0 + $inset}] [expr {$y0 + $end}] [expr {$x1 - $inset}] [expr {$y1 - $end}]
    }
}

proc draw_ring {rules x0 y0 x1 y1 width} {
    draw_tap $rules $x0 $y0 $x1 [expr {$y0 + $width}]
    draw_tap $rules $x0 [expr {$y1 - $width}] $x1 $y1
    draw_tap $rules $x0 [expr {$y0 + $width}] [expr {$x0 + $width}] [expr {$y1 - $width}]
    draw_tap $rules [expr {$x1 - $width}] [expr {$y0 + $width}] $x1 [expr {$y1 - $width}]
}

# one cap_cmim unit; plates are drawn by the caller
proc draw_mim {x0 y0 side inset} {
    rect mimcap $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]
    rect mimcc [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x0 + $side - $inset}] [expr {$y0 + $side - $inset}]
}

# extent of everything drawn so far, in nm
proc shapes_box {} {
    global shapes
    set x0 {}
    foreach {layer left bottom right top} $shapes {
        if {$x0 eq {}} {
            lassign [list $left $bottom $right $top] x0 y0 x1 y1
        }
        set x0 [expr {min($x0, $left)}]
        set y0 [expr {min($y0, $bottom)}]
        set x1 [expr {max($x1, $right)}]
        set y1 [expr {max($y1, $top)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc prepare_cell {build cell} {
    file mkdir [file join $build mag] [file join $build gds]
    file delete -force [file join $build mag $cell.mag]
    cd [file join $build mag]
    drc off
    load $cell -silent
    box values 0 0 0 0
}

proc finish_cell {build cell} {
    global shapes labels net_labels paint_order
    foreach type $paint_order {
        foreach {layer x0 y0 x1 y1} $shapes {
            if {$layer ne $type} continue
            box values [um $x0] [um $y0] [um $x1] [um $y1]
            paint $layer
        }
    }
    set index 1
    foreach {name layer x0 y0 x1 y1} $labels {
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        label $name c $layer
        select area label
        port make $index
        incr index
    }
    foreach {name layer x0 y0 x1 y1} $net_labels {
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        label $name c $layer
    }
    select clear
    save $cell
    gds write [file join $build gds $cell.gds]
}
