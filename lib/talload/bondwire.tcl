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
    variable count_max 3

    # fit stops within this fraction of the target
    variable tolerance 1e-6

    # design ranges: key, low, high, unit, reason
    variable ranges {
        wire_diameter   {15.0 50.0 um "gold ball-bond wire"}
        wire_pitch      {0.04 0.5 mm "wires of one row of bond pads"}
        downbond_count  {1 3 "" "the bond wire model"}
        downbond_length {0.3 3.0 mm "the bond wire model"}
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
    set k12 [expr {$count > 1 ? [mutual $length $pitch] / $self : 0.0}]
    set k13 [expr {$count > 2 ? [mutual $length [expr {2.0 * $pitch}]] / $self : 0.0}]

    # wires in a row, coupling by distance
    set matrix {}
    for {set row 0} {$row < $count} {incr row} {
        set line {}
        for {set column 0} {$column < $count} {incr column} {
            switch -- [expr {abs($row - $column)}] {
                0 {lappend line $self}
                1 {lappend line [expr {$k12 * $self}]}
                2 {lappend line [expr {$k13 * $self}]}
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
        l $self r $each k12 $k12 k13 $k13 inductance $inductance resistance $effective \
        q [expr {2.0 * acos(-1) * $f0 * $inductance / $effective}]
}

proc talload::bondwire::fit {target f0 pitch diameter} {
    variable length_min
    variable length_max
    variable count_max
    variable tolerance

    set target [talload::core::number "bond wire target inductance" $target]
    set lowest [dict get [wires $count_max $length_min $pitch $diameter $f0] inductance]
    set highest [dict get [wires 1 $length_max $pitch $diameter $f0] inductance]
    if {$target < $lowest || $target > $highest} {
        error [format "bond wire target %.4g nH is outside the reachable %.4g to %.4g nH (%d wires of %g mm to one of %g mm at %g mm pitch)" \
            [expr {$target * 1e9}] [expr {$lowest * 1e9}] [expr {$highest * 1e9}] \
            $count_max $length_min $length_max $pitch]
    }

    for {set count 1} {$count <= $count_max} {incr count} {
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
        [expr {$target * 1e9}] $count_max $pitch]
}

# L4 resonates the gate capacitance at 2 f0
proc talload::bondwire::gate_branch {cgg f0 pitch diameter} {
    variable length_min
    variable count_max

    set cgg [talload::core::number "gate branch cgg" $cgg]
    set f0 [talload::core::number "gate branch f0" $f0]
    set w2 [expr {4.0 * acos(-1) * $f0}]
    set target [expr {1.0 / ($w2 * $w2 * $cgg)}]

    set lowest [dict get [wires $count_max $length_min $pitch $diameter $f0] inductance]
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

    if {[catch {dict size $design}]} {
        error "design is not a dict"
    }
    talload::core::ranges $design $ranges
    value $design downbond_count
    set pitch [value $design wire_pitch]
    set diameter [value $design wire_diameter]
    if {$pitch * 1e3 <= $diameter * (1.0 + 1e-12)} {
        error [format "design wire_pitch = %s mm is not above wire_diameter = %s um" \
            [dict get $design wire_pitch] [dict get $design wire_diameter]]
    }
    return $design
}
