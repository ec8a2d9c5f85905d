package require Tcl 8.6
package require talload::core
package require talload::device
package require talload::finger
package require talload::bench
package require talload::netlist
package provide talload::sweep 0.1

namespace eval talload::sweep {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable ngspice ngspice
    variable seed 1

    variable topologies {single cascode}

    # point variables: key, low, high, unit, reason
    variable ranges {
        re            {1.0 22.7 ohm "from the largest design power down to the 60 mW network"}
        hv_fraction   {0.005 0.5 "" "thick-oxide Ron at ss over R_E"}
        lv_fraction   {0.005 0.5 "" "thin-oxide Ron at ss over R_E"}
        gate_peak     {1.0 3.3 V "within the specification's hv_vgs_stress limit"}
        vb1           {0.1 1.0 V "the bench's gate bias range"}
        vbc           {1.0 3.3 V "the device step's VBC range"}
        cgate_ratio   {0.5 100.0 "" "gate capacitor over the common-gate device's C_GG"}
        padding_ratio {0.0 1.0 "" "padding over C_DS"}
        c1_ratio      {0.5 1.5 "" "C1 over eq. (3)"}
    }
    variable keys {
        single  {re hv_fraction gate_peak vb1 padding_ratio c1_ratio}
        cascode {re hv_fraction lv_fraction gate_peak vb1 vbc cgate_ratio padding_ratio c1_ratio}
    }

    # feed and downbond set of a point, from its placement variable; R_E "loop" takes
    # the loop of the set with the feed as long as the downbonds
    variable placement_keys {wire_order feed_count downbond_count downbond_length wire_gap}

    # gate feed of the common-gate device, rhigh at 0.5 um width and longer,
    # or 0.5 um long and wider where the resistance is low
    variable feed_w 0.5
    variable feed_l_min 0.5
    variable rhigh_sheet 1360.0
    variable cgate_side 28.8

    # MIM.gR of the SG13G2 layout rules (section 6.11) recommends at most 0.1748 mm2
    # of MIM on a chip. The main-stage cell keeps 0.12 mm2 of it, which leaves room
    # for the macro's other banks (18 pF coupling, 20 pF DC block, the L4 series cap,
    # C1, C2, the input match and the bias decoupling).
    variable mim_area_max 0.12

    # The feed's time constant is held to three periods, which settled the node within
    # the 15 settling periods that the benches had when it was chosen; it must stay ten
    # times the capacitor's impedance at f0. 10 kohm left the node of point 2.1181
    # (20 C_GG) 13.5 mV low at tt.
    variable feed_periods 3.0
    variable feed_impedance_ratio 10.0
    variable feed_r_range {1.0 1e5}

    variable corners {
        tt       {mos mos_tt res res_typ cap cap_typ temp 27}
        slow_hot {mos mos_ss res res_wcs cap cap_wcs temp 85}
        fast_cold {mos mos_ff res res_bcs cap cap_bcs temp -40}
    }

    # run name: bench corner vdd
    variable runs {
        main_tt_1.0        {main tt 1.0}
        stack_tt           {stack_cap tt 1.0}
        main_slow_hot_1.0  {main slow_hot 1.0}
        main_fast_cold_1.0 {main fast_cold 1.0}
        main_fast_cold_1.1 {main fast_cold 1.1}
        main_tt_1.1        {main tt 1.1}
        main_slow_hot_1.1  {main slow_hot 1.1}
        amam_tt            {main_amam tt 1.0}
        amam_slow_hot      {main_amam slow_hot 1.0}
        amam_fast_cold     {main_amam fast_cold 1.0}
        idle_tt_1.0        {idle tt 1.0}
        idle_tt_1.1        {idle tt 1.1}
        idle_slow_hot_1.0  {idle slow_hot 1.0}
        idle_slow_hot_1.1  {idle slow_hot 1.1}
        idle_fast_cold_1.0 {idle fast_cold 1.0}
        idle_fast_cold_1.1 {idle fast_cold 1.1}
    }
    variable stages {
        {main_tt_1.0 stack_tt}
        {main_slow_hot_1.0 main_fast_cold_1.0 main_fast_cold_1.1}
        {main_tt_1.1 main_slow_hot_1.1 amam_tt amam_slow_hot amam_fast_cold
         idle_tt_1.0 idle_tt_1.1 idle_slow_hot_1.0 idle_slow_hot_1.1 idle_fast_cold_1.0 idle_fast_cold_1.1}
    }
    variable figures {
        main {main_pout_dbm main_de_pct main_pgate_mw main_pae_pct main_pdc_mw main_vds_peak_v
              main_vds_turnon_v main_duty_pct main_hv_vds_v main_hv_vgs_v main_hv_vgd_v}
        main_amam {main_amam_err_db main_feedthrough_dbm}
        idle {idle_decay}
        stack_cap {stack_cap_pf}
    }

    # bounds: name sense limit unit, then run and figure pairs over which the worst counts;
    # each bound holds at every corner at which signoff judges its row
    variable stress_runs {main_tt_1.1 main_slow_hot_1.1 main_fast_cold_1.1}
    variable bounds {
        pout      min   15.5 dBm {main_tt_1.0 main_pout_dbm main_slow_hot_1.0 main_pout_dbm main_fast_cold_1.0 main_pout_dbm}
        pae       min   35.0 %   {main_tt_1.0 main_pae_pct main_slow_hot_1.0 main_pae_pct main_fast_cold_1.0 main_pae_pct}
        vds_peak  max   3.45 V   {main_tt_1.1 main_vds_peak_v main_slow_hot_1.1 main_vds_peak_v main_fast_cold_1.1 main_vds_peak_v}
        amam      max   0.7  dB  {amam_tt main_amam_err_db amam_slow_hot main_amam_err_db amam_fast_cold main_amam_err_db}
        idle      below 0.1  ""  {idle_tt_1.0 idle_decay idle_tt_1.1 idle_decay
                                  idle_slow_hot_1.0 idle_decay idle_slow_hot_1.1 idle_decay
                                  idle_fast_cold_1.0 idle_decay idle_fast_cold_1.1 idle_decay}
        hv_vds    max   3.45 V   {main_tt_1.1 main_hv_vds_v main_slow_hot_1.1 main_hv_vds_v main_fast_cold_1.1 main_hv_vds_v}
        hv_vgs    max   3.1  V   {main_tt_1.1 main_hv_vgs_v main_slow_hot_1.1 main_hv_vgs_v main_fast_cold_1.1 main_hv_vgs_v}
        hv_vgd    max   3.3  V   {main_tt_1.1 main_hv_vgd_v main_slow_hot_1.1 main_hv_vgd_v main_fast_cold_1.1 main_hv_vgd_v}
        lv_stress max   1.5  V   {main_tt_1.1 main_lv_stress_v main_slow_hot_1.1 main_lv_stress_v main_fast_cold_1.1 main_lv_stress_v}
        cg_settle absmax 10.0 mV {main_tt_1.0 main_cg_settle_mv main_slow_hot_1.0 main_cg_settle_mv
                                  main_fast_cold_1.0 main_cg_settle_mv main_tt_1.1 main_cg_settle_mv
                                  main_slow_hot_1.1 main_cg_settle_mv main_fast_cold_1.1 main_cg_settle_mv
                                  amam_tt main_amam_cg_settle_mv amam_slow_hot main_amam_cg_settle_mv
                                  amam_fast_cold main_amam_cg_settle_mv}
    }
    variable cascode_bounds {lv_stress cg_settle}

    # bounds that static judges before any run
    variable static_bounds {vb1 mim_area}

    # a point this close under the thin-oxide bound counts as on it
    variable stress_margin 0.005

    # tolerance runs of the chosen point, every wire of the set longer
    variable wire_tolerance 1.1
    variable tolerance_runs {main_slow_hot_1.0 amam_slow_hot amam_fast_cold}

    # best points of each attempt in the committed record
    variable record_rows 20

}

# a point's variables against their ranges, by topology
proc talload::sweep::check {values} {
    variable topologies
    variable ranges
    variable keys

    if {![dict exists $values topology]} {
        error "point key topology is missing"
    }
    set topology [dict get $values topology]
    if {$topology ni $topologies} {
        error "point topology '$topology' is not known (known: [join $topologies {, }])"
    }
    set wanted [dict create]
    foreach key [dict get $keys $topology] {
        if {$key eq "re" && [dict exists $values re] && [dict get $values re] eq "loop"} {
            continue
        }
        dict set wanted $key [dict get $ranges $key]
    }
    if {[catch {talload::core::ranges $values $wanted} message]} {
        regsub {^design (key )?} $message {point \1} message
        error $message
    }
    return $values
}

# whole groups for a Ron of fraction x R_E at ss
proc talload::sweep::fingers {ron_w fraction re finger_w group_fingers} {
    set needed [expr {$ron_w / ($fraction * $re)}]
    set group_width [expr {$group_fingers * $finger_w}]
    expr {max(1, int(ceil($needed / $group_width - 1e-9))) * $group_fingers}
}

