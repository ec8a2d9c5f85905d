package require Tcl 8.6
package require talload::core
package provide talload::bondwire 0.1

namespace eval talload::bondwire {
    # gold, and mu0 as 4 pi 1e-7 H/m
    variable rho 2.44e-8
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable henry_per_mm 1e-9

    variable length_min 0.3
    variable length_max 3.0
    variable count_max 8

    # fit and the gate branch keep the arrays of the earlier sweep attempts
    variable fit_count_max 3

    # fit stops within this fraction of the target
    variable tolerance 1e-6

    variable orders {side apart interleaved}

    # separate keeps the feed and the downbonds uncoupled, the feed from fit
    variable design_orders {side apart interleaved separate}

    # design ranges: key, low, high, unit, reason
    variable ranges {
        wire_diameter   {15.0 50.0 um "gold ball-bond wire"}
        wire_pitch      {0.04 0.5 mm "wires of one row of bond pads"}
        feed_count      {1 8 "" "the bond wire model"}
        downbond_count  {1 8 "" "the bond wire model"}
        downbond_length {0.3 3.0 mm "the bond wire model"}
        wire_gap        {0.1 3.0 mm "space between the feed and the downbond pads"}
        pad_edge        {0.2 5.0 mm "macro edge that holds the supply pads"}
    }
}

# Grover, parallel filaments of equal length
proc talload::bondwire::mutual {length distance} {
    variable henry_per_mm
    set ratio [expr {$length / $distance}]
    set bracket [expr {log($ratio + sqrt(1.0 + $ratio * $ratio)) \
        - sqrt(1.0 + 1.0 / ($ratio * $ratio)) + 1.0 / $ratio}]
    expr {0.2 * $length * $bracket * $henry_per_mm}
}

# Grover, parallel filaments aligned at one end
proc talload::bondwire::aligned {first second distance} {
    if {$first == $second} {
        return [mutual $first $distance]
    }
    set overhang [expr {abs($first - $second)}]
    expr {0.5 * ([mutual $first $distance] + [mutual $second $distance] - [mutual $overhang $distance])}
}

proc talload::bondwire::skin_depth {f0} {
    variable rho
    variable mu0
    expr {sqrt($rho / (acos(-1) * $f0 * $mu0))}
}

proc talload::bondwire::resistance {length diameter f0} {
    variable rho
    set delta [skin_depth $f0]
    set diameter_m [expr {$diameter * 1e-6}]

    # the thin-skin form needs the skin well inside the wire
    if {$delta > $diameter_m / 4.0} {
        error [format "skin depth %.3g um at f0 %g Hz is above a quarter of the wire diameter %g um, so the skin-effect resistance does not hold" \
            [expr {$delta * 1e6}] $f0 $diameter]
    }
    expr {$rho * $length * 1e-3 / (acos(-1) * $diameter_m * $delta)}
}

# symmetric positive definite systems, no pivoting
proc talload::bondwire::solve {matrix vector} {
    set size [llength $vector]
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        lappend rows [concat [lindex $matrix $row] [lindex $vector $row]]
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot [lindex $rows $column $column]
        if {$pivot <= 0.0} {
            error "the inductance matrix of $size wires is not positive definite"
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / $pivot}]
            for {set index $column} {$index <= $size} {incr index} {
                lset rows $row $index [expr {[lindex $rows $row $index] - $factor * [lindex $rows $column $index]}]
            }
        }
    }

    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $rows $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $result
}

# zero and negative counts go on to the range check
proc talload::bondwire::whole {label value} {
    if {[regexp {^[+-]?[0-9]+(\.0*)?$} $value]} {
        return [expr {int(double($value))}]
    }
    set number [talload::core::number $label $value]
    if {$number == floor($number)} {
        return [expr {int($number)}]
    }
    error "$label must be a whole number (got $number)"
}

