package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sweep]
lappend auto_path [file join $root lib talload]
package require talload::core
package require talload::netlist
package require talload::sweep

# a run outside tests/all.tcl keeps its folders out of the source tree
if {[file normalize [configure -tmpdir]] eq [file normalize [pwd]]} {
    configure -tmpdir [file join $root build tests]
}
set scratch [file join [configure -tmpdir] sweep]
file delete -force $scratch
file mkdir $scratch

set design_file designs/pa2g45.tcl
set design [talload::core::read [file join $root $design_file]]
set device [talload::core::read [file join $cases device.tcl]]
set cascode {topology cascode re 5.8 hv_fraction 0.0962 lv_fraction 0.0452 gate_peak 1.4 vb1 0.35
    vbc 1.8 cgate_ratio 4 padding_ratio 0.415 c1_ratio 0.8}
set single {topology single re 5.8 hv_fraction 0.0962 gate_peak 1.4 vb1 0.5 padding_ratio 0.415 c1_ratio 0.8}
set stand_in [file join $cases failing ngspice]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        error "accepted: $message"
    }
    return $message
}

proc text_of {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc candidate {args} {
    global design device cascode
    talload::sweep::candidate $design $device [dict merge $cascode $args]
}

# every figure of every run, each well inside its bound
proc passing {topology} {
    set inside {main_pout_dbm 16.0 main_pae_pct 40.0 main_vds_peak_v 3.0 main_amam_err_db 0.3
        idle_decay 0.05 main_hv_vds_v 3.0 main_hv_vgs_v 2.5 main_hv_vgd_v 2.5 main_lv_stress_v 1.0
        stack_cap_pf 3.0}
    set figures [dict create]
    foreach run [dict keys $talload::sweep::runs] {
        foreach name [talload::sweep::names_for $topology $run] {
            set value 1.0
            if {[dict exists $inside $name]} {
                set value [dict get $inside $name]
            }
            dict set figures $run $name $value
        }
    }
    return $figures
}

proc failed {figures {topology cascode}} {
    dict keys [talload::sweep::judge $topology $figures 5e-12]
}

# point check
foreach {key low high past_low past_high} {
    re            1.0   22.7  0.99   22.71
    hv_fraction   0.005 0.5   0.0049 0.501
    lv_fraction   0.005 0.5   0.0049 0.501
    gate_peak     1.0   3.3   0.999  3.301
    vb1           0.1   1.0   0.099  1.001
    vbc           1.0   3.3   0.999  3.301
    cgate_ratio   0.5   100.0 0.499  100.01
    padding_ratio 0.0   1.0   -0.001 1.001
    c1_ratio      0.5   1.5   0.499  1.501
} {
    test sweep-check-$key-low "$key just under its range is refused by name" -body {
        string match "point $key = $past_low is outside $low to $high*" \
            [refusal {talload::sweep::check [dict replace $cascode $key $past_low]}]
    } -result 1
    test sweep-check-$key-high "$key just over its range is refused by name" -body {
        string match "point $key = $past_high is outside $low to $high*" \
            [refusal {talload::sweep::check [dict replace $cascode $key $past_high]}]
    } -result 1
    test sweep-check-$key-ends "$key at both ends of its range passes" -body {
        list [dict get [talload::sweep::check [dict replace $cascode $key $low]] $key] \
            [dict get [talload::sweep::check [dict replace $cascode $key $high]] $key]
    } -result [list $low $high]
}

test sweep-check-reason {the refusal carries the range's reason as written} -body {
    refusal {talload::sweep::check [dict replace $cascode re 0.99]}
} -result {point re = 0.99 is outside 1.0 to 22.7 ohm (from the largest design power down to the 60 mW network)}

test sweep-check-missing {a missing variable of the topology is refused by name} -body {
    list [refusal {talload::sweep::check [dict remove $cascode vbc]}] \
        [refusal {talload::sweep::check [dict remove $single padding_ratio]}] \
        [refusal {talload::sweep::check [dict remove $cascode topology]}]
} -result {{point key vbc is missing} {point key padding_ratio is missing} {point key topology is missing}}

test sweep-check-single {the single topology does not ask for the cascode variables} -body {
    dict get [talload::sweep::check $single] topology
} -result single

test sweep-check-topology {an unknown topology is refused by name} -body {
    refusal {talload::sweep::check [dict replace $cascode topology triple]}
} -result {point topology 'triple' is not known (known: single, cascode)}

test sweep-check-garbled {a garbled variable is refused by name} -body {
    refusal {talload::sweep::check [dict replace $cascode re 5.8ohm]}
} -result {point re is not a number (got '5.8ohm')}

# candidate sizes
foreach {label re hv_fraction lv_fraction} {
    example 5.8  0.0962 0.0452
    wide    10.0 0.02   0.01
    light   22.7 0.1    0.03
} {
    test sweep-candidate-cascode-$label "cascode at R_E $re: whole groups, the fewest that meet Ron at ss" -body {
        set sizes [dict get [candidate re $re hv_fraction $hv_fraction lv_fraction $lv_fraction] sizes]
        set result {}
        foreach {kind ron_w finger_w fraction} [list \
            lv [dict get $device lv_ron_w_ss] 2.0 $lv_fraction \
            hv [dict get $device ron_w_vbc_ss] 5.0 $hv_fraction] {
            set fingers [dict get $sizes ${kind}_fingers]
            set target [expr {$fraction * $re}]
            lappend result [expr {$fingers % 16}] \
                [expr {$ron_w / ($fingers * $finger_w) <= $target}] \
                [expr {$fingers == 16 || $ron_w / (($fingers - 16) * $finger_w) > $target}]
        }
        set result
    } -result {0 1 1 0 1 1}

    test sweep-candidate-single-$label "single at R_E $re: whole groups, the fewest that meet Ron at ss" -body {
        set values [dict replace $single re $re hv_fraction $hv_fraction]
        set fingers [dict get [talload::sweep::candidate $design $device $values] sizes hv_fingers]
        set ron_w [dict get $device ron_w_ss]
        set target [expr {$hv_fraction * $re}]
        list [expr {$fingers % 16}] [expr {$ron_w / ($fingers * 5.0) <= $target}] \
            [expr {$fingers == 16 || $ron_w / (($fingers - 16) * 5.0) > $target}]
    } -result {0 1 1}
}

test sweep-candidate-network {the network sits at the point's R_E with C1 scaled by c1_ratio} -body {
    set trimmed [dict get [candidate] network]
    set full [dict get [candidate c1_ratio 1.0] network]
    list [near [dict get $trimmed re] 5.8 1e-9] \
        [near [dict get $trimmed c1] [expr {0.8 * [dict get $full c1]}] 1e-9] \
        [near [dict get $trimmed cds] [dict get $full cds] 1e-12]
} -result {1 1 1}

test sweep-candidate-banks {gate capacitor and padding banks land within 1 % of their targets} -body {
    set candidate [candidate cgate_feed_r 10e3]
    set sizes [dict get $candidate sizes]
    set cgg [expr {[dict get $device cgg_per_um_tt] * 5.0 * [dict get $sizes hv_fingers]}]
    list [near [dict get $sizes cgate] [expr {4.0 * $cgg}] 0.01] \
        [near [dict get $sizes padding_drawn] [expr {0.415 * [dict get $candidate cds]}] 0.01] \
        [dict get $candidate cell main_rfeed_w] [dict get $candidate cell main_rfeed_l]
} -result {1 1 0.500 3.676}

# gate feed: 10 kohm from 20 C_GG up, three periods below
test sweep-feed-full {at 20 C_GG the feed is 10 kohm of 0.5 um by 3.676 um} -body {
    set candidate [candidate cgate_ratio 20]
    list [dict get $candidate sizes cgate_feed_r] [dict get $candidate cell main_rfeed_w] \
        [dict get $candidate cell main_rfeed_l]
} -result {10000.0 0.500 3.676}

test sweep-feed-below {at 4 C_GG the time constant is three periods, 0.5 um long} -body {
    set candidate [candidate]
    set sizes [dict get $candidate sizes]
    set tau [expr {[dict get $sizes cgate_feed_r] * [dict get $sizes cgate] * 2.45e9}]
    set width [dict get $candidate cell main_rfeed_w]
    list [near $tau 3.0 1e-9] [dict get $candidate cell main_rfeed_l] \
        [near [expr {1360.0 * 0.5 / $width}] [dict get $sizes cgate_feed_r] 1e-3]
} -result {1 0.500 1}

test sweep-feed-just-under-20 {19.9 C_GG takes the three-period feed, not 10 kohm} -body {
    set sizes [dict get [candidate cgate_ratio 19.9] sizes]
    expr {[dict get $sizes cgate_feed_r] < 100.0}
} -result 1

test sweep-feed-stated {a stated feed resistor is taken as given} -body {
    dict get [candidate cgate_ratio 1 cgate_feed_r 10e3] sizes cgate_feed_r
} -result 10000.0

test sweep-feed-impedance {a feed under ten times the capacitor's impedance at f0 is refused} -body {
    candidate cgate_ratio 20 cgate_feed_r 1.0
} -returnCodes error -match glob -result {gate feed 1 ohm is not 10 times the gate capacitor's * ohm at f0}

test sweep-feed-range {a stated feed resistor out of range or garbled is refused by name} -body {
    list [catch {candidate cgate_feed_r 2e5} one] $one [catch {candidate cgate_feed_r 10k} two] $two
} -match glob -result {1 {point cgate_feed_r = 200000 ohm is outside 1 to 100000 ohm} 1 {*cgate_feed_r*}}

test sweep-candidate-render {a cascode cell renders the main template in full} -body {
    set text [talload::netlist::render [file join $root templates pa2g45_main.spice] [dict get [candidate] cell]]
    list [regexp -all {(?m)^\.subckt pa2g45_main } $text] [string first "\$\{" $text] \
        [regexp -all {(?m)^XC2 main_drain vss cap_cmim } $text]
} -result {1 -1 1}

test sweep-candidate-no-padding {no padding leaves no padding line and no unset token} -body {
    set text [talload::netlist::render [file join $root templates pa2g45_main.spice] \
        [dict get [candidate padding_ratio 0.0] cell]]
    list [string first "\$\{" $text] [regexp {(?m)^XC2 } $text]
} -result {-1 0}

test sweep-candidate-single-render {a single cell renders the switch template in full} -body {
    set candidate [talload::sweep::candidate $design $device $single]
    set text [talload::netlist::render [file join $root templates [dict get $candidate template]] \
        [dict get $candidate cell]]
    list [dict get $candidate template] [string first "\$\{" $text] [dict get $candidate parts cascode] \
        [dict get $candidate dut]
} -result {pa2g45_switch.spice -1 0 {Xdut main_gate main_drain vss pa2g45_switch}}

test sweep-candidate-parts {a cascode stage's parts carry its bias and cell line} -body {
    set parts [dict get [candidate] parts]
    list [dict get $parts cascode] [dict get $parts vbc] [dict get [candidate] dut]
} -result {1 1.8 {Xdut main_gate main_bias main_drain vss pa2g45_main}}

test sweep-candidate-feed-wire {R_E 4.5 needs a feed wire below the bond-wire reach and is refused} -body {
    string match "feed wire for L * less the downbonds: *" [refusal {candidate re 4.5}]
} -result 1

test sweep-static-bias {vb1 just under the thin-oxide threshold passes, just over fails} -body {
    set vth [dict get $device lv_vth_tt]
    list [talload::sweep::static [candidate vb1 [expr {$vth - 1e-4}]]] \
        [llength [talload::sweep::static [candidate vb1 [expr {$vth + 1e-4}]]]]
} -result {{} 1}

# worst figure of a bound
test sweep-worst-min {min picks the least in either order} -body {
    lmap order {{a 16.2 b 15.9} {a 15.9 b 16.2}} {
        talload::sweep::worst [dict create a [dict create f [dict get $order a]] b [dict create f [dict get $order b]]] \
            min {a f b f}
    }
} -result {15.9 15.9}

test sweep-worst-max {max picks the greatest in either order} -body {
    lmap order {{a 3.2 b 3.5} {a 3.5 b 3.2}} {
        talload::sweep::worst [dict create a [dict create f [dict get $order a]] b [dict create f [dict get $order b]]] \
            max {a f b f}
    }
} -result {3.5 3.5}

test sweep-worst-missing {a missing figure is named by run and name} -body {
    refusal {talload::sweep::worst {a {f 1.0}} max {a f b f}}
} -result {b f}

test sweep-worst-garbled {a figure that is not a number is refused} -body {
    list [refusal {talload::sweep::worst {a {f 1.0} b {f 3.2V}} max {a f b f}}] \
        [refusal {talload::sweep::worst {a {f nan}} max {a f}}]
} -result {{b f is not a number (got '3.2V')} {a f is not a finite number (got 'nan')}}

# bounds, each figure at its limit and just past it
set limits {
    pout      min   15.5 15.499 {main_tt_1.0 main_pout_dbm main_slow_hot_1.0 main_pout_dbm main_fast_cold_1.0 main_pout_dbm}
    pae       min   35.0 34.999 {main_tt_1.0 main_pae_pct main_slow_hot_1.0 main_pae_pct main_fast_cold_1.0 main_pae_pct}
    vds_peak  max   3.45 3.451  {main_tt_1.1 main_vds_peak_v main_slow_hot_1.1 main_vds_peak_v main_fast_cold_1.1 main_vds_peak_v}
    amam      max   0.7  0.701  {amam_tt main_amam_err_db amam_slow_hot main_amam_err_db amam_fast_cold main_amam_err_db}
    idle      below 0.0999 0.1  {idle_tt_1.0 idle_decay idle_tt_1.1 idle_decay idle_slow_hot_1.0 idle_decay
                                 idle_slow_hot_1.1 idle_decay idle_fast_cold_1.0 idle_decay idle_fast_cold_1.1 idle_decay}
    hv_vds    max   3.45 3.451  {main_tt_1.1 main_hv_vds_v main_slow_hot_1.1 main_hv_vds_v main_fast_cold_1.1 main_hv_vds_v}
    hv_vgs    max   3.1  3.101  {main_tt_1.1 main_hv_vgs_v main_slow_hot_1.1 main_hv_vgs_v main_fast_cold_1.1 main_hv_vgs_v}
    hv_vgd    max   3.3  3.301  {main_tt_1.1 main_hv_vgd_v main_slow_hot_1.1 main_hv_vgd_v main_fast_cold_1.1 main_hv_vgd_v}
    lv_stress max   1.5  1.501  {main_tt_1.1 main_lv_stress_v main_slow_hot_1.1 main_lv_stress_v main_fast_cold_1.1 main_lv_stress_v}
}

test sweep-judge-passing {figures inside every bound fail none} -body {
    list [failed [passing cascode]] [failed [passing single] single]
} -result {{} {}}

foreach {bound sense inside past pairs} $limits {
    test sweep-judge-$bound-inside "$bound at $inside in every run passes" -body {
        set figures [passing cascode]
        foreach {run name} $pairs {
            dict set figures $run $name $inside
        }
        failed $figures
    } -result {}

    foreach {run name} $pairs {
        test sweep-judge-$bound-past-$run "$bound at $past in $run alone fails that bound only" -body {
            set figures [passing cascode]
            foreach {other other_name} $pairs {
                dict set figures $other $other_name $inside
            }
            dict set figures $run $name $past
            failed $figures
        } -result $bound

        test sweep-judge-$bound-missing-$run "$bound without $run $name fails by name" -body {
            set figures [passing cascode]
            dict unset figures $run $name
            talload::sweep::judge cascode $figures 5e-12
        } -result [list $bound "no figure ($run $name)"]
    }
}

test sweep-judge-stack-equal {a stack capacitance equal to C_DS fails} -body {
    set cds 4.1e-12
    set figures [passing cascode]
    dict set figures stack_tt stack_cap_pf [expr {$cds * 1e12}]
    dict keys [talload::sweep::judge cascode $figures $cds]
} -result stack_cap

test sweep-judge-stack-ends {a stack capacitance just under C_DS passes, just over fails} -body {
    lmap stack {4.999 5.001} {
        set figures [passing cascode]
        dict set figures stack_tt stack_cap_pf $stack
        failed $figures
    }
} -result {{} stack_cap}

test sweep-judge-stack-missing {a missing stack capacitance fails by name} -body {
    set figures [passing cascode]
    dict unset figures stack_tt
    talload::sweep::judge cascode $figures 5e-12
} -result {stack_cap {no figure (stack_tt stack_cap_pf)}}

test sweep-judge-amam-orders {the worse AM-AM error counts in either order} -body {
    lmap order {{0.5 0.8} {0.8 0.5}} {
        set figures [passing cascode]
        dict set figures amam_tt main_amam_err_db [lindex $order 0]
        dict set figures amam_slow_hot main_amam_err_db [lindex $order 1]
        talload::sweep::judge cascode $figures 5e-12
    }
} -result {{amam {0.8 dB against <= 0.7}} {amam {0.8 dB against <= 0.7}}}

test sweep-judge-vgd-orders {the greatest gate-drain stress of three runs counts in every order} -body {
    set runs {main_tt_1.1 main_slow_hot_1.1 main_fast_cold_1.1}
    lmap order {{3.2 3.4 3.0} {3.4 3.0 3.2} {3.0 3.2 3.4} {3.0 3.4 3.2}} {
        set figures [passing cascode]
        foreach run $runs value $order {
            dict set figures $run main_hv_vgd_v $value
        }
        talload::sweep::judge cascode $figures 5e-12
    }
} -result [lrepeat 4 {hv_vgd {3.4 V against <= 3.3}}]

test sweep-judge-idle-orders {the slowest idle decay of six runs counts wherever it sits} -body {
    set runs {idle_tt_1.0 idle_tt_1.1 idle_slow_hot_1.0 idle_slow_hot_1.1 idle_fast_cold_1.0 idle_fast_cold_1.1}
    lmap slow $runs {
        set figures [passing cascode]
        dict set figures $slow idle_decay 0.25
        talload::sweep::judge cascode $figures 5e-12
    }
} -result [lrepeat 6 {idle {0.25 against < 0.1}}]

test sweep-judge-single-stress {lv_stress is not judged for the single switch, present or not} -body {
    set figures [passing single]
    set absent [failed $figures single]
    dict set figures main_tt_1.1 main_lv_stress_v 5.0
    list $absent [failed $figures single] [failed $figures cascode]
} -result {{} {} lv_stress}

test sweep-judge-garbled {garbled figures fail their bounds} -body {
    set figures [passing cascode]
    dict set figures main_slow_hot_1.0 main_pout_dbm 16.0dBm
    dict set figures stack_tt stack_cap_pf inf
    talload::sweep::judge cascode $figures 5e-12
} -result {pout {no figure (main_slow_hot_1.0 main_pout_dbm is not a number (got '16.0dBm'))} stack_cap {no figure (stack_tt stack_cap_pf is not a finite number (got 'inf'))}}

test sweep-bounds-corners {every bound holds at every corner, at 1.0 V or at 1.1 V as its row} -body {
    set result {}
    foreach {name sense limit unit pairs} $talload::sweep::bounds {
        set supplies {}
        set corners {}
        foreach {run figure} $pairs {
            lassign [dict get $talload::sweep::runs $run] bench corner vdd
            lappend corners $corner
            lappend supplies $vdd
        }
        lappend result $name [lsort -unique $corners] [lsort -unique $supplies]
    }
    set result
} -result {pout {fast_cold slow_hot tt} 1.0 pae {fast_cold slow_hot tt} 1.0 vds_peak {fast_cold slow_hot tt} 1.1 amam {fast_cold slow_hot tt} 1.0 idle {fast_cold slow_hot tt} {1.0 1.1} hv_vds {fast_cold slow_hot tt} 1.1 hv_vgs {fast_cold slow_hot tt} 1.1 hv_vgd {fast_cold slow_hot tt} 1.1 lv_stress {fast_cold slow_hot tt} 1.1}

test sweep-runs-supply {every run is at the corner and supply that its name gives} -body {
    set wrong {}
    dict for {run spec} $talload::sweep::runs {
        lassign $spec bench corner vdd
        if {![regexp {^(main|stack|amam|idle)_(tt|slow_hot|fast_cold)(?:_(1\.0|1\.1))?$} $run -> kind named supply]} {
            lappend wrong "$run: name not read"
            continue
        }
        if {$supply eq ""} {
            set supply 1.0
        }
        set benches {main main stack stack_cap amam main_amam idle idle}
        if {$bench ne [dict get $benches $kind] || $corner ne $named || $vdd != $supply} {
            lappend wrong "$run: $spec"
        }
    }
    list [dict size $talload::sweep::runs] $wrong
} -result {16 {}}

# worst corner of one bound differs from that of another
test sweep-judge-corner-orders {pout and pae are each judged by their own worst corner, in either order} -body {
    set runs {main_tt_1.0 main_slow_hot_1.0 main_fast_cold_1.0}
    lmap order {{{16.2 15.8 15.4} {34.8 40.0 37.0}} {{15.4 15.8 16.2} {37.0 40.0 34.8}}} {
        lassign $order pouts paes
        set figures [passing cascode]
        foreach run $runs pout $pouts pae $paes {
            dict set figures $run main_pout_dbm $pout
            dict set figures $run main_pae_pct $pae
        }
        talload::sweep::judge cascode $figures 5e-12
    }
} -result [lrepeat 2 {pout {15.4 dBm against >= 15.5} pae {34.8 % against >= 35}}]

test sweep-judge-fast-cold-only {a point that meets every bound but AM-AM at fast_cold fails that bound} -body {
    set figures [passing cascode]
    dict set figures amam_tt main_amam_err_db 0.69
    dict set figures amam_slow_hot main_amam_err_db 0.43
    dict set figures amam_fast_cold main_amam_err_db 0.876
    talload::sweep::judge cascode $figures 5e-12
} -result {amam {0.876 dB against <= 0.7}}

test sweep-judge-done {with the runs done given, bounds of other runs wait and bad figures elsewhere are not read} -body {
    set figures [passing cascode]
    dict set figures main_slow_hot_1.0 main_pae_pct 20.0
    dict set figures stack_tt stack_cap_pf 9.0
    set early {}
    foreach run {main_tt_1.0 stack_tt} {
        dict set early $run [dict get $figures $run]
    }
    list [talload::sweep::judge cascode $early 5e-12 {main_tt_1.0}] \
        [dict keys [talload::sweep::judge cascode $figures 5e-12 {main_tt_1.0 main_slow_hot_1.0 stack_tt}]] \
        [talload::sweep::judge cascode [dict remove $figures main_tt_1.0] 5e-12 {main_tt_1.0}]
} -result {{} {pae stack_cap} {pout {no figure (main_tt_1.0 main_pout_dbm)} pae {no figure (main_tt_1.0 main_pae_pct)}}}

test sweep-pae-worst {the least PAE of the 1.0 V corners in either order} -body {
    lmap order {{41.0 36.5 39.0} {36.5 39.0 41.0}} {
        set figures [dict create]
        foreach run {main_tt_1.0 main_slow_hot_1.0 main_fast_cold_1.0} value $order {
            dict set figures $run main_pae_pct $value
        }
        talload::sweep::pae_worst $figures
    }
} -result {36.5 36.5}

# choice among points
proc point {id fails pae {finished 1} {failure ""}} {
    dict create id $id finished $finished fails $fails pae_worst $pae failure $failure
}

proc chosen {points} {
    dict get [talload::sweep::choose $points] id
}

foreach {label summary first second expected} {
    passing-over-pae "a passing point beats a failing one of higher PAE"
        {1.002 {} 36.0} {1.001 {amam {0.8 dB against <= 0.7}} 50.0} 1.002
    fewer-fails "one failed bound beats two at any PAE"
        {1.001 {amam x idle y} 60.0} {1.002 {pae z} 30.0} 1.002
    pae-tie "equal failed bounds go to the higher PAE"
        {1.001 {idle y} 40.0} {1.002 {amam x} 40.5} 1.002
    id-tie "equal failed bounds and PAE go to the lower id"
        {1.002 {} 40.0} {1.001 {} 40.0} 1.001
    unfinished "an unfinished point is never chosen"
        {1.001 {} 60.0 0} {1.002 {a 1 b 2 c 3} 10.0} 1.002
} {
    test sweep-choose-$label-forward "$summary, in list order" -body {
        chosen [list [point {*}$first] [point {*}$second]]
    } -result $expected
    test sweep-choose-$label-reverse "$summary, in reverse order" -body {
        chosen [list [point {*}$second] [point {*}$first]]
    } -result $expected
}

# ids compare by attempt and then index, each as a number, so attempt 2 sorts ahead of attempt 10
test sweep-choose-attempt-tie {equal points of attempts 2 and 10 go to attempt 2} -body {
    list [chosen [list [point 2.001 {} 40.0] [point 10.001 {} 40.0]]] \
        [chosen [list [point 10.001 {} 40.0] [point 2.001 {} 40.0]]]
} -result {2.001 2.001}

test sweep-rank-order {three points rank by fails, then PAE, then id} -body {
    lmap point [talload::sweep::rank [list [point 1.003 {} 38.0] [point 1.001 {pae x} 45.0] \
        [point 1.002 {} 41.0]]] {dict get $point id}
} -result {1.002 1.003 1.001}

test sweep-choose-none-finished {with no finished point the first failure is named} -body {
    refusal {talload::sweep::choose [list [point 1.001 {} -1e9 0 {main_tt_1.0: ngspice exited with status 1}] \
        [point 1.002 {} -1e9 0] [point 1.003 {} -1e9 0 {stack_tt: figure stack_cap_pf is missing}]]}
} -result {no point finished every run; 2 failed, first 1.001: main_tt_1.0: ngspice exited with status 1}

test sweep-choose-nothing {no points, or none with a failure text, are refused} -body {
    list [refusal {talload::sweep::choose {}}] [refusal {talload::sweep::choose [list [point 1.001 {} 40.0 0]]}]
} -result {{no point finished every run} {no point finished every run}}

# log parsing
test sweep-parse {name = number lines are read, other lines passed over} -body {
    talload::sweep::parse [file join $cases logs good.out] {main_pout_dbm main_pae_pct main_vds_peak_v}
} -result {main_pout_dbm 16.1234 main_pae_pct 42.1 main_vds_peak_v 3.2}

test sweep-parse-missing-log {a missing log is refused} -body {
    refusal {talload::sweep::parse [file join $scratch absent.out] main_pout_dbm}
} -match glob -result {ngspice log */absent.out is missing}

test sweep-parse-missing-name {a figure the log does not print is refused by name} -body {
    refusal {talload::sweep::parse [file join $cases logs good.out] {main_pout_dbm main_de_pct}}
} -match glob -result {figure main_de_pct is missing from */good.out}

test sweep-parse-twice {a figure printed twice is refused} -body {
    refusal {talload::sweep::parse [file join $cases logs twice.out] {main_pout_dbm main_pae_pct}}
} -match glob -result {figure main_pout_dbm is printed twice in */twice.out}

test sweep-parse-garbled {nan and a number with a unit are refused} -body {
    list [refusal {talload::sweep::parse [file join $cases logs garbled.out] {main_pout_dbm main_pae_pct}}] \
        [refusal {talload::sweep::parse [file join $cases logs unit.out] {main_pout_dbm main_pae_pct}}]
} -match glob -result {{figure main_pae_pct in */garbled.out is not a finite number (got 'nan')} {figure main_pout_dbm in */unit.out is not a number (got '16.1dBm')}}

# bench decks
proc deck_lines {bench corner vdd} {
    split [talload::sweep::deck $bench $corner $vdd ihp-sg13g2] \n
}

foreach {corner mos res cap temp} {
    tt        mos_tt res_typ cap_typ 27
    slow_hot  mos_ss res_wcs cap_wcs 85
    fast_cold mos_ff res_bcs cap_bcs -40
} {
    test sweep-deck-$corner "the $corner models and temperature follow the title" -body {
        set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
        set lines [deck_lines main $corner 1.1]
        list [expr {[lindex $lines 0] eq [lindex [split [text_of [file join $root benches main.sp]] \n] 0]}] \
            [expr {[lrange $lines 1 5] eq [list \
                ".lib [file join $models cornerMOSlv.lib] $mos" \
                ".lib [file join $models cornerMOShv.lib] $mos" \
                ".lib [file join $models cornerRES.lib] $res" \
                ".lib [file join $models cornerCAP.lib] $cap" \
                ".temp $temp"]}] \
            [llength [lsearch -all -regexp $lines {(?i)^\.lib\s}]]
    } -result {1 1 4}

    test sweep-deck-$corner-sections "the $corner sections are defined in the kit's corner libraries" -body {
        set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
        lmap {file section} [list cornerMOSlv.lib $mos cornerMOShv.lib $mos cornerRES.lib $res cornerCAP.lib $cap] {
            regexp -nocase -line "^\\.lib\\s+$section\\s*$" [text_of [file join $models $file]]
        }
    } -result {1 1 1 1}
}

test sweep-deck-includes {cell and parts come from the run folder, other includes are absolute} -body {
    set includes [lsearch -all -inline -regexp [deck_lines main tt 1.0] {(?i)^\.include\s}]
    list [lsearch -inline -all $includes {.include cell.spice}] [lsearch -inline -all $includes {.include parts.spice}] \
        [expr {".include [file join $root benches main_stage.cir]" in $includes}] \
        [expr {".include [file join $root models inductor.spice]" in $includes}] \
        [lsearch -all -inline $includes *build/*]
} -result {{{.include cell.spice}} {{.include parts.spice}} 0 1 {}}

test sweep-deck-stage-inlined {the stage part is inlined with the point's cell in place of the switch} -body {
    set instance "Xdut main_gate main_bias main_drain vss pa2g45_main"
    set lines [split [talload::sweep::deck main tt 1.0 ihp-sg13g2 $instance] \n]
    list [llength [lsearch -all -exact $lines "* benches/main_stage.cir"]] \
        [llength [lsearch -all -exact $lines $instance]] \
        [llength [lsearch -all -regexp $lines {^Xdut .* pa2g45_switch}]]
} -result {1 1 0}

test sweep-deck-stack-swap {the stack bench's own instance is swapped too} -body {
    set instance "Xdut main_gate main_bias main_drain vss pa2g45_main"
    set lines [split [talload::sweep::deck stack_cap tt 1.0 ihp-sg13g2 $instance] \n]
    list [llength [lsearch -all -exact $lines $instance]] [llength [lsearch -all -regexp $lines {pa2g45_switch\s*$}]]
} -result {1 0}

test sweep-deck-no-instance {a bench without the switch cell's instance is refused for a point's cell} -setup {
    set saved $talload::sweep::root
    set talload::sweep::root [file join $cases root]
} -body {
    refusal {talload::sweep::deck noinstance tt 1.0 ihp-sg13g2 "Xdut main_gate main_bias main_drain vss pa2g45_main"}
} -cleanup {
    set talload::sweep::root $saved
} -match glob -result {bench */root/benches/noinstance.sp has no instance of the switch cell *}

foreach bench {main main_amam idle stack_cap} {
    test sweep-deck-vdd-$bench "$bench takes the run's supply, once" -body {
        lmap vdd {1.0 1.1} {
            lsearch -all -inline -regexp [deck_lines $bench slow_hot $vdd] {(?i)^\.param\s+vdd\s*=}
        }
    } -result {{{.param vdd=1.0}} {{.param vdd=1.1}}}
}

test sweep-deck-corner {an unknown corner is refused} -body {
    refusal {talload::sweep::deck main typical 1.0 ihp-sg13g2}
} -result {corner 'typical' is not known (known: tt, slow_hot, fast_cold)}

test sweep-deck-bench {a missing bench is refused} -body {
    refusal {talload::sweep::deck nobench tt 1.0 ihp-sg13g2}
} -match glob -result {bench */benches/nobench.sp is missing}

test sweep-deck-no-vdd {a bench without .param vdd is refused} -setup {
    set saved $talload::sweep::root
    set talload::sweep::root [file join $cases root]
} -body {
    refusal {talload::sweep::deck novdd tt 1.0 ihp-sg13g2}
} -cleanup {
    set talload::sweep::root $saved
} -match glob -result {bench */root/benches/novdd.sp sets no .param vdd}

# run folders
test sweep-prepare {the stack run drops the padding, the main run keeps it} -body {
    set point [dict create candidate [candidate]]
    set result {}
    foreach run {stack_tt main_tt_1.0} {
        set folder [file join $scratch prepare $run]
        talload::sweep::prepare $folder $point $run ihp-sg13g2
        lappend result [regexp {(?m)^XC2 } [text_of [file join $folder cell.spice]]] \
            [regexp {(?m)^set num_threads=1$} [text_of [file join $folder .spiceinit]]] \
            [file exists [file join $folder run.sp]]
    }
    set result
} -result {0 1 1 1 1 1}

# stack capacitance on an ideal capacitor
proc stack_run {cell} {
    global scratch cases root env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not found"
    }
    set folder [file join $scratch stack [file rootname $cell]]
    file delete -force $folder
    talload::device::prepare $folder ihp-sg13g2
    file copy [file join $cases $cell] [file join $folder cell.spice]
    set out [open [file join $folder parts.spice] w]
    puts $out [talload::netlist::render [file join $root templates pa2g45_parts.spice] [dict get [candidate] parts]]
    close $out
    set out [open [file join $folder run.sp] w]
    puts $out [talload::sweep::deck stack_cap tt 1.0 ihp-sg13g2 "Xdut main_gate main_bias main_drain vss pa2g45_main"]
    close $out

    set here [pwd]
    cd $folder
    try {
        set env(OMP_NUM_THREADS) 1
        set env(PDK) ihp-sg13g2
        exec {*}[auto_execok ngspice] -b run.sp > run.log 2> run.stderr.log
    } finally {
        cd $here
    }
    dict get [talload::sweep::parse [file join $folder run.log] stack_cap_pf] stack_cap_pf
}

test sweep-stack-5p {the stack bench reads 5 pF on an ideal 5 pF capacitor} -body {
    near [stack_run stack_5p.spice] 5.0 0.005
} -result 1

test sweep-stack-10p {the stack bench reads 10 pF on an ideal 10 pF capacitor} -body {
    near [stack_run stack_10p.spice] 10.0 0.005
} -result 1

# sweep runs against a stand-in that fails every run
set grid [talload::core::read [file join $cases one_point.tcl]]

test sweep-run-limit {a limit of one run stops a point that needs two before any run} -setup {
    set saved $talload::sweep::ngspice
    set talload::sweep::ngspice $stand_in
    set folder [file join $scratch limit]
    file delete -force $folder
} -body {
    list [refusal {talload::sweep::run $design $device $grid $folder 1 1}] \
        [llength [glob -nocomplain -directory $folder -- */*/run.log]]
} -cleanup {
    set talload::sweep::ngspice $saved
} -output * -match glob \
    -result {{run limit of 1 reached: attempt 1 stage 1 needs 2 runs after 0; raise the limit or narrow the grid} 0}

test sweep-run-limit-met {a limit of two runs lets the first stage run} -setup {
    set saved $talload::sweep::ngspice
    set talload::sweep::ngspice $stand_in
    set folder [file join $scratch limit_met]
    file delete -force $folder
} -body {
    set result [talload::sweep::run $design $device $grid $folder 1 2]
    set point [lindex [dict get $result points] 0]
    list [dict get $result runs] [dict get $point finished] \
        [string match "main_tt_1.0: ngspice exited with status 1 (log *)" [dict get $point failure]] \
        [llength [glob -nocomplain -directory $folder -- */*/run.log]]
} -cleanup {
    set talload::sweep::ngspice $saved
} -output * -match glob -result {2 0 1 2}

test sweep-run-workers {no workers is refused} -body {
    refusal {talload::sweep::run $design $device $grid [file join $scratch workers] 0 10}
} -result {sweep workers must be a whole number above zero (got 0)}

test sweep-run-no-ngspice {a missing simulator is refused} -setup {
    set saved $talload::sweep::ngspice
    set talload::sweep::ngspice [file join $scratch absent ngspice]
} -body {
    refusal {talload::sweep::run $design $device $grid [file join $scratch absent_run] 1 2}
} -cleanup {
    set talload::sweep::ngspice $saved
} -output * -match glob -result {ngspice (*/absent/ngspice) is not found}

# command on a copy of the project, which it writes into
proc project_copy {} {
    global root scratch cases
    set copy [file join $scratch project]
    file delete -force $copy
    file mkdir $copy
    foreach folder {bin lib benches templates models designs doc} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    file mkdir [file join $copy build pa2g45]
    file copy [file join $cases device.tcl] [file join $copy build pa2g45 device.tcl]

    # the committed table would hide a table written or not written by the test
    file delete [file join $copy doc main_stage_sweep.md]
    return $copy
}

test sweep-cli-all-fail-old-point {a sweep where every run fails leaves no earlier point beside its table} -setup {
    set copy [project_copy]
    set point_file [file join $copy designs pa2g45.point.tcl]
    set saved_path $env(PATH)
    set env(PATH) [file join $cases failing]:$env(PATH)
} -body {
    set before [file exists $point_file]
    set failed [catch {
        exec tclsh [file join $copy bin talload] sweep [file join $copy designs pa2g45.tcl] -workers 1 -runs 4 \
            -grid [file join $cases one_point.tcl] -build [file join $copy build pa2g45] 2>@1
    } message]
    list $before $failed [file exists $point_file]
} -cleanup {
    set env(PATH) $saved_path
} -result {1 1 0}

test sweep-cli-all-fail {a sweep where every run fails names the failure and writes no point} -setup {
    set copy [project_copy]
    set point_file [file join $copy designs pa2g45.point.tcl]
    file delete $point_file
    set saved_path $env(PATH)
    set env(PATH) [file join $cases failing]:$env(PATH)
} -body {
    set failed [catch {
        exec tclsh [file join $copy bin talload] sweep [file join $copy designs pa2g45.tcl] -workers 1 -runs 4 \
            -grid [file join $cases one_point.tcl] -build [file join $copy build pa2g45] 2>@1
    } message]
    set stderr_log [file join $copy build pa2g45 sweep 1.001 main_tt_1.0 run.stderr.log]
    list $failed \
        [string match "*talload sweep: no point is written: no point finished every run; 1 failed, first 1.001: main_tt_1.0: ngspice exited with status 1 (log *)*" $message] \
        [file exists $point_file] \
        [string match "*stand-in ngspice*" [text_of $stderr_log]] \
        [string match "*No point was chosen.*" [text_of [file join $copy doc main_stage_sweep.md]]]
} -cleanup {
    set env(PATH) $saved_path
} -result {1 1 0 1 1}

test sweep-cli-workers {the sweep command wants the number of workers} -body {
    set copy [project_copy]
    list [catch {exec tclsh [file join $copy bin talload] sweep -runs 4 -build [file join $copy build pa2g45] 2>@1} message] \
        [lindex [split $message \n] 0] [file exists [file join $copy doc main_stage_sweep.md]]
} -result {1 {talload sweep: -workers is not given} 0}

# point files
proc finished {values figures} {
    global design device
    dict create id 1.004 attempt 1 topology [dict get $values topology] values $values figures $figures \
        fails {} failure "" finished 1 stage 3 pae_worst 40.0 \
        candidate [talload::sweep::candidate $design $device $values]
}

proc round_figures {topology} {
    set figures [passing $topology]
    foreach run {idle_tt_1.0 idle_tt_1.1 idle_slow_hot_1.0 idle_slow_hot_1.1 idle_fast_cold_1.0 idle_fast_cold_1.1} \
        value {0.01 0.02 0.07 0.03 0.04 0.05} {
        dict set figures $run idle_decay $value
    }
    foreach run {main_tt_1.1 main_slow_hot_1.1 main_fast_cold_1.1} value {2.9 3.1 3.0} {
        dict set figures $run main_hv_vgd_v $value
    }
    return $figures
}

# score by stage
proc stage_figures {stage} {
    set figures [passing cascode]
    set kept [dict create]
    foreach run [concat {*}[lrange $talload::sweep::stages 0 $stage]] {
        dict set kept $run [dict get $figures $run]
    }
    return $kept
}

foreach stage {0 1 2} {
    test sweep-score-stage-$stage "a point meeting every bound of the runs up to stage $stage scores no failed bound" -body {
        talload::sweep::score [finished $cascode [stage_figures $stage]] $stage
    } -result {}
}

test sweep-score-keeps-earlier {a failed tt run of the first stage still fails at the last, a last-stage figure waits until then} -body {
    set figures [passing cascode]
    dict set figures main_tt_1.0 main_pout_dbm 15.2
    dict set figures amam_fast_cold main_amam_err_db 0.9
    set point [finished $cascode $figures]
    lmap stage {0 1 2} {dict keys [talload::sweep::score $point $stage]}
} -result {pout pout {pout amam}}

test sweep-score-stage-range {a stage outside the sweep's stages is refused} -body {
    list [refusal {talload::sweep::score [finished $cascode [passing cascode]] 3}] \
        [refusal {talload::sweep::score [finished $cascode [passing cascode]] one}]
} -result {{sweep stage must be 0 to 2 (got 3)} {sweep stage must be 0 to 2 (got one)}}

set point_path [file join $scratch points pa2g45.point.tcl]
file mkdir [file dirname $point_path]
set record [talload::sweep::write_point $point_path [finished $cascode [round_figures cascode]] \
    $design_file tests/cases/sweep/one_point.tcl]

proc edited {changes {drop {}}} {
    global record scratch
    set path [file join $scratch points edited.point.tcl]
    talload::core::write $path [dict remove [dict merge $record $changes] {*}$drop]
    return $path
}

test sweep-point-round-trip {a written point reads back as written} -body {
    set point [talload::sweep::read_point $point_path $design_file]
    list [expr {$point eq $record}] [lsort [dict keys $point]] \
        [string match "# written by talload sweep from designs/pa2g45.tcl *" \
            [lindex [split [text_of $point_path] \n] 0]]
} -result [list 1 [lsort [talload::sweep::point_keys cascode]] 1]

test sweep-point-worst {the point keeps the worst idle decay and stress over its runs} -body {
    list [dict get $record idle_decay] [dict get $record hv_vgd_v] [dict get $record fails] \
        [dict get $record hv_fingers] [dict get $record vbc]
} -result {0.07 3.1 {} 1168 1.8}

test sweep-point-single {a single-switch point round trips with no thin-oxide stress} -body {
    set path [file join $scratch points single.point.tcl]
    set written [talload::sweep::write_point $path [finished $single [round_figures single]] \
        $design_file tests/cases/sweep/one_point.tcl]
    set point [talload::sweep::read_point $path $design_file]
    list [expr {$point eq $written}] [dict get $point lv_stress_v] [dict get $point lv_fingers] \
        [dict exists $point vbc]
} -result {1 0.0 0 0}

test sweep-point-unknown-key {an unknown key is refused by name} -body {
    refusal {talload::sweep::read_point [edited {colour red}] $design_file}
} -match glob -result {*edited.point.tcl: point key colour is not known for the cascode topology}

test sweep-point-missing-key {a missing key is refused by name} -body {
    refusal {talload::sweep::read_point [edited {} hv_fingers] $design_file}
} -match glob -result {*edited.point.tcl: point key hv_fingers is missing}

test sweep-point-garbled {a garbled number is refused by name} -body {
    refusal {talload::sweep::read_point [edited {pae_pct_tt 40%}] $design_file}
} -match glob -result {*edited.point.tcl: point key pae_pct_tt is not a number (got '40%')}

test sweep-point-design {a point swept from another design file is refused} -body {
    refusal {talload::sweep::read_point $point_path designs/other.tcl}
} -match glob -result {*pa2g45.point.tcl: the point was swept from designs/pa2g45.tcl, not designs/other.tcl}

test sweep-point-topology {an unknown topology is refused by name} -body {
    refusal {talload::sweep::read_point [edited {topology triple}] $design_file}
} -match glob -result {*edited.point.tcl: point topology 'triple' is not known (known: single, cascode)}

test sweep-point-range {a variable just out of range is refused, the same at its end reads} -body {
    list [refusal {talload::sweep::read_point [edited {vb1 1.01}] $design_file}] \
        [dict get [talload::sweep::read_point [edited {vb1 1.0}] $design_file] vb1]
} -match glob -result {{*edited.point.tcl: point vb1 = 1.01 is outside 0.1 to 1.0 V*} 1.0}

test sweep-point-missing-file {a missing point file is refused} -body {
    refusal {talload::sweep::read_point [file join $scratch points absent.point.tcl] $design_file}
} -match glob -result {*absent.point.tcl is missing}

# the candidate's variables are unpacked with dict with, so the point's
# design key replaces the design dict inside candidate
test sweep-point-cell {a committed point rebuilds its cell} -body {
    set point [talload::sweep::read_point $point_path $design_file]
    dict get [talload::sweep::point_cell $design $device $point] sizes hv_fingers
} -result 1168

file delete -force $scratch
cleanupTests