# the network, the cell's template values and the bench parts of a point
proc talload::sweep::candidate {design device values} {
    variable cgate_side

    variable keys
    check $values
    set topology [dict get $values topology]
    foreach key [dict get $keys $topology] {
        set $key [dict get $values $key]
    }
    set vdd1 [talload::core::value design $design vdd1]
    set f0 [talload::core::value design $design f0]

    # the point's feed and downbond set over the design's
    variable placement_keys
    foreach key [concat $placement_keys wire_scale] {
        if {[dict exists $values $key]} {
            dict set design $key [dict get $values $key]
        }
    }
    if {$re eq "loop"} {
        talload::bondwire::check $design
        set set [dict create order [dict get $design wire_order] \
            feed_count [talload::bondwire::value $design feed_count] \
            downbond_count [talload::bondwire::value $design downbond_count]]
        foreach {name key} {feed_length downbond_length downbond_length downbond_length pitch wire_pitch
            gap wire_gap edge pad_edge diameter wire_diameter} {
            dict set set $name [talload::core::value design $design $key]
        }
        dict set set f0 $f0
        if {[dict get $set order] eq "separate"} {
            error "R_E loop needs a coupled placement, not separate"
        }
        set loop [talload::bondwire::loop $set]
        set per_ohm [dict get [talload::core::tank 1.0 [talload::core::value design $design rl] $f0] l]
        set re [expr {[dict get $loop inductance] / $per_ohm}]
        if {$re < 1.0 || $re > 22.7} {
            error [format "R_E %.4g ohm of the loop %.4g nH is outside 1 to 22.7 ohm" $re [expr {[dict get $loop inductance] * 1e9}]]
        }
    }

    # network at the point's R_E, C1 trimmed
    set sized [dict merge $design [dict create pout [expr {1.365 * $vdd1 * $vdd1 / $re}] loss_db 0.0]]
    set network [talload::core::size $sized]
    dict set network c1 [expr {$c1_ratio * [dict get $network c1]}]
    set cds [dict get $network cds]

    foreach key {finger_w length mim_side} {
        set $key [talload::core::value design $design $key]
    }
    set group_fingers [talload::device::count design $design group_fingers]
    set padding [expr {$padding_ratio * $cds}]
    set cell [dict create finger_w $finger_w length $length]
    dict for {key value} [talload::finger::diffusion $finger_w $group_fingers] {
        dict set cell finger_$key [format %.6g $value]
    }

    if {$topology eq "single"} {
        set fingers [fingers [talload::core::value device $device ron_w_ss] $hv_fraction $re \
            $finger_w $group_fingers]
        set width [expr {$fingers * $finger_w}]
        lassign [talload::device::bank [expr {max($padding, 1e-15)}] $mim_side] side unit units
        dict set cell fingers $fingers
        dict set cell mim_side $side
        dict set cell mim_units $units
        set stage [dict create cascode 0 \
            cgg [expr {[talload::core::value device $device cgg_per_um_tt] * $width}] \
            vth [talload::core::value device $device vth_tt]]
        set sizes [dict create hv_fingers $fingers lv_fingers 0 padding_drawn [expr {$units * $unit}] \
            cgate 0.0 stack_cap_device [expr {[talload::core::value device $device coss_per_um_group_tt] * $width}]]
        set template pa2g45_switch.spice
    } else {
        foreach key {lv_finger_w lv_length} {
            set $key [talload::core::value design $design $key]
        }
        set lv_group_fingers [talload::device::count design $design lv_group_fingers]
        set lv_fingers [fingers [talload::core::value device $device lv_ron_w_ss] $lv_fraction $re \
            $lv_finger_w $lv_group_fingers]
        set hv_fingers [fingers [talload::core::value device $device ron_w_vbc_ss] $hv_fraction $re \
            $finger_w $group_fingers]
        set lv_width [expr {$lv_fingers * $lv_finger_w}]
        set hv_width [expr {$hv_fingers * $finger_w}]
        set cgate [expr {$cgate_ratio * [talload::core::value device $device cgg_per_um_tt] * $hv_width}]
        lassign [talload::device::bank $cgate $cgate_side] cgate_side_drawn cgate_unit cgate_units

        dict set cell lv_finger_w $lv_finger_w
        dict set cell lv_length $lv_length
        dict set cell main_lv_fingers $lv_fingers
        dict set cell main_hv_fingers $hv_fingers
        dict for {key value} [talload::finger::diffusion $lv_finger_w $lv_group_fingers] {
            dict set cell main_lv_$key [format %.6g $value]
        }
        dict set cell main_cgate_side $cgate_side_drawn
        dict set cell main_cgate_units $cgate_units
        lassign [gate_feed $values [expr {$cgate_units * $cgate_unit}] [dict get $network f0]] \
            gate_feed_r gate_feed_w gate_feed_l
        dict set cell main_rfeed_w $gate_feed_w
        dict set cell main_rfeed_l $gate_feed_l
        set padding_drawn 0.0
        if {$padding > 0.0} {
            lassign [talload::device::bank $padding $mim_side] side unit units
            set padding_drawn [expr {$units * $unit}]
            dict set cell main_padding_lines \
                "XC2 main_drain vss cap_cmim w=${side}u l=${side}u m=$units"
            dict set cell main_padding_side $side
            dict set cell main_padding_units $units
        } else {
            dict set cell main_padding_lines ""
            dict set cell main_padding_side 0
            dict set cell main_padding_units 0
        }
        dict set cell lv_group_fingers $lv_group_fingers
        dict set cell group_fingers $group_fingers
        set stage [dict create cascode 1 \
            cgg [expr {[talload::core::value device $device lv_cgg_per_um_tt] * $lv_width}] \
            vth [talload::core::value device $device lv_vth_tt]]
        set sizes [dict create hv_fingers $hv_fingers lv_fingers $lv_fingers \
            padding_drawn $padding_drawn cgate [expr {$cgate_units * $cgate_unit}] cgate_feed_r $gate_feed_r]
        set template pa2g45_main.spice
    }

    # the bench parts at the point's drive and bias
    set biased [dict merge $design [dict create gate_peak $gate_peak vb1 $vb1]]
    if {$topology eq "cascode"} {
        dict set biased vbc $vbc
    }
    talload::bench::check $biased
    set parts [talload::bench::build $biased $network $stage]

    set dut [dict get {
        single  "Xdut main_gate main_drain vss pa2g45_switch"
        cascode "Xdut main_gate main_bias main_drain vss pa2g45_main"
    } $topology]
    dict create values $values network $network cell $cell parts $parts sizes $sizes \
        template $template dut $dut cds $cds pout_design [dict get $network pout_design] \
        vth [dict get $stage vth] re $re gap [talload::core::value design $biased wire_gap] \
        pitch [talload::core::value design $biased wire_pitch] \
        edge [talload::core::value design $biased pad_edge]
}

# the rhigh feed of the gate capacitor: resistance, width and length in um
proc talload::sweep::gate_feed {values cgate f0} {
    variable feed_w
    variable feed_l_min
    variable rhigh_sheet
    variable feed_periods
    variable feed_impedance_ratio
    variable feed_r_range

    if {[dict exists $values cgate_feed_r]} {
        set resistance [talload::core::number "point cgate_feed_r" [dict get $values cgate_feed_r]]
        lassign $feed_r_range low high
        if {$resistance < $low || $resistance > $high} {
            error [format "point cgate_feed_r = %g ohm is outside %g to %g ohm" $resistance $low $high]
        }
    } else {
        set resistance [expr {$feed_periods / ($f0 * $cgate)}]
    }
    set impedance [expr {1.0 / (2.0 * acos(-1) * $f0 * $cgate)}]
    if {$resistance < $feed_impedance_ratio * $impedance} {
        error [format "gate feed %.4g ohm is not %g times the gate capacitor's %.4g ohm at f0" \
            $resistance $feed_impedance_ratio $impedance]
    }
    set width [expr {max($feed_w, $rhigh_sheet * $feed_l_min / $resistance)}]
    list $resistance [format %.3f $width] [format %.3f [expr {$resistance * $width / $rhigh_sheet}]]
}

# MIM area of a point's cell in mm2, gate capacitor and padding as drawn
proc talload::sweep::mim_area {candidate} {
    set cell [dict get $candidate cell]
    if {[dict exists $cell main_cgate_units]} {
        set pairs [list main_cgate_side main_cgate_units main_padding_side main_padding_units]
    } else {
        set pairs [list mim_side mim_units]
    }
    set area 0.0
    foreach {side units} $pairs {
        set area [expr {$area + [dict get $cell $units] * [dict get $cell $side] ** 2}]
    }
    expr {$area * 1e-6}
}