proc talload::bondwire::wires {count length pitch diameter f0} {
    variable henry_per_mm
    variable length_min
    variable length_max
    variable count_max

    set count [whole "bond wire count" $count]
    if {$count < 1 || $count > $count_max} {
        error "bond wire count $count is outside 1 to $count_max"
    }
    set length [talload::core::number "bond wire length" $length]
    if {$length < $length_min || $length > $length_max} {
        error [format "bond wire length %g mm is outside %g to %g mm" $length $length_min $length_max]
    }
    set pitch [talload::core::number "bond wire pitch" $pitch]
    set diameter [talload::core::number "bond wire diameter" $diameter]
    set f0 [talload::core::number "bond wire f0" $f0]
    if {$pitch * 1e3 <= $diameter * (1.0 + 1e-12)} {
        error [format "bond wire pitch %g mm is not above the wire diameter %g um" $pitch $diameter]
    }

    set self [expr {$length * $henry_per_mm}]
    set each [resistance $length $diameter $f0]
    set couplings {}
    for {set distance 1} {$distance < $count} {incr distance} {
        lappend couplings [expr {[mutual $length [expr {$distance * $pitch}]] / $self}]
    }

    # wires in a row, coupling by distance
    set matrix {}
    for {set row 0} {$row < $count} {incr row} {
        set line {}
        for {set column 0} {$column < $count} {incr column} {
            set distance [expr {abs($row - $column)}]
            if {$distance == 0} {
                lappend line $self
            } else {
                lappend line [expr {[lindex $couplings $distance-1] * $self}]
            }
        }
        lappend matrix $line
    }

    # Currents follow the inverse inductance matrix, because R is small against wL.
    # The resistance weights each wire by the square of its share, exact to first order in 1/Q.
    set currents [solve $matrix [lrepeat $count 1.0]]
    set total [tcl::mathop::+ {*}$currents]
    set inductance [expr {1.0 / $total}]
    set weight 0.0
    foreach current $currents {
        set weight [expr {$weight + ($current / $total) ** 2}]
    }
    set effective [expr {$each * $weight}]

    dict create count $count length_mm $length pitch_mm $pitch diameter_um $diameter f0 $f0 \
        l $self r $each k $couplings inductance $inductance resistance $effective \
        q [expr {2.0 * acos(-1) * $f0 * $inductance / $effective}]
}

