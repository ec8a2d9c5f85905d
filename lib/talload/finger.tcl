package require Tcl 8.6
package provide talload::finger 0.1

# finger group and column rules of the switch layout, in um
namespace eval talload::finger {
    # Cnt.a (width) and Cnt.c (Activ enclosure) of the SG13G2 layout rules,
    # section 5.14, and Cnt.f (Cont on Activ to GatPoly) of the kit's maximal
    # DRC deck, so the diffusion ends 0.08 + 0.07 um past the column centre.
    # No Cont rule changes inside ThickGateOx, so sg13_lv_nmos and sg13_hv_nmos
    # fingers share these columns.
    variable contact 0.16
    variable contact_gate 0.11
    variable diff_end 0.15

    variable spine_gap 0.6
    variable bus_width 1.0
    variable bus_gap 0.6
    variable vss_spine_width 8.0
    variable tap_width 0.6

    # LU.b, diffusion to the nearest substrate tie
    variable tie_distance_max 20.0
}

# diffusion length beside a contact column, gate edge to gate edge or to the end
proc talload::finger::column_length {column group_fingers} {
    variable contact
    variable contact_gate
    variable diff_end
    if {$column == 0 || $column == $group_fingers} {
        return [expr {$diff_end + $contact / 2.0 + $contact_gate}]
    }
    return [expr {2.0 * ($contact / 2.0 + $contact_gate)}]
}

# area and perimeter per finger, averaged over a group as drawn: even columns
# are drains, inner columns are shared by two fingers, the end columns are not
proc talload::finger::diffusion {finger_w group_fingers} {
    set totals [dict create as 0.0 ad 0.0 ps 0.0 pd 0.0]
    for {set column 0} {$column <= $group_fingers} {incr column} {
        set length [column_length $column $group_fingers]
        if {$column % 2 == 0} {
            set area ad
            set perimeter pd
        } else {
            set area as
            set perimeter ps
        }
        dict set totals $area [expr {[dict get $totals $area] + $finger_w * $length}]
        dict set totals $perimeter [expr {[dict get $totals $perimeter] + 2.0 * ($finger_w + $length)}]
    }
    set result [dict create]
    dict for {key value} $totals {
        dict set result $key [expr {$value / $group_fingers}]
    }
    return $result
}

# far end of a group from the tap under an inner vss spine, the farthest tie
proc talload::finger::tie_distance {length group_fingers} {
    variable contact
    variable contact_gate
    variable diff_end
    variable spine_gap
    variable bus_width
    variable bus_gap
    variable vss_spine_width
    variable tap_width
    set pitch [expr {$length + 2.0 * ($contact_gate + $contact / 2.0)}]
    expr {($vss_spine_width - $tap_width) / 2.0 + $spine_gap + $bus_width + $bus_gap \
        + 2.0 * $diff_end + $group_fingers * $pitch}
}

proc talload::finger::group_fingers_max {length} {
    variable tie_distance_max
    set fingers 0
    while {[tie_distance $length [expr {$fingers + 1}]] <= $tie_distance_max + 1e-9} {
        incr fingers
    }
    return $fingers
}
