package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib talload]
package require talload::core
package require talload::bench
package require talload::netlist

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set design [dict create vb1 0.5 gate_peak 2.8 c_block 20e-12 wire_diameter 25.0 \
    wire_pitch 0.1 downbond_count 3 downbond_length 0.3 vbc 1.8 \
    wire_order separate feed_count 1 wire_gap 0.1 pad_edge 2.0]
set network [talload::core::tank 22.66968934306771 50.0 2.45e9]
dict set network q 12.0
dict set network srf 9.8e9
dict set network c2_bank [expr {0.75 * [dict get $network c2]}]
set single [dict create cgg 3.65e-12 vth 0.5886 cascode 0]

proc parts {args} {
    global design network single
    talload::bench::build [dict merge $design $args] $network $single
}

proc refusal {args} {
    global design
    catch {talload::bench::check [dict merge $design $args]} message
    return $message
}

# drive of the stand-in
test bench-drive-peak {a 2.8 V peak at vb1 0.5 V needs A = 2.3 / (1/2 + 2/(3 pi))} -body {
    set a [dict get [parts] drive_a]
    set angle [expr {acos(-1) / 2.0}]
    set peak [expr {0.5 + $a * (sin($angle) / 2.0 - 2.0 * cos(2.0 * $angle) / (3.0 * acos(-1)))}]
    list [format %.4f $a] [format %.6f $peak]
} -result {3.2294 2.800000}

# the supply loop closes through the downbonds
test bench-feed-less-downbonds {separate arrays: feed wire plus downbonds make L} -body {
    set parts [parts]
    list [near [dict get $parts supply_inductance] [dict get $network l] 1e-5] \
        [dict get $parts feed_count] [format %.4f [dict get $parts feed_length_mm]] \
        [regexp {^Xfeed vdd1 main_drain bondwire1 l=\S+ r=\S+\nXground vss ground bondwire3 l=\S+ r=\S+ k1=\S+ k2=\S+$} \
            [dict get $parts supply_lines]]
} -result {1 1 0.9401 1}

test bench-coupled-side {one feed wire beside three downbonds: the two branches of the set make L} -body {
    set parts [parts wire_order side]
    set lines [split [dict get $parts supply_lines] \n]
    set sum 0.0
    foreach line [lsearch -all -inline -regexp $lines {^L}] {
        set sum [expr {$sum + [lindex $line 3]}]
    }
    list [near [dict get $parts supply_inductance] [dict get $network l] 1e-5] [near $sum [dict get $network l] 1e-5] \
        [expr {[dict get $parts feed_length_mm] > 0.9401}] [llength $lines] [lsearch -all -inline -regexp $lines {^K}] \
        [dict get $parts wire_order]
} -result {1 1 1 4 {} side}

test bench-coupled-longer {wire_scale lengthens every wire of the set after the fit} -body {
    set base [parts wire_order side]
    set long [parts wire_order side wire_scale 1.1]
    list [near [dict get $long feed_length_mm] [expr {1.1 * [dict get $base feed_length_mm]}] 1e-9] \
        [near [dict get $long ground_length_mm] 0.33 1e-9] \
        [expr {[dict get $long supply_inductance] > [dict get $base supply_inductance]}]
} -result {1 1 1}

test bench-coupled-refused {a loop the placement cannot reach is refused by name} -body {
    string match "feed and downbonds for L * nH: *" [lindex [list [catch {parts wire_order side downbond_length 3.0} message] $message] 1]
} -result 1

test bench-gate-two-wires {2000 um switch, 3.65 pF: two wires at 2 f0, no series cap} -body {
    set parts [parts]
    set w2 [expr {4.0 * acos(-1) * 2.45e9}]
    list [dict get $parts gate_count] [dict get $parts gate_series_c] \
        [near [dict get $parts gate_inductance] [expr {1.0 / ($w2 * $w2 * 3.65e-12)}] 1e-4] \
        [string match {Xwire a b bondwire2 *} [dict get $parts gate_branch_lines]]
} -result {2 0.0 1 1}

