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

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set design [dict create name t kit ihp-sg13g2 f0 2.45e9 vdd1 1.0 \
    vds_peak_ratio 3.56 vgs_on 2.5 ron_fraction 0.05 finger_w 5.0 length 0.45 \
    group_fingers 16 mim_side 10.0]
set network [dict create f0 2.45e9 vdd1 1.0 re 22.67 cds 1.963e-12]

# one tt run shared by the deck tests
proc tt_figures {} {
    global design network scratch
    if {![info exists ::tt_figures]} {
        set ::tt_figures [talload::device::characterise $design $network tt [file join $scratch run]]
    }
    return $::tt_figures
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
    list [dict get $result finger_w] [expr {abs([dict get $result ron_check_deviation]) <= 0.02}]
} -result {1.2 1}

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
    set ss [talload::device::characterise $design $network ss [file join $scratch run]]
    set ff [talload::device::characterise $design $network ff [file join $scratch run]]
    set tt [tt_figures]
    expr {[dict get $ss ron_w] > [dict get $tt ron_w] && [dict get $tt ron_w] > [dict get $ff ron_w]}
} -result 1

test device-run-folder {each corner runs in its own folder with the kit's .spiceinit} -body {
    tt_figures
    set folder [file join $scratch run device tt]
    set in [open [file join $folder .spiceinit]]
    set init [read $in]
    close $in
    list [file exists [file join $folder unit.log]] [string match *psp103.osdi* $init] \
        [string match "*set num_threads=1*" $init] [string match "*set rndseed=*" $init]
} -result {1 1 1 1}

# written switch netlist against the padding figure
test device-written-coss {the drain capacitance of the written switch is Coss plus the padding within 3 %} -body {
    set written [file join $scratch written]
    set device [talload::device::run $design $network $written]
    set netlist [file join $written pa2g45_switch.spice]
    talload::netlist::write [file join $::root templates pa2g45_switch.spice] \
        [dict merge $design $network $device] $netlist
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
    set sized [expr {[dict get $device coss] + [dict get $device padding_drawn]}]
    if {![near $measured $sized 0.03]} {
        error [format "written netlist %.4g pF, Coss plus padding %.4g pF" \
            [expr {$measured * 1e12}] [expr {$sized * 1e12}]]
    }
    return ok
} -result ok

# pick
set figures [dict create]
foreach corner {tt ss ff} {
    dict set figures ron_w_$corner 1000.0
    dict set figures coss_per_um_group_$corner 0.5e-15
    dict set figures cgg_per_um_$corner 1.8e-15
}
# re 20 ohm and ron_fraction 0.05 give a 1 ohm target, one group is 80 um
set pick_network [dict create re 20.0 cds 2.0e-12]

test device-pick-exact {a width on a whole group is not rounded up} -body {
    set result [talload::device::pick $design $pick_network [dict replace $figures ron_w_ss 1600.0]]
    dict get $result groups
} -result 20

test device-pick-just-below {a width just below a group boundary rounds up to it} -body {
    set result [talload::device::pick $design $pick_network [dict replace $figures ron_w_ss 1599.9]]
    list [dict get $result groups] [dict get $result fingers] [dict get $result width]
} -result {20 320 1600.0}

test device-pick-just-above {a width just above a group boundary rounds up to the next} -body {
    set result [talload::device::pick $design $pick_network [dict replace $figures ron_w_ss 1600.1]]
    list [dict get $result groups] [dict get $result width]
} -result {21 1680.0}

test device-pick-worst-ss {the largest Ron x W sets the width, ss above tt} -body {
    set result [talload::device::pick $design $pick_network \
        [dict replace $figures ron_w_tt 1200.0 ron_w_ss 1600.0 ron_w_ff 800.0]]
    list [dict get $result ron_corner] [dict get $result width] [format %.3f [dict get $result ron]]
} -result {ss 1600.0 0.750}

test device-pick-worst-tt {the largest Ron x W sets the width, tt above ss} -body {
    set result [talload::device::pick $design $pick_network \
        [dict replace $figures ron_w_tt 1600.0 ron_w_ss 1200.0 ron_w_ff 800.0]]
    list [dict get $result ron_corner] [dict get $result width]
} -result {tt 1600.0}

test device-pick-worst-ff {the largest Ron x W sets the width, ff above both} -body {
    set result [talload::device::pick $design $pick_network \
        [dict replace $figures ron_w_tt 800.0 ron_w_ss 1200.0 ron_w_ff 1600.0]]
    list [dict get $result ron_corner] [dict get $result width]
} -result {ff 1600.0}

test device-pick-padding-tiny {a tiny positive padding is accepted with one MIM unit} -body {
    # 1600 um at 0.5 fF/um is 0.8 pF of Coss
    set result [talload::device::pick $design [dict create re 20.0 cds [expr {0.8e-12 * (1 + 1e-9)}]] \
        [dict replace $figures ron_w_ss 1600.0]]
    list [expr {[dict get $result padding] > 0}] [dict get $result mim_units]
} -result {1 1}

test device-pick-coss-equal {Coss equal to C_DS is refused naming the width} -body {
    talload::device::pick $design [dict create re 20.0 cds 0.8e-12] [dict replace $figures ron_w_ss 1600.0]
} -returnCodes error -match glob -result {width 1600 um: Coss 0.8 pF at tt is not below C_DS 0.8 pF}

