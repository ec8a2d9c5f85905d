package require Tcl 8.6
package require talload::core
package require talload::bondwire
package provide talload::bench 0.1

namespace eval talload::bench {
    # peak of sin(wt)/2 - 2 cos(2wt)/(3 pi), at wt = pi/2
    variable drive_peak_factor [expr {0.5 + 2.0 / (3.0 * acos(-1))}]

    # dc path across the gate series cap to vb1
    variable gate_shunt_r 300.0

    # ranges: key, low, high, unit, reason; the drive and bias come from the point
    variable design_ranges {
        c_block   {1e-12 1e-9 F "dc block stand-in of the benches"}
    }
    variable ranges [concat {
        vb1       {0.1 1.0 V "gate bias below the switch threshold"}
        gate_peak {1.0 3.3 V "within the specification's hv_vgs_stress limit"}
    } $design_ranges]
}

proc talload::bench::check_design {design} {
    variable design_ranges
    talload::core::ranges $design $design_ranges
}

# a design with the point's drive and bias
proc talload::bench::check {design} {
    variable ranges
    talload::core::ranges $design $ranges
    if {[talload::core::value design $design gate_peak] <= [talload::core::value design $design vb1]} {
        error "design gate_peak must lie above vb1"
    }
    return $design
}

# parts for a stage: its gate capacitance, switch threshold and topology
proc talload::bench::build {design network stage} {
    variable drive_peak_factor
    variable gate_shunt_r

    talload::bondwire::check $design
    foreach key {f0 rl l l2 q c1 c2_bank srf} {
        set $key [talload::core::value network $network $key]
    }
    foreach key {cgg vth} {
        set $key [talload::core::value stage $stage $key]
    }
    if {![dict exists $stage cascode]} {
        error "stage key cascode is missing"
    }
    set cascode [dict get $stage cascode]
    if {$cascode ni {0 1}} {
        error "stage cascode must be 0 or 1 (got $cascode)"
    }
    foreach key {vb1 gate_peak vbc c_block wire_pitch wire_diameter} {
        set $key [talload::core::value design $design $key]
    }
    set supply [supply $design $l $f0]
    set gate [talload::bondwire::gate_branch $cgg $f0 $wire_pitch $wire_diameter]

    set parts [dict create f0 $f0 rl $rl l2 $l2 q $q srf $srf c2_bank $c2_bank c1 $c1 \
        c_block $c_block vb1 $vb1 gate_peak $gate_peak vbc $vbc cascode $cascode \
        drive_a [expr {($gate_peak - $vb1) / $drive_peak_factor}] vth $vth]
    dict for {key value} $supply {
        dict set parts $key $value
    }
    foreach key {count length_mm l r k inductance resistance} {
        dict set parts gate_$key [dict get $gate $key]
    }
    dict set parts gate_target [dict get $gate target]
    dict set parts gate_series_c [dict get $gate series_c]

    set wire [array_call $gate]
    if {[dict get $gate series_c] > 0.0} {
        dict set parts gate_shunt_r $gate_shunt_r
        dict set parts gate_branch_lines [join [list \
            "Xwire a series $wire" \
            [format "Cseries_standin series b %.6g" [dict get $gate series_c]] \
            [format "Rbias series b %g" $gate_shunt_r]] \n]
    } else {
        dict set parts gate_shunt_r 0.0
        dict set parts gate_branch_lines "Xwire a b $wire"
    }
    return $parts
}

# one array of the bond-wire model, couplings by distance
proc talload::bench::array_call {wires} {
    set text [format "bondwire%d l=%.6g r=%.6g" [dict get $wires count] [dict get $wires l] [dict get $wires r]]
    set distance 0
    foreach k [dict get $wires k] {
        append text [format " k%d=%.6g" [incr distance] $k]
    }
    return $text
}

# The supply loop closes through the downbonds, so the feed takes the rest of L. In a
# coupled placement the feed length is fit to the loop of the whole set; "separate" is
# the model of the first three sweep attempts, two arrays with no coupling between them.
# wire_scale lengthens every wire after the fit, for the tolerance runs.
proc talload::bench::supply {design l f0} {
    talload::bondwire::check $design
    foreach key {wire_pitch wire_diameter downbond_length wire_gap pad_edge} {
        set $key [talload::core::value design $design $key]
    }
    foreach key {feed_count downbond_count} {
        set $key [talload::bondwire::value $design $key]
    }
    set order [dict get $design wire_order]
    set scale 1.0
    if {[dict exists $design wire_scale]} {
        set scale [talload::core::value design $design wire_scale]
    }

    if {$order eq "separate"} {
        set ground [talload::bondwire::wires $downbond_count $downbond_length $wire_pitch $wire_diameter $f0]
        set feed_target [expr {$l - [dict get $ground inductance]}]
        if {[catch {talload::bondwire::fit $feed_target $f0 $wire_pitch $wire_diameter} feed]} {
            error "feed wire for L [format %.4g [expr {$l * 1e9}]] nH less the downbonds: $feed"
        }
        if {$scale != 1.0} {
            set ground [talload::bondwire::wires $downbond_count [expr {$scale * $downbond_length}] \
                $wire_pitch $wire_diameter $f0]
            set feed [talload::bondwire::wires [dict get $feed count] [expr {$scale * [dict get $feed length_mm]}] \
                $wire_pitch $wire_diameter $f0]
        }
        return [dict create wire_order separate \
            feed_count [dict get $feed count] feed_length_mm [dict get $feed length_mm] \
            ground_count [dict get $ground count] ground_length_mm [dict get $ground length_mm] \
            supply_inductance [expr {[dict get $feed inductance] + [dict get $ground inductance]}] \
            supply_resistance [expr {[dict get $feed resistance] + [dict get $ground resistance]}] \
            supply_lines [join [list "Xfeed vdd1 main_drain [array_call $feed]" \
                "Xground vss ground [array_call $ground]"] \n]]
    }

    set set [dict create order $order feed_count $feed_count feed_length $downbond_length \
        downbond_count $downbond_count downbond_length $downbond_length pitch $wire_pitch \
        gap $wire_gap edge $pad_edge diameter $wire_diameter f0 $f0]
    if {[catch {talload::bondwire::fit_loop $set $l} loop]} {
        error "feed and downbonds for L [format %.4g [expr {$l * 1e9}]] nH: $loop"
    }
    if {$scale != 1.0} {
        dict set set feed_length [expr {$scale * [dict get $loop feed_length]}]
        dict set set downbond_length [expr {$scale * $downbond_length}]
        set loop [talload::bondwire::loop $set]
    }
    dict create wire_order $order \
        feed_count $feed_count feed_length_mm [dict get $loop feed_length] \
        ground_count $downbond_count ground_length_mm [dict get $loop downbond_length] \
        supply_inductance [dict get $loop inductance] supply_resistance [dict get $loop resistance] \
        supply_lines [talload::bondwire::loop_branches $loop]
}