# bounds that a point fails before any run, as bound and text
proc talload::sweep::static {candidate} {
    variable mim_area_max
    set fails {}
    set vb1 [dict get $candidate values vb1]
    set vth [dict get $candidate vth]
    if {$vb1 >= $vth} {
        lappend fails vb1 [format "vb1 %.3g V not below the tt threshold %.3f V" $vb1 $vth]
    }
    set area [mim_area $candidate]
    if {$area > $mim_area_max} {
        lappend fails mim_area [format "MIM %.4f mm2 over the cell's %g mm2" $area $mim_area_max]
    }
    return $fails
}

# the worst figure of a bound over its runs, or an error naming what is missing
proc talload::sweep::worst {figures sense pairs} {
    set worst ""
    foreach {run name} $pairs {
        if {![dict exists $figures $run $name]} {
            error "$run $name"
        }
        set value [talload::core::finite "$run $name" [dict get $figures $run $name]]
        if {$worst eq ""
            || ($sense eq "min" && $value < $worst)
            || ($sense eq "absmax" && abs($value) > abs($worst))
            || ($sense ni {min absmax} && $value > $worst)} {
            set worst $value
        }
    }
    return $worst
}

# failed bounds of a point, as {name text}; a bound without its figures fails.
# with the runs done so far given, a bound counts those runs only, and waits while it has none
proc talload::sweep::judge {topology figures cds {done {}}} {
    variable bounds
    variable cascode_bounds

    set fails {}
    foreach {name sense limit unit pairs} $bounds {
        if {$name in $cascode_bounds && $topology ne "cascode"} {
            continue
        }
        if {[llength $done]} {
            set pairs [concat {*}[lmap {run figure} $pairs {
                if {$run ni $done} continue
                list $run $figure
            }]]
            if {![llength $pairs]} {
                continue
            }
        }
        if {[catch {worst $figures $sense $pairs} value]} {
            lappend fails $name "no figure ($value)"
            continue
        }
        set met [switch -- $sense {
            min    {expr {$value >= $limit}}
            max    {expr {$value <= $limit}}
            below  {expr {$value < $limit}}
            absmax {expr {abs($value) <= $limit}}
        }]
        if {!$met} {
            lappend fails $name [format "%.4g%s against %s %g" $value \
                [expr {$unit eq "" ? "" : " $unit"}] \
                [dict get {min >= max <= below < absmax "magnitude <="} $sense] $limit]
        }
    }

    if {[llength $done] && "stack_tt" ni $done} {
        return $fails
    }
    if {[catch {worst $figures max {stack_tt stack_cap_pf}} stack]} {
        lappend fails stack_cap "no figure ($stack)"
    } elseif {!($stack < $cds * 1e12)} {
        lappend fails stack_cap [format "%.4g pF against C_DS %.4g pF" $stack [expr {$cds * 1e12}]]
    }
    return $fails
}

