package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib talload]
package require talload::device
package require talload::netlist

# a run outside tests/all.tcl keeps its folders out of the source tree
if {[file normalize [configure -tmpdir]] eq [file normalize [pwd]]} {
    configure -tmpdir [file join $root build tests]
}
set scratch [file join [configure -tmpdir] device]
file delete -force $scratch
file mkdir $scratch

# this file runs more decks than a build, which takes five
set talload::device::run_limit 64

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set design [dict create name t kit ihp-sg13g2 f0 2.45e9 vdd1 1.0 \
    vds_peak_ratio 3.56 vgs_on 2.5 finger_w 5.0 length 0.45 \
    group_fingers 16 mim_side 10.0 lv_finger_w 2.0 lv_length 0.13 lv_group_fingers 16 \
    lv_vgs_on 1.2 vbc 1.8]
set network [dict create f0 2.45e9 vdd1 1.0 re 22.67 cds 1.963e-12]

# one run a corner shared by the deck tests
proc corner_figures {corner} {
    global design network scratch
    if {![info exists ::corner_figures($corner)]} {
        set ::corner_figures($corner) [talload::device::characterise $design $network $corner [file join $scratch run]]
    }
    return $::corner_figures($corner)
}

proc tt_figures {} {
    corner_figures tt
}

# a deck from decks/device or tests/cases/device, rendered into its own run folder
proc run_deck {template name values names} {
    global scratch
    set folder [file join $scratch decks $name]
    talload::device::prepare $folder ihp-sg13g2
    set deck [file join $folder [file tail $template]]
    set out [open $deck w]
    puts -nonewline $out [talload::device::render $template $values]
    close $out
    talload::device::parse [talload::device::simulate $folder $deck ihp-sg13g2] $names
}

proc fake_ngspice {name body} {
    global scratch
    set path [file join $scratch $name]
    set out [open $path w]
    puts $out "#!/bin/sh\n$body"
    close $out
    file attributes $path -permissions 0755
    return $path
}

proc with_ngspice {program script} {
    set saved $talload::device::ngspice
    set talload::device::ngspice $program
    try {
        uplevel 1 $script
    } finally {
        set talload::device::ngspice $saved
    }
}

