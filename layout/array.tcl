# A finger group array: columns of groups between vertical spines, every other
# column mirrored so that neighbours share a spine. Even spines sit on the bus
# side of a column, take the straps over the lower half of each group and have
# a p+ tap beneath; odd spines take the straps over the upper half. The gate
# header runs over the top of the array, inside the guard ring.

# group and column sizes in nm for finger_w, length (um), group_fingers, groups
proc plan_array {rules finger_w length group_fingers groups columns x_origin y_origin} {
    set plan $rules
    foreach key {spine_gap bus_width bus_gap diff_end contact contact_gate drain_gap
            even_spine_width odd_spine_width bar_gap bar_height ring_gap ring_width
            gate_header_height finger_w_min} {
        set $key [dict get $rules $key]
    }
    set finger_w [nm $finger_w]
    set length [nm $length]
    if {$finger_w < $finger_w_min} {
        error "finger_w under [um $finger_w_min] leaves no room for the split straps"
    }

    set pitch [expr {$length + 2 * ($contact_gate + $contact / 2)}]
    set diff_width [expr {2 * $diff_end + $group_fingers * $pitch}]
    set group_pitch [expr {$finger_w + 2 * $bar_gap + $bar_height}]
    set column_width [expr {$spine_gap + $bus_width + $bus_gap + $diff_width + $drain_gap}]

    set rows [expr {($groups + $columns - 1) / $columns}]
    set columns [expr {($groups + $rows - 1) / $rows}]

    set spine_x0 {}
    set spine_x1 {}
    set x $x_origin
    for {set spine 0} {$spine <= $columns} {incr spine} {
        lappend spine_x0 $x
        set x [expr {$x + ($spine % 2 ? $odd_spine_width : $even_spine_width)}]
        lappend spine_x1 $x
        set x [expr {$x + $column_width}]
    }

    set bus_x0 {}
    set diff_x0 {}
    set count {}
    for {set column 0} {$column < $columns} {incr column} {
        set left [lindex $spine_x1 $column]
        if {$column % 2 == 0} {
            set bus [expr {$left + $spine_gap}]
            set diff [expr {$bus + $bus_width + $bus_gap}]
        } else {
            set diff [expr {$left + $drain_gap}]
            set bus [expr {$diff + $diff_width + $bus_gap}]
        }
        lappend bus_x0 $bus
        lappend diff_x0 $diff
        lappend count [expr {min($rows, $groups - $column * $rows)}]
    }

    set array_y0 [expr {$y_origin - $bar_gap - $bar_height}]
    set array_y1 [expr {$y_origin + $rows * $group_pitch - $bar_gap}]
    set gate_y0 [expr {$array_y1 + $ring_gap}]
    set gate_y1 [expr {$gate_y0 + $gate_header_height}]
    set last_spine $columns

    dict set plan finger_w $finger_w
    dict set plan length $length
    dict set plan group_fingers $group_fingers
    foreach key {pitch diff_width group_pitch column_width rows columns spine_x0 spine_x1
            bus_x0 diff_x0 count y_origin array_y0 array_y1 gate_y0 gate_y1 last_spine} {
        dict set plan $key [set $key]
    }
    dict set plan x_max [lindex $spine_x1 end]
    dict set plan ring_x0 [expr {[lindex $spine_x1 0] - $ring_width}]
    dict set plan ring_x1 [expr {[lindex $spine_x0 end] + $ring_width}]
    dict set plan ring_y0 [expr {$array_y0 - $ring_gap - $ring_width}]
    dict set plan ring_y1 [expr {$gate_y1 + $ring_gap + $ring_width}]
    return $plan
}

# y origin that puts the bottom of the guard ring at ring_y0
proc array_y_origin {rules ring_y0} {
    expr {$ring_y0 + [dict get $rules ring_width] + [dict get $rules ring_gap] \
        + [dict get $rules bar_gap] + [dict get $rules bar_height]}
}

