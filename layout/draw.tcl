set shapes {}
set labels {}

# paint order: plain layers before the contacts that sit on them
set paint_order {
    hvndiff hvpsd hvnmos poly
    m1 m2 m3 m4 m5 m6 m7 mimcap
    hvndc hvpsc pc via1 via2 via3 via4 via5 via6 mimcc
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

proc pin {name layer x0 y0 x1 y1} {
    global labels
    lappend labels $name $layer $x0 $y0 $x1 $y1
}

# p+ tap with one contact row along its length
proc draw_tap {x0 y0 x1 y1} {
    rect hvpsd $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set inset [expr {($y1 - $y0 - 160) / 2}]
        rect hvpsc [expr {$x0 + 220}] [expr {$y0 + $inset}] [expr {$x1 - 220}] [expr {$y1 - $inset}]
    } else {
        set inset [expr {($x1 - $x0 - 160) / 2}]
        rect hvpsc [expr {$x0 + $inset}] [expr {$y0 + 220}] [expr {$x1 - $inset}] [expr {$y1 - 220}]
    }
}

proc draw_ring {x0 y0 x1 y1 width} {
    draw_tap $x0 $y0 $x1 [expr {$y0 + $width}]
    draw_tap $x0 [expr {$y1 - $width}] $x1 $y1
    draw_tap $x0 [expr {$y0 + $width}] [expr {$x0 + $width}] [expr {$y1 - $width}]
    draw_tap [expr {$x1 - $width}] [expr {$y0 + $width}] $x1 [expr {$y1 - $width}]
}

# one cap_cmim unit; plates are drawn by the caller
proc draw_mim {x0 y0 side} {
    rect mimcap $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]
    rect mimcc [expr {$x0 + 200}] [expr {$y0 + 200}] \
        [expr {$x0 + $side - 200}] [expr {$y0 + $side - 200}]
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
    global shapes labels paint_order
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
    select clear
    save $cell
    gds write [file join $build gds $cell.gds]
}