test device-pick-coss-above {Coss just above C_DS is refused naming the width} -body {
    talload::device::pick $design [dict create re 20.0 cds [expr {0.8e-12 * (1 - 1e-9)}]] \
        [dict replace $figures ron_w_ss 1600.0]
} -returnCodes error -match glob -result {width 1600 um: Coss * pF at tt is not below C_DS*}

test device-pick-coss-ss {Coss above C_DS at ss alone is refused naming ss} -body {
    talload::device::pick $design [dict create re 20.0 cds 0.85e-12] \
        [dict replace $figures ron_w_ss 1600.0 coss_per_um_group_ss 0.55e-15]
} -returnCodes error -match glob -result {width 1600 um: Coss 0.88 pF at ss is not below C_DS 0.85 pF}

test device-pick-coss-ff {Coss above C_DS at ff alone is refused naming ff} -body {
    talload::device::pick $design [dict create re 20.0 cds 0.85e-12] \
        [dict replace $figures ron_w_ss 1600.0 coss_per_um_group_ff 0.55e-15]
} -returnCodes error -match glob -result {width 1600 um: Coss 0.88 pF at ff is not below C_DS 0.85 pF}

test device-pick-mim {padding of exactly three units takes three, a little more takes four} -body {
    # 10 um side: 1.5 fF/um2 * 100 um2 + 40 aF/um * 40 um = 151.6 fF
    set unit 151.6e-15
    set exact [talload::device::pick $design [dict create re 20.0 cds [expr {0.8e-12 + 3 * $unit}]] \
        [dict replace $figures ron_w_ss 1600.0]]
    set more [talload::device::pick $design [dict create re 20.0 cds [expr {0.8e-12 + 3.001 * $unit}]] \
        [dict replace $figures ron_w_ss 1600.0]]
    list [format %.4g [dict get $exact mim_unit]] [dict get $exact mim_units] [dict get $more mim_units]
} -result {1.516e-13 3 4}

test device-pick-mim-side {a padding between unit counts shrinks the side so the bank matches it} -body {
    set unit 151.6e-15
    set result [talload::device::pick $design [dict create re 20.0 cds [expr {0.8e-12 + 3.5 * $unit}]] \
        [dict replace $figures ron_w_ss 1600.0]]
    list [dict get $result mim_units] [dict get $result mim_side] \
        [expr {abs([dict get $result padding_drawn] / [dict get $result padding] - 1) < 0.005}]
} -result {4 9.35 1}

test device-pick-keys {the pick carries sizes, per-corner figures and the MIM count} -body {
    set result [talload::device::pick $design $pick_network [dict replace $figures ron_w_ss 1600.0]]
    set missing {}
    foreach key {finger_w length group_fingers groups fingers width ron ron_tt ron_ss ron_ff
            coss padding padding_drawn mim_side mim_unit mim_units ron_w_tt coss_per_um_group_tt
            cgg_per_um_tt ron_w_ss coss_per_um_group_ss cgg_per_um_ss ron_w_ff coss_per_um_group_ff
            cgg_per_um_ff} {
        if {![dict exists $result $key]} {
            lappend missing $key
        }
    }
    set missing
} -result {}

test device-pick-missing-figure {a missing corner figure is refused naming it} -body {
    talload::device::pick $design $pick_network [dict remove $figures ron_w_ff]
} -returnCodes error -result {figures key ron_w_ff is missing}

test device-pick-garbled {a garbled design value is refused naming it} -body {
    talload::device::pick [dict replace $design ron_fraction 0.o5] $pick_network $figures
} -returnCodes error -match glob -result {design ron_fraction is not a number*}

test device-pick-fraction-groups {a fractional group_fingers is refused} -body {
    talload::device::pick [dict replace $design group_fingers 16.5] $pick_network $figures
} -returnCodes error -match glob -result {design group_fingers must be a whole number*}

# design ranges
set count 0
foreach {key low high} {finger_w 1.2 10.0 length 0.45 10.0 vgs_on 1.0 3.3 vds_peak_ratio 3.0 4.0
        ron_fraction 0.01 0.2 mim_side 2.0 28.8} {
    foreach value [list [expr {$low * (1 - 1e-6)}] [expr {$high * (1 + 1e-6)}]] {
        test device-range-[incr count] "$key = $value is refused naming the key and the range" -body {
            talload::device::check [dict replace $design $key $value]
        } -returnCodes error -match glob -result "design $key = $value is outside $low to $high*"
    }
    # one finger a group, so that the longest gate stays within the tie distance
    test device-range-edges-$key "$key at $low and at $high is accepted" -body {
        talload::device::check [dict replace $design $key $low group_fingers 1]
        talload::device::check [dict replace $design $key $high group_fingers 1]
        return ok
    } -result ok
}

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
}

test device-parse-full {a complete log parses} -body {
    set figures [talload::device::parse [write_log full.log $full_log] $talload::device::figures]
    format %.1f [dict get $figures ron_w]
} -result 1703.2

test device-parse-missing-figure {a missing figure fails naming it} -body {
    set text [regsub -line {^cgg_per_um = .*$} $full_log {}]
    talload::device::parse [write_log missing.log $text] $talload::device::figures
} -returnCodes error -match glob -result {figure cgg_per_um is missing from *missing.log}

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