proc draw_group {plan x0 y lower_x0 lower_x1 upper_x0 upper_x1} {
    dict with plan {}
    set half [expr {5 * ($finger_w / 10)}]
    set top [expr {$y + $finger_w}]

    rect $diffusion $x0 $y [expr {$x0 + $diff_width}] $top

    # gates, with poly out to the bars
    for {set finger 0} {$finger < $group_fingers} {incr finger} {
        set gx0 [expr {$x0 + $diff_end + $finger * $pitch + $contact / 2 + $contact_gate}]
        set gx1 [expr {$gx0 + $length}]
        rect $gate $gx0 $y $gx1 $top
        rect poly $gx0 [expr {$y - $bar_gap}] $gx1 $y
        rect poly $gx0 $top $gx1 [expr {$top + $bar_gap}]
    }

    set strap_gap [expr {10 * (min($strap_gap_max, $finger_w - $strap_gap_margin) / 10)}]
    set upper_y0 [expr {$y + $half + $strap_gap / 2}]
    set upper_y1 [expr {$top - $strap_end}]
    set lower_y0 [expr {$y + $strap_end}]
    set lower_y1 [expr {$y + $half - $strap_gap / 2}]

    # even columns are drains; metal2 only under the column's own strap
    set contact_half [expr {$contact / 2}]
    set metal1_half [expr {$column_metal1_width / 2}]
    set via_half [expr {$via_width / 2}]
    for {set column 0} {$column <= $group_fingers} {incr column} {
        set cx [expr {$x0 + $diff_end + $column * $pitch}]
        rect $diffusion_contact [expr {$cx - $contact_half}] [expr {$y + $contact_enclosure}] \
            [expr {$cx + $contact_half}] [expr {$top - $contact_enclosure}]
        rect m1 [expr {$cx - $metal1_half}] [expr {$y + $column_metal1_end}] \
            [expr {$cx + $metal1_half}] [expr {$top - $column_metal1_end}]
        if {($column % 2 == 0) == ($drain_half eq "upper")} {
            set my0 $upper_y0
            set my1 [expr {$top - $landing_end}]
        } else {
            set my0 [expr {$y + $landing_end}]
            set my1 $lower_y1
        }
        # short fingers need a wider landing for the metal2 minimum area
        set m2_half [expr {max($landing_width_min / 2, 10 * ($metal2_area / ($my1 - $my0) / 20 + 1))}]
        rect m2 [expr {$cx - $m2_half}] $my0 [expr {$cx + $m2_half}] $my1
        foreach layer {via1 via2} {
            rect $layer [expr {$cx - $via_half}] [expr {$my0 + $via_end}] \
                [expr {$cx + $via_half}] [expr {$my1 - $via_end}]
        }
    }

    foreach layer {m3 m4} {
        rect $layer $upper_x0 $upper_y0 $upper_x1 $upper_y1
        rect $layer $lower_x0 $lower_y0 $lower_x1 $lower_y1
    }
    set vx1 [expr {$x0 + $diff_width}]
    via via3 $x0 $upper_y0 $vx1 $upper_y1 $strap_via_inset
    via via3 $x0 $lower_y0 $vx1 $lower_y1 $strap_via_inset
}

proc draw_gate_bar {plan x0 y bus_left bus_right} {
    dict with plan {}
    set x1 [expr {$x0 + $diff_width}]
    rect poly $x0 $y $x1 [expr {$y + $bar_height}]
    via pc $x0 $y $x1 [expr {$y + $bar_height}] $bar_contact_inset
    rect m1 [expr {min($x0 + $bar_metal1_inset, $bus_left)}] [expr {$y + $bar_metal1_inset}] \
        [expr {max($x1 - $bar_metal1_inset, $bus_right)}] [expr {$y + $bar_height - $bar_metal1_inset}]
    rect via1 [expr {$x0 + $bar_via_end}] [expr {$y + $bar_via_inset}] \
        [expr {$x1 - $bar_via_end}] [expr {$y + $bar_height - $bar_via_inset}]
    rect m2 [expr {min($x0, $bus_left)}] [expr {$y + $bar_metal2_inset}] \
        [expr {max($x1, $bus_right)}] [expr {$y + $bar_height - $bar_metal2_inset}]
}