test bench-gate-series-cap {10 pF of gate: one short wire, series cap and its bias resistor} -body {
    set single [dict replace $single cgg 10e-12]
    set lines [split [dict get [parts] gate_branch_lines] \n]
    list [llength $lines] [lindex $lines 0 0] [lindex $lines 1 0] [lindex $lines 2 0] [lindex $lines 2 end]
} -cleanup {
    set single [dict replace $single cgg 3.65e-12]
} -result {3 Xwire Cseries_standin Rbias 300}

# ranges, just past each end
foreach {key low high past_low past_high} {
    vb1 0.1 1.0 0.099 1.001
    gate_peak 1.0 3.3 0.999 3.301
    c_block 1e-12 1e-9 0.99e-12 1.01e-9
} {
    test bench-range-$key-low "$key just under its range is refused by name" -body {
        string match "design $key = * is outside *" [refusal $key $past_low]
    } -result 1
    test bench-range-$key-high "$key just over its range is refused by name" -body {
        string match "design $key = * is outside *" [refusal $key $past_high]
    } -result 1
}

test bench-range-edges {both ends of every range pass} -body {
    list [dict size [talload::bench::check [dict merge $design {vb1 0.1 gate_peak 3.3 c_block 1e-12}]]] \
        [dict size [talload::bench::check [dict merge $design {vb1 1.0 gate_peak 3.3 c_block 1e-9}]]]
} -result {12 12}

test bench-missing {a missing key is refused by name} -body {
    catch {talload::bench::check [dict remove $design gate_peak]} message
    set message
} -result {design key gate_peak is missing}

test bench-garbled {a garbled number is refused by name} -body {
    refusal vb1 0.5v
} -result {design vb1 is not a number (got '0.5v')}

test bench-peak-below-bias {a peak at or below vb1 is refused} -body {
    refusal vb1 1.0 gate_peak 1.0
} -result {design gate_peak must lie above vb1}

test bench-stage-missing {a stage without its threshold is refused} -body {
    catch {talload::bench::build $design $network [dict remove $single vth]} message
    set message
} -result {stage key vth is missing}

test bench-long-downbonds {downbonds longer than L leave no feed wire and are refused} -body {
    catch {parts downbond_count 1 downbond_length 1.5} message
    string match "feed wire for L 1.078 nH less the downbonds: *" $message
} -result 1

# stages
proc stage {args} {
    dict merge [dict create cgg 3.65e-12 vth 0.5886 cascode 0] $args
}

proc built {stage} {
    global design network
    if {[catch {talload::bench::build $design $network $stage} message]} {
        return $message
    }
    list [dict get $message cascode] [dict get $message vth]
}

test bench-switch-stage {the drawn switch is a single stage at the thick-oxide threshold} -body {
    set parts [parts]
    list [dict get $parts cascode] [dict get $parts vth] [dict get $parts vbc]
} -result {0 0.5886 1.8}

test bench-vbc-missing {parts without vbc are refused by name} -body {
    catch {talload::bench::build [dict remove $design vbc] $network $single} message
    set message
} -result {design key vbc is missing}

test bench-stage-cascode {a cascode stage builds at its own threshold} -body {
    built [stage cascode 1 vth 0.3732]
} -result {1 0.3732}

test bench-stage-no-cascode {a stage without cascode is refused} -body {
    built [dict remove [stage] cascode]
} -result {stage key cascode is missing}

test bench-stage-cascode-value {cascode values other than 0 and 1 are refused} -body {
    lmap value {2 -1 yes} {built [stage cascode $value]}
} -result {{stage cascode must be 0 or 1 (got 2)} {stage cascode must be 0 or 1 (got -1)} {stage cascode must be 0 or 1 (got yes)}}

# the template renders with every key
test bench-template {the parts template renders the supply loop and the gate branch and no unset token} -body {
    set text [talload::netlist::render [file join $root templates pa2g45_parts.spice] [parts]]
    list [regexp -all {(?m)^\.subckt } $text] [regexp {\$} $text] \
        [regexp {(?m)^\.subckt supply_loop vdd1 main_drain vss ground\nXfeed vdd1 main_drain bondwire1 } $text] \
        [regexp {(?m)^\.param vb1=\S+ drive_a=\S+ vth=\S+ vbc=1.8 cascode=0$} $text]
} -result {2 0 1 1}

cleanupTests