proc write_log {name text} {
    global scratch
    set path [file join $scratch $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# ron cross-check
test device-ron-check {Ron x W of the unit deck and the forced-current deck at 10 um agree within 2 %} -body {
    set ron_w [dict get [tt_figures] ron_w_fixed]
    set check [dict get [talload::device::ron_check $design [file join $scratch run]] ron_w_check]
    set deviation [talload::device::compare $ron_w $check]
    expr {abs($deviation) <= 0.02}
} -result 1

test device-ron-like {at the check deck's width and bias the unit and the fixed instance give the same Ron x W} -body {
    set same [dict replace $design finger_w 10.0 vgs_on 2.5 length 0.45]
    set figures [talload::device::characterise $same $network tt [file join $scratch like]]
    expr {[dict get $figures ron_w] == [dict get $figures ron_w_fixed]}
} -result 1

test device-ron-other-width {a design with 1.2 um fingers passes the Ron check} -body {
    set narrow [dict replace $design finger_w 1.2]
    set result [talload::device::run $narrow $network [file join $scratch narrow]]
    list [expr {[dict get $result ron_w_tt] != [dict get $result ron_w_fixed_tt]}] \
        [expr {abs([dict get $result ron_check_deviation]) <= 0.02}]
} -result {1 1}

test device-ron-compare-refused {a 2.5 % difference is refused} -body {
    talload::device::compare 1000.0 1025.0
} -returnCodes error -match glob -result {*differ by 2.50 %, above 2 %}

test device-ron-compare-edge {a 1.9 % difference in either direction is accepted} -body {
    list [format %.3f [talload::device::compare 1000.0 1019.0]] \
        [format %.3f [talload::device::compare 1000.0 981.0]]
} -result {0.019 -0.019}

# hand calculations, PSP card of sg13_hv_nmos: TOXO 7.4256 nm, LOV 63.9 nm,
# so Cox = 3.9 * 8.854e-12 / 7.4256e-9 = 4.650 fF/um2
test device-cgg-hand {C_GG on against W L Cox plus two overlaps} -body {
    # 0.45 um * 4.650 + 2 * 0.0639 um * 4.650 = 2.093 + 0.594 = 2.687 fF/um.
    # The model gives about 10 % less because of poly depletion and the triode
    # bias at V_DS = 1 V, so the band is 25 %, which still catches a factor of 2.
    set cgg [dict get [tt_figures] cgg_on_per_um]
    if {![near $cgg 2.687e-15 0.25]} {
        error "C_GG on = [format %.3g $cgg] F/um, hand value 2.687e-15 within 25 %"
    }
    format %.2f [expr {$cgg * 1e15}]
} -match regexp -result {^2\.[0-9]+$}

test device-coss-hand {Coss at V_DS = 0 against the junction and overlap} -body {
    # CJORBOT 0.859 fF/um2 over AD/W = z1 = 0.34 um gives 0.292 fF/um,
    # CJORSTI 0.0246 fF/um over PD/W = 2 (5 + 0.34) / 5 = 2.136 gives 0.053 fF/um,
    # CJORGAT 0.0138 fF/um along the gate edge, and the drain overlap
    # 0.0639 um * 4.650 = 0.297 fF/um, so 0.655 fF/um in all, within 25 %
    set coss [dict get [tt_figures] coss_0_per_um]
    if {![near $coss 0.655e-15 0.25]} {
        error "Coss(0) = [format %.3g $coss] F/um, hand value 0.655e-15 within 25 %"
    }
    return ok
} -result ok

test device-coss-average {the charge average lies between Coss at vpeak and the endpoint mean} -body {
    # C(V) falls and is convex, so Q(vpeak)/vpeak is above C(vpeak) and below (C(0) + C(vpeak)) / 2
    set tt [tt_figures]
    dict with tt {}
    list [expr {$coss_per_um > $coss_peak_per_um}] \
        [expr {$coss_per_um < 0.5 * ($coss_0_per_um + $coss_peak_per_um)}] \
        [expr {$coss_min_per_um == $coss_peak_per_um}]
} -result {1 1 1}

test device-coss-ramp {Coss from the AC points and from the drain charge of a slow ramp agree within 2 %} -body {
    set ramp [dict get [talload::device::fixed $design [file join $scratch run] coss_check {coss_per_um_check}] \
        coss_per_um_check]
    set coss [dict get [tt_figures] coss_per_um]
    if {![near $ramp $coss 0.02]} {
        error "Coss [format %.4g $coss] F/um from AC, [format %.4g $ramp] F/um from the ramp"
    }
    return ok
} -result ok

test device-corners {Ron x W is largest at ss and 85 C, smallest at ff and -40 C} -body {
    set ss [corner_figures ss]
    set ff [corner_figures ff]
    set tt [tt_figures]
    expr {[dict get $ss ron_w] > [dict get $tt ron_w] && [dict get $tt ron_w] > [dict get $ff ron_w]}
} -result 1

# thin-oxide unit
test device-lv-ron-check {thin-oxide Ron x W of the unit deck and the forced-current deck at 2 um agree within 2 %} -body {
    set ron_w [dict get [tt_figures] lv_ron_w_fixed]
    set check [dict get [talload::device::ron_check $design [file join $scratch run] lv_] ron_w_check]
    set deviation [talload::device::compare $ron_w $check sg13_lv_nmos]
    expr {abs($deviation) <= 0.02}
} -result 1

test device-lv-ron-like {at the thin-oxide check point the unit and the fixed instance give the same Ron x W} -body {
    set tt [tt_figures]
    list [dict get $talload::device::lv_check_point check_w] [dict get $design lv_finger_w] \
        [expr {[dict get $tt lv_ron_w] == [dict get $tt lv_ron_w_fixed]}]
} -result {2.0 2.0 1}

test device-lv-ron-other-width {a design with 5 um thin-oxide fingers passes the thin-oxide Ron check} -body {
    set wide [dict replace $design lv_finger_w 5.0]
    set result [talload::device::run $wide $network [file join $scratch lv_wide]]
    list [expr {[dict get $result lv_ron_w_tt] != [dict get $result lv_ron_w_fixed_tt]}] \
        [expr {abs([dict get $result lv_ron_check_deviation]) <= 0.02}]
} -result {1 1}

test device-lv-ron-compare-above {a forced-current check 2.01 % above the unit deck is refused naming the device} -body {
    talload::device::compare 690.0 [expr {690.0 * 1.0201}] sg13_lv_nmos
} -returnCodes error -match glob -result {sg13_lv_nmos Ron x W of the unit deck * differ by 2.01 %, above 2 %}

test device-lv-ron-compare-below {a forced-current check 2.01 % below the unit deck is refused naming the device} -body {
    talload::device::compare 690.0 [expr {690.0 * 0.9799}] sg13_lv_nmos
} -returnCodes error -match glob -result {sg13_lv_nmos Ron x W of the unit deck * differ by -2.01 %, above 2 %}

test device-lv-ron-compare-edge {a 1.99 % difference in either direction is accepted} -body {
    list [format %.4f [talload::device::compare 690.0 [expr {690.0 * 1.0199}] sg13_lv_nmos]] \
        [format %.4f [talload::device::compare 690.0 [expr {690.0 * 0.9801}] sg13_lv_nmos]]
} -result {0.0199 -0.0199}

test device-lv-ron-prefix {a ron check of an unknown device prefix is refused} -body {
    talload::device::ron_check $design [file join $scratch run] hv_
} -returnCodes error -result {ron check prefix 'hv_' is not known (known: none, lv_)}

test device-lv-coss-written {thin-oxide group Coss from the AC points and from the drain charge of the written group agree within 1 %} -body {
    set values [talload::device::values $design $network tt]
    set ramp [dict get [run_deck [file join $::root tests cases device lv_group_coss.sp] lv_group_coss \
        $values {lv_coss_group_check}] lv_coss_group_check]
    set coss [dict get [tt_figures] lv_coss_per_um_group]
    if {![near $ramp $coss 0.01]} {
        error "Coss [format %.4g $coss] F/um from AC, [format %.4g $ramp] F/um from the ramp"
    }
    return ok
} -result ok

test device-lv-coss-average {the thin-oxide charge average lies between Coss at 1.5 V and the endpoint mean} -body {
    set tt [tt_figures]
    dict with tt {}
    list [expr {$lv_coss_per_um > $lv_coss_peak_per_um}] \
        [expr {$lv_coss_per_um < 0.5 * ($lv_coss_0_per_um + $lv_coss_peak_per_um)}] \
        [expr {$lv_coss_min_per_um == $lv_coss_peak_per_um}] \
        [expr {$lv_coss_per_um_group < $lv_coss_per_um}]
} -result {1 1 1 1}

test device-lv-cgg-step {thin-oxide C_GG from AC and from the gate charge of 10 mV ramps agree within 1 %} -body {
    set values [talload::device::values $design $network tt]
    set on [dict get $design lv_vgs_on]
    dict set values lv_on_low [expr {$on - 0.005}]
    dict set values lv_on_high [expr {$on + 0.005}]
    set check [run_deck [file join $::root tests cases device lv_cgg_step.sp] lv_cgg_step $values \
        {lv_cgg_off_check lv_cgg_on_check}]
    set tt [tt_figures]
    set far {}
    foreach state {off on} {
        set ac [dict get $tt lv_cgg_${state}_per_um]
        set step [dict get $check lv_cgg_${state}_check]
        if {![near $step $ac 0.01]} {
            lappend far [format "%s %.4g F/um from AC, %.4g F/um from the ramps" $state $ac $step]
        }
    }
    if {[llength $far]} {
        error [join $far ", "]
    }
    near [dict get $tt lv_cgg_per_um] [expr {0.5 * ([dict get $tt lv_cgg_off_per_um] + [dict get $tt lv_cgg_on_per_um])}] 1e-6
} -result 1

# common-gate device
test device-ron-vbc {Ron x W at VBC against the forced-current deck at the unit's width and 1.8 V within 2 %} -body {
    set values {check_model sg13_hv_nmos check_library cornerMOShv.lib check_w 5.0 check_length 0.45 check_vgs 1.8}
    set check [dict get [run_deck [file join $talload::device::decks ron_check.sp] ron_vbc $values {ron_w_check}] \
        ron_w_check]
    set tt [tt_figures]
    set deviation [talload::device::compare [dict get $tt ron_w_vbc] $check]
    list [expr {abs($deviation) <= 0.02}] [expr {[dict get $tt ron_w_vbc] > [dict get $tt ron_w]}]
} -result {1 1}

# thresholds
test device-vth-band {the tt thresholds lie between 0.2 and 0.8 V thin and between 0.4 and 1.2 V thick} -body {
    set tt [tt_figures]
    list [expr {[dict get $tt lv_vth] > 0.2 && [dict get $tt lv_vth] < 0.8}] \
        [expr {[dict get $tt vth] > 0.4 && [dict get $tt vth] < 1.2}]
} -result {1 1}

test device-vth-corners {the threshold at ss and 85 C lies above that at ff and -40 C for both oxides} -body {
    set ss [corner_figures ss]
    set ff [corner_figures ff]
    list [expr {[dict get $ss vth] > [dict get $ff vth]}] [expr {[dict get $ss lv_vth] > [dict get $ff lv_vth]}]
} -result {1 1}

test device-vth-op {an operating point at each measured threshold draws 100 nA x W/L within 1 %} -body {
    set values [talload::device::values $design $network tt]
    set tt [tt_figures]
    dict set values vth [dict get $tt vth]
    dict set values lv_vth [dict get $tt lv_vth]
    set ratios [run_deck [file join $::root tests cases device vth_op.sp] vth_op $values \
        {vth_current_ratio lv_vth_current_ratio}]
    list [format %.4g [dict get $values vth_current]] [format %.4g [dict get $values lv_vth_current]] \
        [near [dict get $ratios vth_current_ratio] 1.0 0.01] [near [dict get $ratios lv_vth_current_ratio] 1.0 0.01]
} -result {1.111e-06 1.538e-06 1 1}

foreach {key meas} {vth_current gate_at_current lv_vth_current lv_gate_at_current} {
    test device-vth-unreachable-$key "a sweep that never reaches $key fails with the measure's message" -body {
        set values [talload::device::values $design $network tt]
        dict set values $key 1.0
        run_deck [file join $talload::device::decks unit.sp] unreachable_$key $values $talload::device::figures
    } -returnCodes error -match glob \
        -result "ngspice reported a failure on *unit.sp: Error: measure  $meas  when(WHEN) : out of interval*"
}

test device-run-folder {each corner runs in its own folder with the kit's .spiceinit} -body {
    tt_figures
    set folder [file join $scratch run device tt]
    set in [open [file join $folder .spiceinit]]
    set init [read $in]
    close $in
    list [file exists [file join $folder unit.log]] [string match *psp103.osdi* $init] \
        [string match "*set num_threads=1*" $init] [string match "*set rndseed=*" $init]
} -result {1 1 1 1}

# one whole run shared by the result tests
proc default_run {} {
    global design network scratch
    if {![info exists ::default_run]} {
        set ::default_run [talload::device::run $design $network [file join $scratch written]]
    }
    return $::default_run
}

test device-run-keys {the result holds every unit figure at every corner and both Ron checks} -body {
    set result [default_run]
    set missing {}
    foreach key {ron_w_check ron_check_deviation lv_ron_w_check lv_ron_check_deviation} {
        if {![dict exists $result $key]} {
            lappend missing $key
        }
    }
    foreach corner {tt ss ff} {
        foreach name $talload::device::figures {
            if {![dict exists $result ${name}_$corner]} {
                lappend missing ${name}_$corner
            }
        }
    }
    list $missing [dict exists $result width] [dict exists $result fingers]
} -result {{} 0 0}

# a 2000 um switch netlist of attempt 1's template against the group Coss and its padding
test device-written-coss {the drain capacitance of a written switch is Coss plus the padding within 3 %} -body {
    set written [file join $scratch written]
    set device [default_run]
    lassign [talload::device::bank 1.0e-12 10.0] side unit units
    set sizes [dict create fingers 400 mim_side $side mim_units $units]
    dict for {key value} [talload::finger::diffusion 5.0 16] {
        dict set sizes finger_$key [format %.6g $value]
    }
    set netlist [file join $written pa2g45_switch.spice]
    talload::netlist::write [file join $::root templates pa2g45_switch.spice] \
        [dict merge $design $sizes] $netlist
    set folder [file join $written drain_cap]
    talload::device::prepare $folder ihp-sg13g2
    set values [dict create netlist [file normalize $netlist] seed 1 points 32 f0 2.45e9 \
        vpeak [expr {3.56 * 1.0}]]
    set deck [file join $folder drain_cap.sp]
    set out [open $deck w]
    puts -nonewline $out [talload::device::render [file join $::root tests cases switch drain_cap.sp] $values]
    close $out
    set measured [dict get [talload::device::parse \
        [talload::device::simulate $folder $deck ihp-sg13g2] {drain_cap drain_cap_min}] drain_cap]
    set sized [expr {[dict get $device coss_per_um_group_tt] * 2000.0 + $units * $unit}]
    if {![near $measured $sized 0.03]} {
        error [format "written netlist %.4g pF, Coss plus padding %.4g pF" \
            [expr {$measured * 1e12}] [expr {$sized * 1e12}]]
    }
    return ok
} -result ok

# design ranges
set count 0
foreach {key low high} {finger_w 1.2 10.0 length 0.45 10.0 vgs_on 1.0 3.3 vds_peak_ratio 3.0 4.0
        mim_side 2.0 28.8 lv_finger_w 1.2 10.0 lv_length 0.13 10.0
        lv_vgs_on 0.8 1.32 vbc 1.0 3.3} {
    foreach value [list [expr {$low * (1 - 1e-6)}] [expr {$high * (1 + 1e-6)}]] {
        test device-range-[incr count] "$key = $value is refused naming the key and the range" -body {
            talload::device::check [dict replace $design $key $value]
        } -returnCodes error -match glob -result "design $key = $value is outside $low to $high*"
    }
    # one finger a group, so that the longest gate stays within the tie distance
    test device-range-edges-$key "$key at $low and at $high is accepted" -body {
        talload::device::check [dict replace $design $key $low group_fingers 1 lv_group_fingers 1]
        talload::device::check [dict replace $design $key $high group_fingers 1 lv_group_fingers 1]
        return ok
    } -result ok
}

# thin-oxide and cascode keys refused before any run, absent, garbled or just outside
foreach {key low high} {lv_finger_w 1.2 10.0 lv_length 0.13 10.0 lv_vgs_on 0.8 1.32 vbc 1.0 3.3
        lv_group_fingers 1 27} {
    if {$key eq "lv_group_fingers"} {
        set cases [list 0 "design $key must be above zero*" 28 "design $key = 28 is outside 1 to 27*"]
    } else {
        set cases {}
        foreach value [list [expr {$low * (1 - 1e-6)}] [expr {$high * (1 + 1e-6)}]] {
            lappend cases $value "design $key = $value is outside $low to $high*"
        }
    }
    foreach {value message} $cases {
        test device-lv-before-run-$key-$value "$key = $value is refused before ngspice runs" -body {
            with_ngspice [file join $scratch absent ngspice] {
                talload::device::run [dict replace $design $key $value] $network [file join $scratch range]
            }
        } -returnCodes error -match glob -result $message
    }
    test device-lv-missing-$key "a design without $key is refused naming it" -body {
        with_ngspice [file join $scratch absent ngspice] {
            talload::device::run [dict remove $design $key] $network [file join $scratch range]
        }
    } -returnCodes error -result "design key $key is missing"
    test device-lv-garbled-$key "a garbled $key is refused naming it" -body {
        with_ngspice [file join $scratch absent ngspice] {
            talload::device::run [dict replace $design $key 1.2.0] $network [file join $scratch range]
        }
    } -returnCodes error -match glob -result "design $key is not a number*"
}

# 0.13 um gate: pitch 0.13 + 2 (0.11 + 0.08) = 0.51 um and a fixed 6.2 um from spine to
# the first gate, so 27 fingers reach 19.97 um and 28 reach 20.48 um
test device-range-lv-group {27 thin-oxide fingers at 0.13 um are accepted, 28 are refused} -body {
    talload::device::check [dict replace $design lv_group_fingers 27]
    talload::device::check [dict replace $design lv_group_fingers 28]
} -returnCodes error -match glob -result {design lv_group_fingers = 28 is outside 1 to 27 at lv_length 0.13 um*}

test device-range-lv-group-length {a longer thin-oxide gate takes fewer fingers in a group} -body {
    talload::device::check [dict replace $design lv_group_fingers 16 lv_length 0.5]
} -returnCodes error -match glob -result {design lv_group_fingers = 16 is outside 1 to 15 at lv_length 0.5 um*}

test device-range-lv-group-fraction {a fractional lv_group_fingers is refused} -body {
    talload::device::check [dict replace $design lv_group_fingers 16.5]
} -returnCodes error -match glob -result {design lv_group_fingers must be a whole number*}

test device-range-lv-group-zero {a thin-oxide group of no fingers is refused} -body {
    talload::device::check [dict replace $design lv_group_fingers 0]
} -returnCodes error -match glob -result {design lv_group_fingers must be above zero*}

test device-range-group {16 fingers at 0.45 um are accepted, 17 are refused} -body {
    talload::device::check [dict replace $design group_fingers 16]
    talload::device::check [dict replace $design group_fingers 17]
} -returnCodes error -match glob -result {design group_fingers = 17 is outside 1 to 16 at length 0.45 um*}

test device-range-group-length {a longer gate takes fewer fingers in a group} -body {
    talload::device::check [dict replace $design group_fingers 16 length 0.5]
} -returnCodes error -match glob -result {design group_fingers = 16 is outside 1 to 15 at length 0.5 um*}

test device-range-group-zero {a group of no fingers is refused} -body {
    talload::device::check [dict replace $design group_fingers 0]
} -returnCodes error -match glob -result {design group_fingers must be above zero*}

test device-range-missing {a missing design key is refused naming it} -body {
    talload::device::check [dict remove $design mim_side]
} -returnCodes error -result {design key mim_side is missing}

test device-range-before-run {an out-of-range design is refused before ngspice runs} -body {
    with_ngspice [file join $scratch absent ngspice] {
        talload::device::run [dict replace $design length 0.1] $network [file join $scratch range]
    }
} -returnCodes error -match glob -result {design length = 0.1 is outside 0.45 to 10.0 um*}

# table
test device-table-lv {the device table prints the threshold, the Ron x W at VBC and the thin-oxide unit} -body {
    set device [dict create vth_tt 0.5886 ron_w_vbc_tt 2380.4 \
        lv_ron_w_tt 690.87 lv_coss_per_um_group_tt 7.566e-16 lv_cgg_per_um_tt 1.538e-15 lv_vth_tt 0.3732]
    set lines [split [talload::device::table $device] \n]
    lmap line $lines {regsub -all {\s+} $line { }}
} -result {{thick-oxide unit (sg13_hv_nmos)} {quantity value unit} {Ron x W VBC tt 2380 ohm um} {Vth tt 0.5886 V} {} {thin-oxide unit (sg13_lv_nmos)} {quantity value unit} {Ron x W tt 690.9 ohm um} {Coss/W group tt 0.7566 fF/um} {C_GG/W tt 1.538 fF/um} {Vth tt 0.3732 V}}

test device-table-thick-only {a device result without thin-oxide figures prints no thin-oxide section} -body {
    string match *thin-oxide* [talload::device::table [dict create vth_tt 0.5886]]
} -result 0

# parser
set full_log {ron_w = 1.703179e+03
ron_w_fixed = 1.703412e+03
coss_per_um = 5.974080e-16
coss_per_um_group = 3.623588e-16
coss_0_per_um = 7.303364e-16
coss_peak_per_um = 5.178171e-16
coss_min_per_um = 5.178171e-16
coss_min_per_um_group = 3.016878e-16
cgg_off_per_um = 1.241924e-15
cgg_on_per_um = 2.408428e-15
cgg_per_um = 1.825176e-15
ron_w_vbc = 2.380393e+03
vth = 5.886055e-01
lv_ron_w = 6.908745e+02
lv_ron_w_fixed = 6.908745e+02
lv_coss_per_um = 8.837090e-16
lv_coss_per_um_group = 7.565942e-16
lv_coss_0_per_um = 1.010585e-15
lv_coss_peak_per_um = 7.903652e-16
lv_coss_min_per_um = 7.903652e-16
lv_coss_min_per_um_group = 6.810568e-16
lv_cgg_off_per_um = 1.239332e-15
lv_cgg_on_per_um = 1.836343e-15
lv_cgg_per_um = 1.537837e-15
lv_vth = 3.732044e-01
}

test device-parse-full {a complete log parses} -body {
    set figures [talload::device::parse [write_log full.log $full_log] $talload::device::figures]
    format %.1f [dict get $figures ron_w]
} -result 1703.2

test device-parse-missing-figure {a missing figure fails naming it} -body {
    set text [regsub -line {^cgg_per_um = .*$} $full_log {}]
    talload::device::parse [write_log missing.log $text] $talload::device::figures
} -returnCodes error -match glob -result {figure cgg_per_um is missing from *missing.log}

test device-parse-missing-lv {a log without a thin-oxide figure fails naming it} -body {
    set text [regsub -line {^lv_coss_per_um_group = .*$} $full_log {}]
    talload::device::parse [write_log missing_lv.log $text] $talload::device::figures
} -returnCodes error -match glob -result {figure lv_coss_per_um_group is missing from *missing_lv.log}

test device-parse-missing-vth {a log without a threshold fails naming it} -body {
    set text [regsub -line {^lv_vth = .*$} $full_log {}]
    talload::device::parse [write_log missing_vth.log $text] $talload::device::figures
} -returnCodes error -match glob -result {figure lv_vth is missing from *missing_vth.log}

test device-parse-garbled {a garbled number fails naming the figure} -body {
    set text [string map {1.703179e+03 1.7O3179e+03} $full_log]
    talload::device::parse [write_log garbled.log $text] $talload::device::figures
} -returnCodes error -match glob -result {figure ron_w in *garbled.log is not a number (got '1.7O3179e+03')}

test device-parse-zero {a zero figure fails} -body {
    set text [string map {5.974080e-16 0.000000e+00} $full_log]
    talload::device::parse [write_log zero.log $text] $talload::device::figures
} -returnCodes error -match glob -result {figure coss_per_um in *zero.log must be above zero*}

test device-parse-nan {a nan figure fails} -body {
    set text [string map {2.408428e-15 nan} $full_log]
    talload::device::parse [write_log nan.log $text] $talload::device::figures
} -returnCodes error -match glob -result {figure cgg_on_per_um in *nan.log is not a finite number*}

test device-parse-twice {a figure printed twice fails} -body {
    talload::device::parse [write_log twice.log "$full_log\nron_w = 1.8e3\n"] $talload::device::figures
} -returnCodes error -match glob -result {figure ron_w is printed twice in *twice.log}

test device-parse-missing-log {a missing log fails} -body {
    talload::device::parse [file join $scratch absent.log] $talload::device::figures
} -returnCodes error -match glob -result {ngspice log *absent.log is missing}

# ngspice runs
test device-nonzero-exit {a non-zero ngspice exit fails even with every figure printed} -body {
    set program [fake_ngspice exit3.sh "cat <<'EOF'\n${full_log}EOF\nexit 3"]
    with_ngspice $program {
        talload::device::characterise $design $network tt [file join $scratch exit3]
    }
} -returnCodes error -match glob -result {ngspice exited with status 3 on *unit.sp*}

test device-short-log {a run that prints part of the figures fails naming the first missing one} -body {
    set program [fake_ngspice short.sh "echo 'ron_w = 1.703179e+03'\nexit 0"]
    with_ngspice $program {
        talload::device::characterise $design $network tt [file join $scratch short]
    }
} -returnCodes error -match glob -result {figure ron_w_fixed is missing from *unit.log}

test device-stderr-error {an error on stderr fails although the exit status is 0} -body {
    set program [fake_ngspice stderr.sh "cat <<'EOF'\n${full_log}EOF\necho 'Error: no such vector i(vd)' >&2\nexit 0"]
    with_ngspice $program {
        talload::device::characterise $design $network tt [file join $scratch stderr]
    }
} -returnCodes error -match glob -result {ngspice reported a failure on *unit.sp: Error: no such vector i(vd)*}

test device-no-ngspice {a missing ngspice fails} -body {
    with_ngspice [file join $scratch absent ngspice] {
        talload::device::characterise $design $network tt [file join $scratch absent]
    }
} -returnCodes error -match glob -result {ngspice (*absent/ngspice) is not found*}

test device-stale-log {prepare removes the logs of an earlier run} -body {
    set folder [file join $scratch stale]
    file mkdir $folder
    write_log [file join stale unit.log] $full_log
    write_log [file join stale unit.stderr.log] "Error: old\n"
    write_log [file join stale keep.sp] "* kept\n"
    talload::device::prepare $folder ihp-sg13g2
    lsort [glob -tails -directory $folder *]
} -result {keep.sp}

test device-run-limit {runs past the limit are refused} -body {
    set saved $talload::device::run_limit
    set talload::device::run_limit $talload::device::runs
    try {
        talload::device::characterise $design $network tt [file join $scratch limit]
    } finally {
        set talload::device::run_limit $saved
    }
} -returnCodes error -match glob -result {run limit reached*}

test device-kit {the kit name nokit is refused} -body {
    talload::device::characterise [dict replace $design kit nokit] $network tt [file join $scratch nokit]
} -returnCodes error -match glob -result {kit 'nokit' is not supported*}

test device-corner {an unknown corner is refused} -body {
    talload::device::characterise $design $network hot [file join $scratch hot]
} -returnCodes error -match glob -result {corner 'hot' is not known*}

test device-network-key {a missing network key is refused naming it} -body {
    talload::device::characterise $design [dict remove $network vdd1] tt [file join $scratch nokey]
} -returnCodes error -result {network key vdd1 is missing}

test device-render-token {a template token without a value is refused} -body {
    set template [write_log token.sp "* token\nvd d 0 dc %vdd3%\n.end\n"]
    talload::device::render $template {vdd1 1.0}
} -returnCodes error -result {token.sp: %vdd3% has no value}

cleanupTests