# column gate bus on metal1, metal2 and metal5
proc draw_gate_bus {plan x0 x1 groups_here} {
    dict with plan {}
    rect m1 $x0 $array_y0 $x1 $gate_y1
    rect m2 $x0 $array_y0 $x1 $gate_y1
    # bus via fields stop short of the header's, because cuts where two fields meet break the via spacing
    via via1 $x0 $array_y0 $x1 $gate_y0 $bus_via_inset
    rect m5 [expr {$x0 - $bus_metal5_overhang}] $array_y0 [expr {$x1 + $bus_metal5_overhang}] $gate_y1

    # via stacks to metal5 between the lower straps that cross the bus
    set half [expr {5 * ($finger_w / 10)}]
    set strap_gap [expr {10 * (min($strap_gap_max, $finger_w - $strap_gap_margin) / 10)}]
    set island_y0 $array_y0
    for {set row 0} {$row <= $groups_here} {incr row} {
        set group_y [expr {$y_origin + $row * $group_pitch}]
        if {$row < $groups_here} {
            set island_y1 [expr {$group_y + $strap_end - $bus_island_gap}]
        } else {
            set island_y1 $gate_y1
        }
        if {$island_y1 - $island_y0 >= $bus_island_min} {
            foreach layer {m3 m4} {
                rect $layer $x0 $island_y0 $x1 $island_y1
            }
            foreach layer {via2 via3 via4} {
                via $layer $x0 $island_y0 $x1 [expr {min($island_y1, $gate_y0)}] $bus_via_inset
            }
        }
        set island_y0 [expr {$group_y + $half - $strap_gap / 2 + $bus_island_gap}]
    }
}

# groups, bars, buses, gate header with its topmetal1, taps and guard ring;
# the spines above metal2 are left to draw_spines
proc draw_array {plan} {
    dict with plan {}

    for {set column 0} {$column < $columns} {incr column} {
        set x0 [lindex $diff_x0 $column]
        set x1 [expr {$x0 + $diff_width}]
        set bus0 [lindex $bus_x0 $column]
        set bus1 [expr {$bus0 + $bus_width}]
        # the lower strap crosses the bus to the even spine
        if {$column % 2 == 0} {
            set even $column
            set odd [expr {$column + 1}]
            set upper [list [expr {$x0 - $strap_overhang}] [lindex $spine_x1 $odd]]
            set lower [list [lindex $spine_x0 $even] $x1]
        } else {
            set odd $column
            set even [expr {$column + 1}]
            set upper [list [lindex $spine_x0 $odd] [expr {$x1 + $strap_overhang}]]
            set lower [list $x0 [lindex $spine_x1 $even]]
        }
        set groups_here [lindex $count $column]
        for {set row 0} {$row < $groups_here} {incr row} {
            draw_group $plan $x0 [expr {$y_origin + $row * $group_pitch}] {*}$lower {*}$upper
        }
        for {set bar 0} {$bar <= $groups_here} {incr bar} {
            draw_gate_bar $plan $x0 [expr {$y_origin + $bar * $group_pitch - $bar_gap - $bar_height}] $bus0 $bus1
        }
        draw_gate_bus $plan $bus0 $bus1 $groups_here
    }

    # gate header
    set header_x0 [lindex $bus_x0 0]
    set header_x1 [expr {[lindex $spine_x0 end] - $spine_gap}]
    foreach layer {m1 m2 m3 m4 m5} {
        rect $layer $header_x0 $gate_y0 $header_x1 $gate_y1
    }
    foreach layer {via1 via2 via3 via4} {
        via $layer $header_x0 $gate_y0 $header_x1 $gate_y1 $header_via_inset
    }

    # topmetal1 over the header, in one piece between neighbouring even spines
    for {set spine 0} {$spine < $last_spine} {incr spine 2} {
        set x0 [expr {[lindex $spine_x1 $spine] + $top_metal_space}]
        set x1 [expr {[lindex $spine_x0 [expr {min($spine + 2, $last_spine)}]] - $top_metal_space}]
        if {$x1 - $x0 < $top_metal_width} {
            continue
        }
        rect m6 $x0 $gate_y0 $x1 $gate_y1
        via via5 $x0 $gate_y0 $x1 $gate_y1 $top_via_inset
    }

    # topmetal1 strap down each column, on a row of via5 beside the bus
    for {set column 0} {$column < $columns} {incr column} {
        set bus0 [lindex $bus_x0 $column]
        set bus1 [expr {$bus0 + $bus_width}]
        if {$column % 2 == 0} {
            set x0 [expr {[lindex $spine_x1 $column] + $top_metal_space}]
            set x1 [expr {min($x0 + $gate_strap_width, [lindex $spine_x0 $column+1] - $top_metal_space)}]
            set via_x0 [expr {$x0 + $top_via_inset}]
            set via_x1 [expr {$x0 + $strap_via_span}]
        } else {
            set x1 [expr {[lindex $spine_x0 $column+1] - $top_metal_space}]
            set x0 [expr {max($x1 - $gate_strap_width, [lindex $spine_x1 $column] + $top_metal_space)}]
            set via_x0 [expr {$x1 - $strap_via_span}]
            set via_x1 [expr {$x1 - $top_via_inset}]
        }
        # a column too narrow for the strap keeps to its bus
        if {$x1 - $x0 < $top_metal_width} {
            continue
        }
        rect m6 $x0 $array_y0 $x1 $gate_y1
        rect m5 [expr {min($via_x0, $bus0)}] $array_y0 [expr {max($via_x1, $bus1)}] $gate_y1
        rect via5 $via_x0 [expr {$array_y0 + $top_via_inset}] $via_x1 $gate_y0
    }

    draw_ring $plan $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width

    # taps under the inner even spines keep every column within the latch-up distance
    for {set spine 2} {$spine < $last_spine} {incr spine 2} {
        set middle [expr {([lindex $spine_x0 $spine] + [lindex $spine_x1 $spine]) / 2}]
        set tap_x0 [expr {$middle - $tap_width / 2}]
        set tap_x1 [expr {$middle + $tap_width / 2}]
        if {$tie_taps} {
            draw_tap $plan $tap_x0 $array_y0 $tap_x1 $array_y1
        } else {
            # no vss spine above, so the tap runs down into the ring
            draw_tap $plan $tap_x0 $ring_y0 $tap_x1 $array_y1
        }
    }
}