proc talload::bondwire::fit {target f0 pitch diameter} {
    variable length_min
    variable length_max
    variable fit_count_max
    variable tolerance

    set target [talload::core::number "bond wire target inductance" $target]
    set lowest [dict get [wires $fit_count_max $length_min $pitch $diameter $f0] inductance]
    set highest [dict get [wires 1 $length_max $pitch $diameter $f0] inductance]
    if {$target < $lowest || $target > $highest} {
        error [format "bond wire target %.4g nH is outside the reachable %.4g to %.4g nH (%d wires of %g mm to one of %g mm at %g mm pitch)" \
            [expr {$target * 1e9}] [expr {$lowest * 1e9}] [expr {$highest * 1e9}] \
            $fit_count_max $length_min $length_max $pitch]
    }

    for {set count 1} {$count <= $fit_count_max} {incr count} {
        set short [wires $count $length_min $pitch $diameter $f0]
        set long [wires $count $length_max $pitch $diameter $f0]
        if {$target < [dict get $short inductance] || $target > [dict get $long inductance]} {
            continue
        }

        # bisection on the length, the effective inductance rises with it
        set low $length_min
        set high $length_max
        set found $short
        if {$target == [dict get $long inductance]} {
            set found $long
        }
        for {set step 0} {$step < 100} {incr step} {
            if {abs([dict get $found inductance] - $target) <= $tolerance * $target} {
                dict set found target $target
                return $found
            }
            set middle [expr {0.5 * ($low + $high)}]
            set found [wires $count $middle $pitch $diameter $f0]
            if {[dict get $found inductance] < $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        error [format "bond wire fit of %.4g nH with %d wires did not converge in 100 steps" \
            [expr {$target * 1e9}] $count]
    }
    error [format "bond wire target %.4g nH is reached by no count of 1 to %d wires at %g mm pitch" \
        [expr {$target * 1e9}] $fit_count_max $pitch]
}

# L4 resonates the gate capacitance at 2 f0
proc talload::bondwire::gate_branch {cgg f0 pitch diameter} {
    variable length_min
    variable fit_count_max

    set cgg [talload::core::number "gate branch cgg" $cgg]
    set f0 [talload::core::number "gate branch f0" $f0]
    set w2 [expr {4.0 * acos(-1) * $f0}]
    set target [expr {1.0 / ($w2 * $w2 * $cgg)}]

    set lowest [dict get [wires $fit_count_max $length_min $pitch $diameter $f0] inductance]
    if {$target >= $lowest} {
        if {[catch {fit $target $f0 $pitch $diameter} branch]} {
            error [format "gate branch for cgg %.4g pF: %s" [expr {$cgg * 1e12}] $branch]
        }
        dict set branch series_c 0.0
        return $branch
    }

    # below three short wires, one short wire with a series cap
    set branch [wires 1 $length_min $pitch $diameter $f0]
    set inductance [dict get $branch inductance]
    dict set branch target $target
    dict set branch series_c [expr {1.0 / ($w2 * $w2 * $inductance - 1.0 / $cgg)}]
    return $branch
}

# supply pads along the macro edge, the first at 0 mm
proc talload::bondwire::placement {order feed_count downbond_count pitch gap edge} {
    variable count_max
    variable orders

    if {$order ni $orders} {
        error "placement order '$order' is not known (known: [join $orders {, }])"
    }
    set feed_count [whole "feed wire count" $feed_count]
    if {$feed_count < 1 || $feed_count > $count_max} {
        error "feed wire count $feed_count is outside 1 to $count_max"
    }
    set downbond_count [whole "downbond count" $downbond_count]
    if {$downbond_count < 1 || $downbond_count > $count_max} {
        error "downbond count $downbond_count is outside 1 to $count_max"
    }
    set pitch [talload::core::number "bond wire pitch" $pitch]
    set gap [talload::core::number "bond wire gap" $gap]
    set edge [talload::core::number "pad edge" $edge]

    set pads {}
    switch -- $order {
        side - apart {
            set offset $pitch
            if {$order eq "apart"} {
                if {$gap < $pitch * (1.0 - 1e-12)} {
                    error [format "placement apart needs a gap of at least the pitch %g mm (got %g mm)" $pitch $gap]
                }
                set offset $gap
            }
            set start [expr {($feed_count - 1) * $pitch + $offset}]
            for {set index 0} {$index < $feed_count} {incr index} {
                lappend pads [list feed [expr {$index * $pitch}]]
            }
            for {set index 0} {$index < $downbond_count} {incr index} {
                lappend pads [list downbond [expr {$start + $index * $pitch}]]
            }
        }
        interleaved {
            set roles {}
            for {set index 0} {$index < max($feed_count, $downbond_count)} {incr index} {
                if {$index < $downbond_count} {
                    lappend roles downbond
                }
                if {$index < $feed_count} {
                    lappend roles feed
                }
            }
            set index 0
            foreach role $roles {
                lappend pads [list $role [expr {$index * $pitch}]]
                incr index
            }
        }
    }

    set span [expr {[lindex $pads end 1] - [lindex $pads 0 1] + $pitch}]
    if {$span > $edge * (1.0 + 1e-12)} {
        error [format "placement %s of %d feed and %d downbond pads spans %.2f mm, more than the %g mm pad edge" \
            $order $feed_count $downbond_count $span $edge]
    }
    dict create order $order feed_count $feed_count downbond_count $downbond_count \
        pitch $pitch gap $gap edge $edge pads $pads span $span
}

proc talload::bondwire::wire_length {label value} {
    variable length_min
    variable length_max

    set value [talload::core::number $label $value]
    if {$value < $length_min || $value > $length_max} {
        error [format "%s %g mm is outside %g to %g mm" $label $value $length_min $length_max]
    }
    return $value
}

# Feed wires are taken board end first and downbonds chip end first, so in each wire's
# own current direction every mutual between a feed and a downbond is negative.
# Wires of unequal length are aligned at the chip edge.
proc talload::bondwire::loop {set} {
    variable henry_per_mm

    if {[catch {dict size $set}]} {
        error "bond wire set is not a dict"
    }
    foreach key {order feed_count feed_length downbond_count downbond_length pitch gap edge diameter f0} {
        if {![dict exists $set $key]} {
            error "bond wire set key $key is missing"
        }
        set $key [dict get $set $key]
    }
    set place [placement $order $feed_count $downbond_count $pitch $gap $edge]
    set feed_length [wire_length "feed wire length" $feed_length]
    set downbond_length [wire_length "downbond length" $downbond_length]
    set diameter [talload::core::number "bond wire diameter" $diameter]
    set f0 [talload::core::number "bond wire f0" $f0]
    set pitch [dict get $place pitch]
    if {$pitch * 1e3 <= $diameter * (1.0 + 1e-12)} {
        error [format "bond wire pitch %g mm is not above the wire diameter %g um" $pitch $diameter]
    }
    set feed_r [resistance $feed_length $diameter $f0]
    set downbond_r [resistance $downbond_length $diameter $f0]

    set pads {}
    foreach pad [dict get $place pads] {
        lassign $pad role position
        lappend pads [list $role $position [expr {$role eq "feed" ? $feed_length : $downbond_length}]]
    }

    # signed partial inductance matrix
    set count [llength $pads]
    set matrix {}
    for {set row 0} {$row < $count} {incr row} {
        lassign [lindex $pads $row] role position length
        set line {}
        for {set column 0} {$column < $count} {incr column} {
            if {$column == $row} {
                lappend line [expr {$length * $henry_per_mm}]
                continue
            }
            lassign [lindex $pads $column] other_role other_position other_length
            set mutual [aligned $length $other_length [expr {abs($position - $other_position)}]]
            if {$role ne $other_role} {
                set mutual [expr {-$mutual}]
            }
            lappend line $mutual
        }
        lappend matrix $line
    }

    # unit voltage on each array in turn, then the two voltages that carry the loop current
    set feeds [lmap pad $pads {expr {[lindex $pad 0] eq "feed" ? 1.0 : 0.0}}]
    set downbonds [lmap pad $pads {expr {[lindex $pad 0] eq "feed" ? 0.0 : 1.0}}]
    set from_feeds [solve $matrix $feeds]
    set from_downbonds [solve $matrix $downbonds]
    set feed_sum 0.0
    set cross 0.0
    set downbond_sum 0.0
    foreach feed $feeds first $from_feeds second $from_downbonds {
        if {$feed} {
            set feed_sum [expr {$feed_sum + $first}]
        } else {
            set cross [expr {$cross + $first}]
            set downbond_sum [expr {$downbond_sum + $second}]
        }
    }
    set determinant [expr {$feed_sum * $downbond_sum - $cross * $cross}]
    set feed_voltage [expr {($downbond_sum - $cross) / $determinant}]
    set downbond_voltage [expr {($feed_sum - $cross) / $determinant}]
    set inductance [expr {$feed_voltage + $downbond_voltage}]

    set shares {}
    set group_r [dict create feed 0.0 downbond 0.0]
    foreach pad $pads first $from_feeds second $from_downbonds {
        set share [expr {$feed_voltage * $first + $downbond_voltage * $second}]
        lappend shares $share
        set role [lindex $pad 0]
        set each [expr {$role eq "feed" ? $feed_r : $downbond_r}]
        dict set group_r $role [expr {[dict get $group_r $role] + $each * $share * $share}]
    }
    set resistance [expr {[dict get $group_r feed] + [dict get $group_r downbond]}]

    dict create order $order feed_count [dict get $place feed_count] feed_length $feed_length \
        downbond_count [dict get $place downbond_count] downbond_length $downbond_length \
        pitch $pitch gap [dict get $place gap] edge [dict get $place edge] \
        diameter $diameter f0 $f0 pads $pads matrix $matrix inductance $inductance \
        resistance $resistance q [expr {2.0 * acos(-1) * $f0 * $inductance / $resistance}] \
        feed_r $feed_r downbond_r $downbond_r shares $shares \
        feed_inductance $feed_voltage downbond_inductance $downbond_voltage \
        feed_resistance [dict get $group_r feed] downbond_resistance [dict get $group_r downbond]
}

# The set as one branch for the feed and one for the downbonds, each with its group's own
# inductance plus the mutual between the groups. This is exact while the loop current is
# the only current in both groups, as in the benches, where nothing else reaches the
# board. A K line between the groups stopped ngspice's KLU at the first step on the
# extracted switch cell ("Timestep too small"), so the benches take this form.
proc talload::bondwire::loop_branches {loop} {
    foreach key {feed_inductance downbond_inductance feed_resistance downbond_resistance} {
        if {![dict exists $loop $key]} {
            error "supply loop key $key is missing"
        }
        set $key [talload::core::finite "supply loop $key" [dict get $loop $key]]
    }
    foreach group {feed downbond} {
        if {[set ${group}_inductance] <= 0.0} {
            error [format "the %s branch of the supply loop has %.4g nH, so the set needs its coupled form" \
                $group [expr {[set ${group}_inductance] * 1e9}]]
        }
    }
    join [list \
        [format "Lfeed vdd1 feed %.8g" $feed_inductance] \
        [format "Rfeed feed main_drain %.8g" $feed_resistance] \
        [format "Ldown vss down %.8g" $downbond_inductance] \
        [format "Rdown down ground %.8g" $downbond_resistance]] \n
}

# bisection on the feed length, the loop inductance rises with it
proc talload::bondwire::fit_loop {set target} {
    variable length_min
    variable length_max
    variable tolerance

    set target [talload::core::number "supply loop target inductance" $target]
    if {[catch {dict size $set}]} {
        error "bond wire set is not a dict"
    }

    # Downbonds longer than the feed cancel more of it as it grows, so the loop can fall
    # with the feed length. The fit is refused unless the loop rises at every 0.1 mm step.
    set steps 27
    set samples {}
    for {set index 0} {$index <= $steps} {incr index} {
        set length [expr {min($length_max, $length_min + $index * ($length_max - $length_min) / $steps)}]
        lappend samples [loop [dict replace $set feed_length $length]]
    }
    for {set index 1} {$index <= $steps} {incr index} {
        set before [lindex $samples $index-1]
        set after [lindex $samples $index]
        if {[dict get $after inductance] <= [dict get $before inductance]} {
            error [format "supply loop of placement %s of %d feed and %d downbond wires falls from %.4f to %.4f nH as the feed grows from %g to %g mm, so the feed length has no single fit" \
                [dict get $before order] [dict get $before feed_count] [dict get $before downbond_count] \
                [expr {[dict get $before inductance] * 1e9}] [expr {[dict get $after inductance] * 1e9}] \
                [dict get $before feed_length] [dict get $after feed_length]]
        }
    }
    set short [lindex $samples 0]
    set long [lindex $samples end]
    set lowest [dict get $short inductance]
    set highest [dict get $long inductance]

    # a target within the tolerance of an end takes that end
    if {abs($target - $lowest) <= $tolerance * $target} {
        dict set short target $target
        return $short
    }
    if {abs($target - $highest) <= $tolerance * $target} {
        dict set long target $target
        return $long
    }
    if {$target < $lowest || $target > $highest} {
        error [format "supply loop target %.4g nH is out of reach of placement %s of %d feed and %d downbond wires (%.4f to %.4f nH)" \
            [expr {$target * 1e9}] [dict get $short order] [dict get $short feed_count] \
            [dict get $short downbond_count] [expr {$lowest * 1e9}] [expr {$highest * 1e9}]]
    }

    set low $length_min
    set high $length_max
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set found [loop [dict replace $set feed_length $middle]]
        set inductance [dict get $found inductance]
        if {abs($inductance - $target) <= $tolerance * $target} {
            dict set found target $target
            return $found
        }
        if {$inductance < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    error [format "supply loop fit of %.4g nH did not converge in 100 steps" [expr {$target * 1e9}]]
}

# body of .subckt supply_loop vdd1 main_drain vss ground
proc talload::bondwire::loop_lines {loop} {
    foreach key {pads matrix feed_r downbond_r} {
        if {![dict exists $loop $key]} {
            error "supply loop key $key is missing"
        }
    }
    set pads [dict get $loop pads]
    set matrix [dict get $loop matrix]

    set names {}
    set feed 0
    set downbond 0
    foreach pad $pads {
        if {[lindex $pad 0] eq "feed"} {
            lappend names feed[incr feed]
        } else {
            lappend names down[incr downbond]
        }
    }
    set order [concat [lsearch -all -index 0 $pads feed] [lsearch -all -index 0 -not $pads feed]]

    set lines {}
    foreach index $order {
        set name [lindex $names $index]
        set self [format %.8g [lindex $matrix $index $index]]
        if {[lindex $pads $index 0] eq "feed"} {
            lappend lines "L$name vdd1 $name $self"
            lappend lines [format "R%s %s main_drain %.8g" $name $name [dict get $loop feed_r]]
        } else {
            lappend lines "L$name vss $name $self"
            lappend lines [format "R%s %s ground %.8g" $name $name [dict get $loop downbond_r]]
        }
    }

    foreach row $order {
        foreach column [lrange $order [lsearch $order $row]+1 end] {
            set coupling [expr {[lindex $matrix $row $column] \
                / sqrt([lindex $matrix $row $row] * [lindex $matrix $column $column])}]
            set first [lindex $names $row]
            set second [lindex $names $column]
            lappend lines [format "K%s_%s L%s L%s %.8g" $first $second $first $second $coupling]
        }
    }
    join $lines \n
}

proc talload::bondwire::value {design key} {
    if {![dict exists $design $key]} {
        error "design key $key is missing"
    }
    if {[string match *_count $key]} {
        return [whole "design $key" [dict get $design $key]]
    }
    talload::core::number "design $key" [dict get $design $key]
}

# design keys against their ranges, before any use
proc talload::bondwire::check {design} {
    variable ranges
    variable design_orders

    if {[catch {dict size $design}]} {
        error "design is not a dict"
    }
    talload::core::ranges $design $ranges
    foreach key {feed_count downbond_count} {
        value $design $key
    }
    set pitch [value $design wire_pitch]
    set diameter [value $design wire_diameter]
    if {$pitch * 1e3 <= $diameter * (1.0 + 1e-12)} {
        error [format "design wire_pitch = %s mm is not above wire_diameter = %s um" \
            [dict get $design wire_pitch] [dict get $design wire_diameter]]
    }

    if {![dict exists $design wire_order]} {
        error "design key wire_order is missing"
    }
    set order [dict get $design wire_order]
    if {$order ni $design_orders} {
        error "design wire_order = '$order' is not one of [join $design_orders {, }]"
    }
    if {$order ne "separate"} {
        set failed [catch {placement $order [dict get $design feed_count] [dict get $design downbond_count] \
            $pitch [value $design wire_gap] [value $design pad_edge]} message]
        if {$failed} {
            error "design wire_order = $order: $message"
        }
    }
    return $design
}