# worst-corner main-stage PAE at 1.0 V over the corners run so far
proc talload::sweep::pae_worst {figures} {
    set worst ""
    foreach run {main_tt_1.0 main_slow_hot_1.0 main_fast_cold_1.0} {
        if {[dict exists $figures $run main_pae_pct]} {
            set value [dict get $figures $run main_pae_pct]
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
    }
    if {$worst eq ""} {
        return -1e9
    }
    return $worst
}

# best first: fewest failed bounds, then highest worst-corner PAE, then the lower id
proc talload::sweep::rank {points} {
    lsort -command [list apply {{a b} {
        set fa [llength [dict get $a fails]]
        set fb [llength [dict get $b fails]]
        if {$fa != $fb} {
            return [expr {$fa < $fb ? -1 : 1}]
        }
        set pa [dict get $a pae_worst]
        set pb [dict get $b pae_worst]
        if {$pa != $pb} {
            return [expr {$pa > $pb ? -1 : 1}]
        }
        lassign [split [dict get $a id] .] attempt_a index_a
        lassign [split [dict get $b id] .] attempt_b index_b
        if {$attempt_a != $attempt_b} {
            return [expr {$attempt_a < $attempt_b ? -1 : 1}]
        }
        expr {[scan $index_a %d] < [scan $index_b %d] ? -1 : [scan $index_a %d] > [scan $index_b %d]}
    }}] $points
}

# the design among points that finished every run
proc talload::sweep::choose {points} {
    set finished {}
    set failures {}
    foreach point $points {
        if {[dict get $point finished]} {
            lappend finished $point
        } elseif {[dict exists $point failure] && [dict get $point failure] ne ""} {
            lappend failures "[dict get $point id]: [dict get $point failure]"
        }
    }
    if {![llength $finished]} {
        if {[llength $failures]} {
            error "no point finished every run; [llength $failures] failed, first [lindex $failures 0]"
        }
        error "no point finished every run"
    }
    set ranked [rank $finished]
    set best [lindex $ranked 0]
    if {[llength [dict get $best fails]] || ![on_bound $best]} {
        return [dict merge $best [dict create on_stress_bound [on_bound $best]]]
    }

    # a point on the thin-oxide bound only where none below it meets every bound
    foreach point $ranked {
        if {![llength [dict get $point fails]] && ![on_bound $point]} {
            return [dict merge $point [dict create on_stress_bound 0]]
        }
    }
    dict merge $best [dict create on_stress_bound 1]
}

# whether a cascode point's thin-oxide stress sits on its bound
proc talload::sweep::on_bound {point} {
    variable bounds
    variable stress_margin
    if {[dict get $point topology] ne "cascode"} {
        return 0
    }
    foreach {name sense limit unit pairs} $bounds {
        if {$name eq "lv_stress"} {
            return [expr {[worst [dict get $point figures] max $pairs] >= $limit - $stress_margin}]
        }
    }
    error "no lv_stress bound"
}

# the chosen point's runs with every wire of the feed and downbond set longer
proc talload::sweep::tolerance {design device point folder workers kit count limit} {
    variable wire_tolerance
    variable tolerance_runs

    if {$count + [llength $tolerance_runs] > $limit} {
        error "run limit of $limit reached: the tolerance runs need [llength $tolerance_runs] runs after $count; raise the limit"
    }
    set values [dict merge [dict get $point values] [dict create wire_scale $wire_tolerance]]
    set long [dict create candidate [candidate $design $device $values]]
    set jobs {}
    foreach run $tolerance_runs {
        set runfolder [file join $folder [dict get $point id] long_$run]
        prepare $runfolder $long $run $kit
        lappend jobs [list $run $runfolder]
    }
    set topology [dict get $point topology]
    set results [batch $jobs $workers $kit [list talload::sweep::names_for $topology] {apply {{key result} {}}}]
    set figures [dict create]
    foreach run $tolerance_runs {
        lassign [dict get $results $run] status value
        if {$status ne "ok"} {
            error "tolerance run $run of point [dict get $point id]: $value"
        }
        dict set figures $run $value
    }
    puts [format "point %s with every wire %g times as long: %.2f dBm at slow_hot, AM-AM %.3f and %.3f dB at slow_hot and fast_cold" \
        [dict get $point id] $wire_tolerance [dict get $figures main_slow_hot_1.0 main_pout_dbm] \
        [dict get $figures amam_slow_hot main_amam_err_db] [dict get $figures amam_fast_cold main_amam_err_db]]
    dict merge $point [dict create tolerance $figures]
}

# a bench deck for one run: corner models first, the point's cell in place of the
# drawn cell, cell and parts from the run folder
proc talload::sweep::deck {bench corner vdd kit {dut ""}} {
    global env
    variable root
    variable corners

    set path [file join $root benches $bench.sp]
    if {![file exists $path]} {
        error "bench $path is missing"
    }
    if {![dict exists $corners $corner]} {
        error "corner '$corner' is not known (known: [join [dict keys $corners] {, }])"
    }
    set models [file join $env(PDK_ROOT) $kit libs.tech ngspice models]
    set lines [lines $path $dut]
    if {$dut ne "" && $dut ni $lines} {
        error "bench $path has no instance of the main-stage cell (Xdut ... pa2g45_main or pa2g45_switch) for the point's cell"
    }

    dict with corners $corner {}
    set out [list [lindex $lines 0] \
        ".lib [file join $models cornerMOSlv.lib] $mos" \
        ".lib [file join $models cornerMOShv.lib] $mos" \
        ".lib [file join $models cornerRES.lib] $res" \
        ".lib [file join $models cornerCAP.lib] $cap" \
        ".temp $temp"]
    set vdd_set 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.lib\s} $line]} {
            continue
        }
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> file]} {
            switch -glob -- $file {
                build/*/pa2g45_switch.spice -
                build/*/pa2g45_main.spice {set file cell.spice}
                build/*/pa2g45_parts.spice {set file parts.spice}
                /* {}
                default {set file [file join $root $file]}
            }
            lappend out ".include $file"
            continue
        }
        if {[regexp -nocase {^\.param\s+vdd\s*=} $line]} {
            lappend out ".param vdd=$vdd"
            set vdd_set 1
            continue
        }
        lappend out $line
    }
    if {!$vdd_set} {
        error "bench $path sets no .param vdd"
    }
    join $out \n
}

# a bench's lines with its own .cir parts inlined and the drawn cell's instance
# swapped for the point's
proc talload::sweep::lines {path dut} {
    variable root

    set in [open $path]
    set lines [split [::read $in] \n]
    close $in
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+(benches/\S+\.cir)\s*$} $line -> file]} {
            set part [file join $root $file]
            if {![file exists $part]} {
                error "bench part $part is missing"
            }
            lappend out "* $file" {*}[lines $part $dut]
            continue
        }
        if {$dut ne "" && [regexp {^Xdut\s+main_gate\s+(main_bias\s+)?main_drain\s+vss\s+pa2g45_(switch|main)\s*$} $line]} {
            set line $dut
        }
        lappend out $line
    }
    return $out
}

# every job is {key folder}, with run.sp in its folder; returns key -> {ok figures-log} or {fail message}
proc talload::sweep::batch {jobs workers kit names_of done} {
    global env
    variable ngspice

    set program [auto_execok $ngspice]
    if {$program eq ""} {
        error "ngspice ($ngspice) is not found"
    }
    set env(OMP_NUM_THREADS) 1
    set env(PDK) $kit
    set results [dict create]
    set queue $jobs
    set running [dict create]
    set ::talload::sweep::finished {}

    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $workers} {
            set queue [lassign $queue job]
            lassign $job key folder
            set here [pwd]
            cd $folder
            set channel [open |[list {*}$program -b run.sp 2> run.stderr.log] r]
            cd $here
            fconfigure $channel -blocking 0
            dict set running $channel [list $key $folder]
            fileevent $channel readable [list apply {{channel} {
                append ::talload::sweep::output($channel) [read $channel]
                if {[eof $channel]} {
                    fileevent $channel readable {}
                    lappend ::talload::sweep::finished $channel
                }
            }} $channel]
        }
        while {![llength $::talload::sweep::finished]} {
            vwait ::talload::sweep::finished
        }
        set ready $::talload::sweep::finished
        set ::talload::sweep::finished {}
        foreach channel $ready {
            lassign [dict get $running $channel] key folder
            dict unset running $channel
            set text ""
            if {[info exists ::talload::sweep::output($channel)]} {
                set text $::talload::sweep::output($channel)
                unset ::talload::sweep::output($channel)
            }
            fconfigure $channel -blocking 1
            set failed [catch {close $channel} message options]
            set log [file join $folder run.log]
            set out [open $log w]
            puts -nonewline $out $text
            close $out
            set result [outcome $failed $message $options $folder [{*}$names_of $key]]
            dict set results $key $result
            {*}$done $key $result
        }
    }
    return $results
}

proc talload::sweep::outcome {failed message options folder names} {
    set log [file join $folder run.log]
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list fail "ngspice exited with status [lindex $code 2] (log $log)"]
        }
        return [list fail "ngspice failed: $message"]
    }
    set messages [file join $folder run.stderr.log]
    if {[file exists $messages]} {
        set in [open $messages]
        set text [::read $in]
        close $in
        foreach line [split $text \n] {
            if {[regexp -nocase {error|failed|checkvalid} $line]} {
                return [list fail "ngspice reported a failure: [string trim $line] (log $messages)"]
            }
        }
    }
    if {[catch {parse $log $names} figures]} {
        return [list fail $figures]
    }
    list ok $figures
}

# figures of a run may be negative (feedthrough in dBm)
proc talload::sweep::parse {log names} {
    talload::device::parse $log $names talload::core::finite
}

# a placement variable is a dict of the set's keys, merged into the point
proc talload::sweep::expand {values} {
    variable placement_keys
    if {![dict exists $values placement]} {
        return $values
    }
    set placement [dict get $values placement]
    if {[catch {dict size $placement}]} {
        error "point placement is not a dict of [join $placement_keys {, }]"
    }
    foreach key [dict keys $placement] {
        if {$key ni $placement_keys} {
            error "point placement key $key is not known (known: [join $placement_keys {, }])"
        }
    }
    dict merge [dict remove $values placement] $placement
}

# every combination of the listed values, in the order given
proc talload::sweep::combinations {variables} {
    set combos [list [dict create]]
    dict for {key list} $variables {
        if {![llength $list]} {
            error "sweep variable $key has no values"
        }
        set next {}
        foreach combo $combos {
            foreach value $list {
                lappend next [dict merge $combo [dict create $key $value]]
            }
        }
        set combos $next
    }
    return $combos
}

proc talload::sweep::attempts {grid} {
    if {![dict exists $grid attempts] || ![llength [dict get $grid attempts]]} {
        error "sweep grid holds no attempts"
    }
    set number 0
    set result {}
    foreach attempt [dict get $grid attempts] {
        incr number
        foreach key {name topology keep final variables} {
            if {![dict exists $attempt $key]} {
                error "sweep attempt $number: key $key is missing"
            }
        }
        foreach key {keep final} {
            set value [dict get $attempt $key]
            if {![string is integer -strict $value] || $value < 1} {
                error "sweep attempt $number: $key must be a whole number above zero (got $value)"
            }
        }
        lappend result $attempt
    }
    return $result
}

# files of one run, in its own folder
proc talload::sweep::prepare {folder point run kit} {
    variable runs
    variable root

    lassign [dict get $runs $run] bench corner vdd
    talload::device::prepare $folder $kit
    set candidate [dict get $point candidate]
    set cell [dict get $candidate cell]
    if {$bench eq "stack_cap"} {
        dict set cell main_padding_lines ""
    }
    set values [dict merge [dict get $candidate cell] $cell]
    set out [open [file join $folder cell.spice] w]
    puts $out [talload::netlist::render [file join $root templates [dict get $candidate template]] $values]
    close $out
    set out [open [file join $folder parts.spice] w]
    puts $out [talload::netlist::render [file join $root templates pa2g45_parts.spice] [dict get $candidate parts]]
    close $out
    set out [open [file join $folder run.sp] w]
    puts $out [deck $bench $corner $vdd $kit [dict get $candidate dut]]
    close $out
}

proc talload::sweep::names {run} {
    variable runs
    variable figures
    set bench [lindex [dict get $runs $run] 0]
    dict get $figures $bench
}

proc talload::sweep::names_for {topology run} {
    set names [names $run]
    if {$topology eq "cascode" && [string match main_* $run]} {
        lappend names main_lv_stress_v main_cg_settle_mv
    }
    if {$topology eq "cascode" && [string match amam_* $run]} {
        lappend names main_amam_cg_settle_mv
    }
    return $names
}

proc talload::sweep::run {design device grid folder workers limit} {
    variable stages

    foreach {key value} [list workers $workers limit $limit] {
        if {![string is integer -strict $value] || $value < 1} {
            error "sweep $key must be a whole number above zero (got $value)"
        }
    }
    set kit [talload::device::kit $design]
    set count 0
    set points {}
    set number 0
    foreach attempt [attempts $grid] {
        incr number
        set topology [dict get $attempt topology]
        set members {}
        set index 0
        set listed {}
        if {[dict exists $attempt points]} {
            set listed [dict get $attempt points]
        }
        foreach values [concat $listed [combinations [dict get $attempt variables]]] {
            incr index
            set id [format "%d.%03d" $number $index]
            set point [dict create id $id attempt $number topology $topology \
                listed [expr {$index <= [llength $listed]}] \
                values [dict merge [expand $values] [dict create topology $topology]] \
                figures [dict create] fails {} failure "" finished 0 stage 0 pae_worst -1e9]
            if {[catch {candidate $design $device [dict get $point values]} candidate]} {
                dict set point failure $candidate
                dict set point fails [list parts $candidate]
                puts "point $id refused: $candidate"
            } else {
                dict set point candidate $candidate
                if {$topology eq "single"} {
                    dict set point figures stack_tt stack_cap_pf \
                        [expr {1e12 * [dict get $candidate sizes stack_cap_device]}]
                }
            }
            lappend members $point
        }

        set keep [list [llength $members] [dict get $attempt keep] [dict get $attempt final]]
        for {set stage 0} {$stage < 3} {incr stage} {
            set active {}
            foreach point $members {
                if {[dict exists $point candidate] && [dict get $point failure] eq "" && [dict get $point stage] == $stage} {
                    lappend active $point
                }
            }
            # listed points go through every stage, the grid's best fill the stage's count
            set listed_points {}
            set grid_points {}
            foreach point $active {
                if {[dict get $point listed]} {
                    lappend listed_points $point
                } else {
                    lappend grid_points $point
                }
            }
            set active [concat $listed_points [lrange [rank $grid_points] 0 [expr {[lindex $keep $stage] - 1}]]]
            if {![llength $active]} {
                break
            }

            set jobs {}
            foreach point $active {
                foreach run [lindex $stages $stage] {
                    if {$run eq "stack_tt" && [dict get $point topology] eq "single"} {
                        continue
                    }
                    lappend jobs [list "[dict get $point id] $run" [file join $folder [dict get $point id] $run]]
                }
            }
            if {$count + [llength $jobs] > $limit} {
                error "run limit of $limit reached: attempt $number stage [expr {$stage + 1}] needs [llength $jobs] runs after $count; raise the limit or narrow the grid"
            }
            set by_id [dict create]
            foreach point $active {
                dict set by_id [dict get $point id] $point
            }
            set ::talload::sweep::left [dict create]
            foreach job $jobs {
                lassign $job key runfolder
                lassign $key id run
                prepare $runfolder [dict get $by_id $id] $run $kit
                dict incr ::talload::sweep::left $id
            }
            incr count [llength $jobs]
            puts "attempt $number ([dict get $attempt name]), stage [expr {$stage + 1}]: [llength $active] points, [llength $jobs] runs, $count of $limit"

            set topology_of [dict create]
            foreach point $active {
                dict set topology_of [dict get $point id] [dict get $point topology]
            }
            set results [batch $jobs $workers $kit \
                [list apply {{topology_of key} {
                    lassign $key id run
                    talload::sweep::names_for [dict get $topology_of $id] $run
                }} $topology_of] \
                [list apply {{key result} {
                    lassign $key id run
                    dict incr ::talload::sweep::left $id -1
                    if {[dict get $::talload::sweep::left $id] == 0} {
                        puts "  point $id stage done"
                    }
                }}]]

            # fold the results back into the attempt's points
            set active_ids [lmap point $active {dict get $point id}]
            set updated {}
            foreach point $members {
                set id [dict get $point id]
                if {$id ni $active_ids} {
                    lappend updated $point
                    continue
                }
                foreach run [lindex $stages $stage] {
                    if {![dict exists $results "$id $run"]} {
                        continue
                    }
                    lassign [dict get $results "$id $run"] status value
                    if {$status eq "ok"} {
                        dict set point figures $run $value
                    } elseif {[dict get $point failure] eq ""} {
                        dict set point failure "$run: $value"
                    }
                }
                dict set point stage [expr {$stage + 1}]
                set judged [score $point $stage]
                dict set point fails $judged
                dict set point pae_worst [pae_worst [dict get $point figures]]
                dict set point finished [expr {$stage == 2 && [dict get $point failure] eq ""}]
                puts [progress $point]
                lappend updated $point
            }
            set members $updated
        }

        set ranked [rank [lmap point $members {
            if {![dict get $point finished]} continue
            set point
        }]]
        if {[llength $ranked]} {
            set best [lindex $ranked 0]
            puts "attempt $number best point [dict get $best id]: [describe $best]"
        } else {
            puts "attempt $number: no point finished every run"
        }
        lappend points {*}$members
    }
    dict create points $points runs $count
}

# bounds judged over the runs of every stage up to this one
proc talload::sweep::score {point stage} {
    variable stages

    if {![string is integer -strict $stage] || $stage < 0 || $stage >= [llength $stages]} {
        error "sweep stage must be 0 to [expr {[llength $stages] - 1}] (got $stage)"
    }
    set candidate [dict get $point candidate]
    set result {}
    lappend result {*}[static $candidate]
    set done [concat {*}[lrange $stages 0 $stage]]
    lappend result {*}[judge [dict get $point topology] [dict get $point figures] [dict get $candidate cds] $done]
    return $result
}

proc talload::sweep::describe {point} {
    set text [format "worst-corner PAE %.2f %%" [dict get $point pae_worst]]
    set fails [dict get $point fails]
    if {![llength $fails]} {
        return "$text, every bound met"
    }
    set names {}
    foreach {name reason} $fails {
        lappend names "$name $reason"
    }
    return "$text, fails [join $names {; }]"
}

proc talload::sweep::progress {point} {
    set figures [dict get $point figures]
    set parts {}
    foreach {run label} {main_tt_1.0 tt main_slow_hot_1.0 slow_hot main_fast_cold_1.0 fast_cold} {
        if {[dict exists $figures $run main_pout_dbm]} {
            lappend parts [format "%s %.2f dBm %.1f %%" $label \
                [dict get $figures $run main_pout_dbm] [dict get $figures $run main_pae_pct]]
        }
    }
    set text "point [dict get $point id] stage [dict get $point stage]: [join $parts {, }]"
    if {[dict get $point failure] ne ""} {
        append text ", run failed: [dict get $point failure]"
    } else {
        append text ", [expr {[llength [dict get $point fails]] / 2}] bounds failed"
    }
    return $text
}

namespace eval talload::sweep {
    variable corner_figures {
        pout_dbm main_pout_dbm pae_pct main_pae_pct de_pct main_de_pct pgate_mw main_pgate_mw
        duty_pct main_duty_pct vds_turnon_v main_vds_turnon_v vds_peak_v main_vds_peak_v
    }
    variable point_sizes {pout_design lv_fingers hv_fingers cgate_pf cgate_feed_r cgate_area_mm2 padding_pf c1_pf cds_pf
        feed_length_mm loop_nh loop_r_ohm}
    variable point_figures {amam_db_tt amam_db_slow_hot amam_db_fast_cold idle_decay vds_peak_1v1_v hv_vds_v hv_vgs_v hv_vgd_v
        lv_stress_v cg_settle_mv stack_cap_pf on_stress_bound
        pout_dbm_long_slow_hot amam_db_long_slow_hot amam_db_long_fast_cold}
}

proc talload::sweep::point_keys {topology} {
    variable keys
    variable point_sizes
    variable point_figures
    variable corner_figures
    variable corners

    variable placement_keys
    set result [list design topology attempt point {*}[dict get $keys $topology] {*}$placement_keys {*}$point_sizes]
    foreach corner [dict keys $corners] {
        foreach name [dict keys $corner_figures] {
            lappend result ${name}_$corner
        }
    }
    lappend result {*}$point_figures fails
}

# the point file's dict from a finished point
proc talload::sweep::record {point design_file} {
    variable corner_figures
    variable corners
    variable keys
    variable stress_runs
    variable bounds

    set candidate [dict get $point candidate]
    set figures [dict get $point figures]
    set topology [dict get $point topology]
    set values [dict get $point values]
    variable cgate_side
    set result [dict create design $design_file topology $topology attempt [dict get $point attempt] \
        point [dict get $point id]]
    foreach key [dict get $keys $topology] {
        dict set result $key [dict get $values $key]
    }
    dict set result re [format %.10g [dict get $candidate re]]
    set parts [dict get $candidate parts]
    dict set result wire_order [dict get $parts wire_order]
    dict set result feed_count [dict get $parts feed_count]
    dict set result downbond_count [dict get $parts ground_count]
    dict set result downbond_length [format %.6g [dict get $parts ground_length_mm]]
    dict set result wire_gap [dict get $candidate gap]
    set sizes [dict get $candidate sizes]
    dict set result pout_design [format %.6g [dict get $candidate pout_design]]
    dict set result lv_fingers [dict get $sizes lv_fingers]
    dict set result hv_fingers [dict get $sizes hv_fingers]
    dict set result cgate_pf [format %.6g [expr {1e12 * [dict get $sizes cgate]}]]
    if {$topology eq "cascode"} {
        dict set result cgate_feed_r [format %.6g [dict get $sizes cgate_feed_r]]
        set side [dict get $candidate cell main_cgate_side]
        dict set result cgate_area_mm2 [format %.4g [expr {[dict get $candidate cell main_cgate_units] * $side * $side * 1e-6}]]
    } else {
        dict set result cgate_feed_r 0.0
        dict set result cgate_area_mm2 0.0
    }
    dict set result feed_length_mm [format %.6g [dict get $parts feed_length_mm]]
    dict set result loop_nh [format %.6g [expr {1e9 * [dict get $parts supply_inductance]}]]
    dict set result loop_r_ohm [format %.6g [dict get $parts supply_resistance]]
    dict set result padding_pf [format %.6g [expr {1e12 * [dict get $sizes padding_drawn]}]]
    dict set result c1_pf [format %.6g [expr {1e12 * [dict get $candidate network c1]}]]
    dict set result cds_pf [format %.6g [expr {1e12 * [dict get $candidate cds]}]]
    foreach corner [dict keys $corners] {
        dict for {name figure} $corner_figures {
            dict set result ${name}_$corner [dict get $figures main_${corner}_1.0 $figure]
        }
    }
    dict set result amam_db_tt [dict get $figures amam_tt main_amam_err_db]
    dict set result amam_db_slow_hot [dict get $figures amam_slow_hot main_amam_err_db]
    dict set result amam_db_fast_cold [dict get $figures amam_fast_cold main_amam_err_db]
    dict set result idle_decay [worst $figures max [join [lmap run [lsort [dict keys $figures idle_*]] {list $run idle_decay}]]]
    foreach {key figure} {vds_peak_1v1_v main_vds_peak_v hv_vds_v main_hv_vds_v hv_vgs_v main_hv_vgs_v
        hv_vgd_v main_hv_vgd_v lv_stress_v main_lv_stress_v} {
        if {$figure eq "main_lv_stress_v" && $topology ne "cascode"} {
            dict set result $key 0.0
            continue
        }
        dict set result $key [worst $figures max [join [lmap run $stress_runs {list $run $figure}]]]
    }
    if {$topology eq "cascode"} {
        set pairs {}
        foreach {name sense limit unit runs} $bounds {
            if {$name eq "cg_settle"} {
                set pairs $runs
            }
        }
        dict set result cg_settle_mv [format %.6g [worst $figures absmax $pairs]]
    } else {
        dict set result cg_settle_mv 0.0
    }
    dict set result stack_cap_pf [format %.6g [dict get $figures stack_tt stack_cap_pf]]
    dict set result on_stress_bound [expr {[dict exists $point on_stress_bound] ? [dict get $point on_stress_bound] : [on_bound $point]}]
    if {![dict exists $point tolerance]} {
        error "point [dict get $point id] has no tolerance runs"
    }
    set long [dict get $point tolerance]
    dict set result pout_dbm_long_slow_hot [dict get $long main_slow_hot_1.0 main_pout_dbm]
    dict set result amam_db_long_slow_hot [dict get $long amam_slow_hot main_amam_err_db]
    dict set result amam_db_long_fast_cold [dict get $long amam_fast_cold main_amam_err_db]
    dict set result fails [dict keys [dict create {*}[dict get $point fails]]]
    return $result
}

# pads of the feed and downbond set along the macro edge, for the layout
proc talload::sweep::placement {candidate} {
    set parts [dict get $candidate parts]
    set order [dict get $parts wire_order]
    if {$order eq "separate"} {
        error "the point's feed and downbonds are separate arrays with no placement on the macro edge"
    }
    set placement [talload::bondwire::placement $order [dict get $parts feed_count] [dict get $parts ground_count] \
        [dict get $candidate pitch] [dict get $candidate gap] [dict get $candidate edge]]
    set pads {}
    foreach pad [dict get $placement pads] {
        lassign $pad role position
        set length [dict get $parts [expr {$role eq "feed" ? "feed_length_mm" : "ground_length_mm"}]]
        lappend pads [list $role [format %.4f $position] [format %.6g $length]]
    }
    dict create order $order pitch_mm [dict get $candidate pitch] gap_mm [dict get $candidate gap] \
        edge_mm [dict get $candidate edge] span_mm [format %.4f [dict get $placement span]] pads $pads \
        loop_nh [format %.6g [expr {1e9 * [dict get $parts supply_inductance]}]]
}

proc talload::sweep::write_placement {path candidate} {
    set record [placement $candidate]
    set out [open $path.tmp w]
    puts $out "# written by talload netlist from the committed point, not edited by hand"
    puts $out "# pads along the macro edge: role, position (mm), wire length (mm)"
    close $out
    talload::core::write $path.body $record
    set in [open $path.body]
    set body [::read $in]
    close $in
    file delete $path.body
    set out [open $path.tmp a]
    puts -nonewline $out $body
    close $out
    file rename -force $path.tmp $path
    return $record
}

proc talload::sweep::write_point {path point design_file grid_file} {
    set record [record $point $design_file]
    set text [open $path.tmp w]
    puts $text "# written by talload sweep from $design_file with the grid $grid_file, not edited by hand"
    close $text
    talload::core::write $path.body $record
    set in [open $path.body]
    set body [::read $in]
    close $in
    file delete $path.body
    set out [open $path.tmp a]
    puts -nonewline $out $body
    close $out
    file rename -force $path.tmp $path
    return $record
}

# a committed point, every key known, present and a finite number where it is one
proc talload::sweep::read_point {path design_file} {
    variable topologies

    set point [talload::core::read $path]
    foreach key {design topology} {
        if {![dict exists $point $key]} {
            error "$path: point key $key is missing"
        }
    }
    set topology [dict get $point topology]
    if {$topology ni $topologies} {
        error "$path: point topology '$topology' is not known (known: [join $topologies {, }])"
    }
    set wanted [point_keys $topology]
    foreach key [dict keys $point] {
        if {$key ni $wanted} {
            error "$path: point key $key is not known for the $topology topology"
        }
    }
    foreach key $wanted {
        if {![dict exists $point $key]} {
            error "$path: point key $key is missing"
        }
        if {$key in {design topology point fails wire_order}} {
            continue
        }
        if {[catch {talload::core::finite "point key $key" [dict get $point $key]} message]} {
            error "$path: $message"
        }
    }
    if {[dict get $point design] ne $design_file} {
        error "$path: the point was swept from [dict get $point design], not $design_file"
    }
    if {[catch {check $point} message]} {
        error "$path: $message"
    }
    return $point
}

# the committed cascode point and its candidate, as the build draws it
proc talload::sweep::built {design device path design_file} {
    set point [read_point $path $design_file]
    if {[dict get $point topology] ne "cascode"} {
        error "point [dict get $point point] chooses the single switch of attempt 1, which the build no longer draws (doc/switch_cell.md)"
    }
    list $point [point_cell $design $device $point]
}

# the chosen topology's cell from a point, refused when the device step no longer gives its sizes
proc talload::sweep::point_cell {design device point} {
    set candidate [candidate $design $device $point]
    set sizes [dict get $candidate sizes]
    foreach key {lv_fingers hv_fingers} {
        if {[dict get $sizes $key] != [dict get $point $key]} {
            error "point $key is [dict get $point $key] but the device step now gives [dict get $sizes $key]; run make sweep"
        }
    }
    return $candidate
}

# cpu seconds of the waited-for children of this process
proc talload::sweep::child_seconds {} {
    set path /proc/[pid]/stat
    if {![file readable $path]} {
        error "$path is not readable, so the sweep's core time is not known"
    }
    set in [open $path]
    set text [::read $in]
    close $in
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    set ticks [string trim [exec getconf CLK_TCK]]
    expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}
}

proc talload::sweep::cellvalue {figures run name format} {
    if {![dict exists $figures $run $name]} {
        return ""
    }
    format $format [dict get $figures $run $name]
}

# the order in which a point's failed bounds are taken for its first
proc talload::sweep::fail_order {} {
    variable static_bounds
    variable bounds
    concat $static_bounds [lmap {name sense limit unit pairs} $bounds {set name}] stack_cap
}

# the bound a point counts under: refused, failed, none or the first of fail_order it fails
proc talload::sweep::first_fail {point} {
    if {[dict get $point failure] ne ""} {
        return [expr {[dict exists $point candidate] ? "failed" : "refused"}]
    }
    set order [fail_order]
    set names [dict keys [dict get $point fails]]
    foreach name $names {
        if {$name ni $order} {
            error "sweep point [dict get $point id] fails '$name', which is not a bound of the sweep"
        }
    }
    foreach name $order {
        if {$name in $names} {
            return $name
        }
    }
    return none
}

# a sweep result as run writes it, before any table is made of it
proc talload::sweep::check_result {result grid} {
    if {[catch {dict size $result}]} {
        error "sweep result is not a dict"
    }
    foreach key {points runs core_seconds} {
        if {![dict exists $result $key]} {
            error "sweep result key $key is missing"
        }
    }
    set runs [dict get $result runs]
    if {![string is integer -strict $runs] || $runs < 0} {
        error "sweep result runs must be a whole number (got '$runs')"
    }
    talload::core::finite "sweep result core_seconds" [dict get $result core_seconds]
    set count [llength [attempts $grid]]
    set seen [dict create]
    set index 0
    foreach point [dict get $result points] {
        incr index
        if {[catch {dict size $point}]} {
            error "sweep result point $index is not a dict"
        }
        if {![dict exists $point id]} {
            error "sweep result point $index has no id"
        }
        set id [dict get $point id]
        foreach key {attempt topology finished stage fails failure pae_worst values figures} {
            if {![dict exists $point $key]} {
                error "sweep point $id: key $key is missing"
            }
        }
        set attempt [dict get $point attempt]
        if {![string is integer -strict $attempt] || $attempt < 1 || $attempt > $count} {
            error "sweep point $id: attempt '$attempt' is not one of the grid's $count attempts"
        }
        if {![regexp {^([0-9]+)\.[0-9]+$} $id -> prefix] || $prefix != $attempt} {
            error "sweep point $id: the id is not attempt $attempt's number and index"
        }
        if {[dict exists $seen $id]} {
            error "sweep point $id is listed twice"
        }
        dict set seen $id 1
        set stage [dict get $point stage]
        if {![string is integer -strict $stage] || $stage < 0 || $stage > 3} {
            error "sweep point $id: stage must be 0 to 3 (got '$stage')"
        }
        if {[dict get $point finished] ni {0 1}} {
            error "sweep point $id: finished must be 0 or 1 (got '[dict get $point finished]')"
        }
        if {[catch {dict size [dict get $point fails]}]} {
            error "sweep point $id: fails is not a list of bounds and texts"
        }
        talload::core::finite "sweep point $id pae_worst" [dict get $point pae_worst]
        if {![dict exists $point candidate] && [dict get $point failure] eq ""} {
            error "sweep point $id has neither a candidate nor a failure"
        }
        first_fail $point
    }
    return $result
}

# an attempt's points best first: the finished ones by rank, then the others by the
# stage they reached, later first, each by rank
proc talload::sweep::ordered {points} {
    set groups [dict create finished {} 3 {} 2 {} 1 {} 0 {}]
    foreach point $points {
        if {[dict get $point finished]} {
            dict lappend groups finished $point
        } else {
            dict lappend groups [dict get $point stage] $point
        }
    }
    concat {*}[lmap {key members} $groups {rank $members}]
}

proc talload::sweep::members {result number} {
    lmap point [dict get $result points] {
        if {[dict get $point attempt] != $number} continue
        set point
    }
}

proc talload::sweep::stage_text {} {
    return "Stage 1 runs tt at 1.0 V and the stack capacitance, stage 2 adds slow_hot and fast_cold at 1.0 V and fast_cold at 1.1 V, and stage 3 adds tt and slow_hot at 1.1 V, AM-AM at every corner and idle at every corner and supply. A point is judged over every run of the stages it reached, so a bound whose runs are all in a later stage is not judged yet."
}

proc talload::sweep::point_header {} {
    list "| Point | Topology | Feed and downbond set | R_E (ohm) | Thin fingers | Thick fingers | Peak (V) | VB1 (V) | VBC (V) | C_gate (pF) | Padding (pF) | C1 ratio | Stage | tt (dBm) | tt PAE (%) | slow_hot (dBm) | slow_hot PAE (%) | fast_cold (dBm) | fast_cold PAE (%) | tt duty (%) | tt V_DS at turn-on (V) | Stack (pF) | C_DS (pF) | Failed bounds |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
}

proc talload::sweep::point_row {point} {
    set values [dict get $point values]
    set figures [dict get $point figures]
    set get [lambda {values key} {expr {[dict exists $values $key] ? [dict get $values $key] : ""}}]
    if {[dict exists $point candidate]} {
        set sizes [dict get $point candidate sizes]
        set cells [list [dict get $sizes lv_fingers] [dict get $sizes hv_fingers] \
            [format %.1f [expr {1e12 * [dict get $sizes cgate]}]] \
            [format %.2f [expr {1e12 * [dict get $sizes padding_drawn]}]] \
            [format %.2f [expr {1e12 * [dict get $point candidate cds]}]]]
    } else {
        set cells {"" "" "" "" ""}
    }
    lassign $cells lv hv cgate padding cds
    set re [{*}$get $values re]
    set set ""
    if {[dict exists $point candidate]} {
        set re [format %.3f [dict get $point candidate re]]
        set parts [dict get $point candidate parts]
        set set [format "%s %d/%d, %.3g/%.3g mm, %.4g nH" [dict get $parts wire_order] \
            [dict get $parts feed_count] [dict get $parts ground_count] [dict get $parts feed_length_mm] \
            [dict get $parts ground_length_mm] [expr {1e9 * [dict get $parts supply_inductance]}]]
        if {[dict get $parts wire_order] eq "apart"} {
            append set [format ", gap %g mm" [dict get $point candidate gap]]
        }
    }
    if {[dict get $point failure] ne ""} {
        set fails "refused or failed: [dict get $point failure]"
    } else {
        set fails [join [dict keys [dict get $point fails]] ", "]
    }
    format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %d | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
        [dict get $point id] [dict get $point topology] $set $re $lv $hv \
        [{*}$get $values gate_peak] [{*}$get $values vb1] [{*}$get $values vbc] $cgate $padding \
        [{*}$get $values c1_ratio] [dict get $point stage] \
        [cellvalue $figures main_tt_1.0 main_pout_dbm %.2f] [cellvalue $figures main_tt_1.0 main_pae_pct %.1f] \
        [cellvalue $figures main_slow_hot_1.0 main_pout_dbm %.2f] [cellvalue $figures main_slow_hot_1.0 main_pae_pct %.1f] \
        [cellvalue $figures main_fast_cold_1.0 main_pout_dbm %.2f] [cellvalue $figures main_fast_cold_1.0 main_pae_pct %.1f] \
        [cellvalue $figures main_tt_1.0 main_duty_pct %.1f] [cellvalue $figures main_tt_1.0 main_vds_turnon_v %.2f] \
        [cellvalue $figures stack_tt stack_cap_pf %.2f] $cds $fails
}

# the committed record of a sweep: the chosen point, each attempt's best, the count
# of points by first failed bound and each attempt's best points
proc talload::sweep::table {result grid design_file grid_file chosen workers limit points_file} {
    variable record_rows

    check_result $result $grid
    set lines [list "# Main-stage sweep" "" \
        "This file was written by `talload sweep` from $design_file with the grid $grid_file and is not edited by hand." \
        "Every point is run on the schematic with the main, AM-AM, idle and stack capacitance benches." \
        "The sweep made [dict get $result runs] ngspice runs of the limit of $limit, with $workers workers, and its runs took [format %.3f [expr {[dict get $result core_seconds] / 3600.0}]] core-hours[wall $result]." \
        "The table of every point is written to `$points_file` beside the sweep's run folders, which are not committed, and `make sweep` writes it again." \
        ""]
    if {$chosen ne ""} {
        lappend lines "The chosen point is [dict get $chosen id] (attempt [dict get $chosen attempt]): [describe $chosen]." ""
        set record [record $chosen $design_file]
        lappend lines "| Figure | tt | slow_hot | fast_cold |" "|---|---|---|---|"
        foreach {name label} {pout_dbm "Pout (dBm)" pae_pct "PAE (%)" de_pct "drain efficiency (%)"
            pgate_mw "gate drive power (mW)" duty_pct "duty above threshold (%)"
            vds_turnon_v "V_DS at turn-on (V)" vds_peak_v "peak V_DS at 1.0 V (V)"} {
            lappend lines [format "| %s | %.4g | %.4g | %.4g |" $label [dict get $record ${name}_tt] \
                [dict get $record ${name}_slow_hot] [dict get $record ${name}_fast_cold]]
        }
        lappend lines "" "| Figure | Value |" "|---|---|"
        foreach {name label} {amam_db_tt "AM-AM error at tt (dB)" amam_db_slow_hot "AM-AM error at slow_hot (dB)"
            amam_db_fast_cold "AM-AM error at fast_cold (dB)"
            idle_decay "largest idle decay" vds_peak_1v1_v "peak V_DS at 1.1 V (V)" hv_vds_v "thick-oxide V_DS at 1.1 V (V)"
            hv_vgs_v "thick-oxide V_GS at 1.1 V (V)" hv_vgd_v "thick-oxide V_GD at 1.1 V (V)"
            lv_stress_v "thin-oxide stress at 1.1 V (V)" cg_settle_mv "common-gate node settling, largest (mV)"
            stack_cap_pf "stack capacitance (pF)" cds_pf "C_DS (pF)"} {
            lappend lines [format "| %s | %.4g |" $label [dict get $record $name]]
        }
        lappend lines "" "| Feed and downbond set | Value |" "|---|---|" \
            "| order | [dict get $record wire_order] |" \
            "| feed wires | [dict get $record feed_count] of [format %.4g [dict get $record feed_length_mm]] mm |" \
            "| downbonds | [dict get $record downbond_count] of [format %.4g [dict get $record downbond_length]] mm |" \
            "| gap between the groups (mm) | [dict get $record wire_gap] |" \
            [format "| loop L (nH), R at f0 (ohm) | %.4g, %.4g |" [dict get $record loop_nh] [dict get $record loop_r_ohm]] \
            [format "| R_E (ohm) | %.4g |" [dict get $record re]] ""
        lappend lines "| Reported, gates nothing | Value |" "|---|---|" \
            [format "| Pout at slow_hot, every wire 10 %% longer (dBm) | %.4g |" [dict get $record pout_dbm_long_slow_hot]] \
            [format "| AM-AM at slow_hot, every wire 10 %% longer (dB) | %.4g |" [dict get $record amam_db_long_slow_hot]] \
            [format "| AM-AM at fast_cold, every wire 10 %% longer (dB) | %.4g |" [dict get $record amam_db_long_fast_cold]] \
            [format "| gate capacitor, %.4g pF behind %.4g ohm, MIM area (mm2) | %.4g |" [dict get $record cgate_pf] \
                [dict get $record cgate_feed_r] [dict get $record cgate_area_mm2]] ""
        if {[dict get $chosen topology] eq "cascode"} {
            if {[dict get $record on_stress_bound]} {
                lappend lines "The chosen point sits on the thin-oxide bound, because no point below it meets every bound." ""
            } else {
                lappend lines "The chosen point sits below the thin-oxide bound." ""
            }
        }
    } else {
        lappend lines "No point was chosen." ""
    }

    lappend lines "## Attempts" "" \
        "| Attempt | Name | Topology | Points | Best point | Worst-corner PAE (%) | Failed bounds |" \
        "|---|---|---|---|---|---|---|"
    set attempts [attempts $grid]
    set number 0
    foreach attempt $attempts {
        incr number
        set members [members $result $number]
        set finished [lmap point $members {
            if {![dict get $point finished]} continue
            set point
        }]
        if {[llength $finished]} {
            set best [lindex [rank $finished] 0]
            set names [join [dict keys [dict get $best fails]] ", "]
            if {$names eq ""} {
                set names none
            }
            lappend lines [format "| %d | %s | %s | %d | %s | %.2f | %s |" $number [dict get $attempt name] \
                [dict get $attempt topology] [llength $members] [dict get $best id] \
                [dict get $best pae_worst] $names]
        } else {
            lappend lines [format "| %d | %s | %s | %d | none finished | | |" $number [dict get $attempt name] \
                [dict get $attempt topology] [llength $members]]
        }
    }

    # counts by first failed bound, a row only for a bound some point fails first
    set counts [dict create]
    foreach point [dict get $result points] {
        dict incr counts "[first_fail $point] [dict get $point attempt]"
    }
    set numbers {}
    for {set number 1} {$number <= [llength $attempts]} {incr number} {
        lappend numbers $number
    }
    set columns [lmap number $numbers {string cat "Attempt " $number}]
    lappend lines "" "## Points by first failed bound" "" \
        "A point counts under the first bound it fails in the order [join [fail_order] {, }], which takes the bounds judged before any run first, then the bounds in the order that the sweep judges them and the stack capacitance last." \
        "A point whose candidate was refused counts as refused, one with a failed run as failed, and one that failed no bound over the stages it reached as none." "" \
        "| First failed bound | [join $columns { | }] |" "|---[string repeat |--- [llength $columns]]|"
    foreach name [concat none [fail_order] failed refused] {
        set row [lmap number $numbers {
            expr {[dict exists $counts "$name $number"] ? [dict get $counts "$name $number"] : 0}
        }]
        if {[tcl::mathop::+ {*}$row] > 0} {
            lappend lines "| $name | [join $row { | }] |"
        }
    }

    lappend lines "" "## Best points of each attempt" "" \
        "The $record_rows best points of each attempt are listed below. Points that finished every run come first, ranked by fewest failed bounds, then the highest worst-corner PAE and then the lower id, and points that stopped at an earlier stage follow, the later stage first." \
        [stage_text]
    set number 0
    foreach attempt $attempts {
        incr number
        lappend lines "" "### Attempt $number, [dict get $attempt name]" "" {*}[point_header]
        foreach point [lrange [ordered [members $result $number]] 0 [expr {$record_rows - 1}]] {
            lappend lines [point_row $point]
        }
    }
    join $lines \n
}

# the table of every point run, for the build folder
proc talload::sweep::points_table {result grid design_file grid_file record_file} {
    check_result $result $grid
    set lines [list "# Main-stage sweep, every point" "" \
        "This file was written by `talload sweep` from $design_file with the grid $grid_file beside the sweep's run folders, and `make sweep` writes it again. The sweep's committed record is `$record_file`." \
        "" [stage_text] "" {*}[point_header]]
    foreach point [dict get $result points] {
        lappend lines [point_row $point]
    }
    join $lines \n
}

proc talload::sweep::wall {result} {
    if {![dict exists $result wall_seconds]} {
        return ""
    }
    format " in %.1f minutes" [expr {[dict get $result wall_seconds] / 60.0}]
}

proc talload::sweep::lambda {arguments body} {
    list apply [list $arguments $body]
}

# the built main stage from the committed point and its candidate
proc talload::sweep::build_table {point candidate} {
    variable corners

    set network [dict get $candidate network]
    set cell [dict get $candidate cell]
    set parts [dict get $candidate parts]
    set sizes [dict get $candidate sizes]
    set row [lambda {label value unit} {format "%-26s %12s  %s" $label $value $unit}]
    set number [lambda {value} {format %.4g $value}]

    set lines [list "main stage: point [dict get $point point] (attempt [dict get $point attempt], [dict get $point topology])" \
        "" "load network, f0 [{*}$number [expr {[dict get $network f0] / 1e9}]] GHz" \
        [{*}$row quantity value unit]]
    foreach {label value unit} [list \
        R_E [dict get $candidate re] ohm \
        C_DS [expr {1e12 * [dict get $candidate cds]}] pF \
        "L (feed and downbonds)" [expr {1e9 * [dict get $parts supply_inductance]}] nH \
        "R of that loop at f0" [dict get $parts supply_resistance] ohm \
        C1 [expr {1e12 * [dict get $network c1]}] pF \
        L2 [expr {1e9 * [dict get $network l2]}] nH \
        "R(L2)" [dict get $network r2] ohm \
        "C2 bank" [expr {1e12 * [dict get $network c2_bank]}] pF \
        RL [dict get $network rl] ohm] {
        lappend lines [{*}$row $label [{*}$number $value] $unit]
    }

    lappend lines "" "devices" [{*}$row quantity value unit]
    set lv_w [dict get $cell lv_finger_w]
    set hv_w [dict get $cell finger_w]
    foreach {label value unit} [list \
        "switch sg13_lv_nmos" [dict get $cell main_lv_fingers] fingers \
        "  finger W, L" "$lv_w, [dict get $cell lv_length]" um \
        "  width" [{*}$number [expr {[dict get $cell main_lv_fingers] * $lv_w}]] um \
        "common gate sg13_hv_nmos" [dict get $cell main_hv_fingers] fingers \
        "  finger W, L" "$hv_w, [dict get $cell length]" um \
        "  width" [{*}$number [expr {[dict get $cell main_hv_fingers] * $hv_w}]] um \
        "gate capacitor" [{*}$number [expr {1e12 * [dict get $sizes cgate]}]] pF \
        "  cap_cmim units, side" "[dict get $cell main_cgate_units], [dict get $cell main_cgate_side]" um \
        "gate feed rhigh" [{*}$number [dict get $sizes cgate_feed_r]] ohm \
        "  W, L" "[dict get $cell main_rfeed_w], [dict get $cell main_rfeed_l]" um \
        padding [{*}$number [expr {1e12 * [dict get $sizes padding_drawn]}]] pF \
        "  cap_cmim units, side" "[dict get $cell main_padding_units], [dict get $cell main_padding_side]" um] {
        lappend lines [{*}$row $label $value $unit]
    }

    lappend lines "" "drive and bias" [{*}$row quantity value unit]
    foreach {label key} {"gate peak" gate_peak VB1 vb1 VBC vbc} {
        lappend lines [{*}$row $label [dict get $parts $key] V]
    }

    lappend lines "" "feed and downbond set" [{*}$row quantity value unit] \
        [{*}$row order [dict get $parts wire_order] ""] \
        [{*}$row "feed wires" [dict get $parts feed_count] "of [{*}$number [dict get $parts feed_length_mm]] mm"] \
        [{*}$row downbonds [dict get $parts ground_count] "of [{*}$number [dict get $parts ground_length_mm]] mm"]
    set pads [dict get [placement $candidate] pads]
    foreach role {feed downbond} {
        set positions [lmap pad $pads {
            if {[lindex $pad 0] ne $role} continue
            lindex $pad 1
        }]
        lappend lines [{*}$row "$role pads" [format "%.3f-%.3f" [tcl::mathfunc::min {*}$positions] \
            [tcl::mathfunc::max {*}$positions]] "mm along the edge"]
    }

    lappend lines "" "predicted on the schematic, VDD1 1.0 V" \
        [format "%-26s %12s %12s %12s" figure {*}[dict keys $corners]]
    foreach {name label} {pout_dbm "Pout (dBm)" pae_pct "PAE (%)" de_pct "drain eff. (%)"
        pgate_mw "drive (mW)" vds_peak_v "peak V_DS (V)"} {
        lappend lines [format "%-26s %12.4g %12.4g %12.4g" $label \
            {*}[lmap corner [dict keys $corners] {dict get $point ${name}_$corner}]]
    }
    lappend lines [format "%-26s %12.4g %12.4g %12.4g" "AM-AM error (dB)" \
        {*}[lmap corner [dict keys $corners] {dict get $point amam_db_$corner}]]
    set fails [dict get $point fails]
    lappend lines "" "bounds the point fails: [expr {[llength $fails] ? [join $fails {, }] : {none}}]"
    join $lines \n
}