# spines from metal2 up; an even spine on vss also ties the taps and the ring
# beneath it. Even spines rise through the header on topmetal1 and topmetal2,
# odd spines go down on metal5 and topmetal1 to band_y0.
proc draw_spines {plan band_y0} {
    dict with plan {}
    for {set spine 0} {$spine <= $last_spine} {incr spine} {
        set x0 [lindex $spine_x0 $spine]
        set x1 [lindex $spine_x1 $spine]
        set outer [expr {$spine == 0 || $spine == $last_spine}]
        if {$spine % 2 == 0} {
            set top [expr {$tie_taps && $outer ? $ring_y1 : $array_y1}]
            rect m3 $x0 $ring_y0 $x1 $top
            rect m4 $x0 $ring_y0 $x1 $top
            via via3 $x0 $ring_y0 $x1 $top $spine_via_inset
            via via4 $x0 $ring_y0 $x1 $top $spine_via_inset
            rect m5 $x0 $ring_y0 $x1 $top
            via via5 $x0 $ring_y0 $x1 $top $spine_top_via_inset
            rect m6 $x0 $ring_y0 $x1 $ring_y1
            rect m7 $x0 $ring_y0 $x1 $ring_y1
            via via6 $x0 $ring_y0 $x1 $ring_y1 $top_via2_inset
            if {!$tie_taps} {
                continue
            }
            if {$outer} {
                set ring_side [expr {$spine == 0 ? [list $ring_x0 $x1] : [list $x0 $ring_x1]}]
                set free_side [expr {$spine == 0 \
                    ? [list $x0 [expr {$ring_x0 - $ring_via2_gap}]] \
                    : [list [expr {$ring_x1 + $ring_via2_gap}] $x1]}]
                rect m2 $x0 $ring_y0 $x1 $ring_y1
                via via1 [lindex $ring_side 0] $ring_y0 [lindex $ring_side 1] $ring_y1 $ring_via1_inset
                via via2 [lindex $free_side 0] $ring_y0 [lindex $free_side 1] $ring_y1 $ring_via2_inset
            } else {
                set middle [expr {($x0 + $x1) / 2}]
                set tap_x0 [expr {$middle - $tap_width / 2}]
                set tap_x1 [expr {$middle + $tap_width / 2}]
                rect m2 $x0 $array_y0 $x1 $array_y1
                via via1 $tap_x0 $array_y0 $tap_x1 $array_y1 $ring_via1_inset
                via via2 $x0 $array_y0 [expr {$tap_x0 - $ring_via2_gap}] $array_y1 $ring_via2_inset
                via via2 [expr {$tap_x1 + $ring_via2_gap}] $array_y0 $x1 $array_y1 $ring_via2_inset
            }
        } else {
            rect m3 $x0 $ring_y0 $x1 $array_y1
            rect m4 $x0 $ring_y0 $x1 $array_y1
            via via3 $x0 $ring_y0 $x1 $array_y1 $spine_via_inset
            via via4 $x0 $ring_y0 $x1 $array_y1 $spine_via_inset
            set top_metal [expr {$gate_y0 - $top_metal_space}]
            rect m5 $x0 $band_y0 $x1 $array_y1
            rect m6 $x0 $band_y0 $x1 $top_metal
            via via5 $x0 $band_y0 $x1 $top_metal $spine_top_via_inset
        }
    }
}
