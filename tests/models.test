package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases models]
lappend auto_path [file join $root lib talload]
package require talload::core
package require talload::device
package require talload::bondwire

set scratch [file join [configure -tmpdir] models]
file delete -force $scratch
file mkdir $scratch

set kit ihp-sg13g2
set f0 2.45e9
set pitch 0.1
set diameter 25.0

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# one run folder per deck, kit .spiceinit with one thread
proc run {name template values names} {
    global root cases kit scratch
    dict set values models [file join $root models]
    set folder [file join $scratch $name]
    talload::device::prepare $folder $kit
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts -nonewline $out [talload::device::render [file join $cases $template] $values]
    close $out
    talload::device::parse [talload::device::simulate $folder $deck $kit] $names
}

proc wire_values {wires} {
    set values [dict create]
    foreach key {count l r f0} {
        dict set values $key [format %.10g [dict get $wires $key]]
    }
    set couplings {}
    set distance 0
    foreach k [dict get $wires k] {
        lappend couplings [format k%d=%.10g [incr distance] $k]
    }
    dict set values couplings [join $couplings]
    return $values
}

# effective L and R of the array at f0
proc impedance {name wires} {
    set figures [run $name bondwire_array_ac.sp [wire_values $wires] {z_real z_imag}]
    set w0 [expr {2.0 * acos(-1) * [dict get $wires f0]}]
    list [expr {[dict get $figures z_imag] / $w0}] [dict get $figures z_real]
}

# Tcl against ngspice: L within 1 %, R within 0.1 % (the Tcl R is exact to first order in 1/Q)
set count 0
foreach {wire_count length} {1 0.54 2 0.54 3 0.54 4 0.54 5 0.54 6 0.54 7 0.54 8 0.54 2 1.0 3 0.3 3 3.0 8 0.3 8 3.0} {
    incr count
    test models-bondwire-ac-$count "$wire_count wires of $length mm: ngspice agrees with the Tcl L and R" -body {
        set wires [talload::bondwire::wires $wire_count $length $pitch $diameter $f0]
        lassign [impedance bondwire${wire_count}_[string map {. p} $length] $wires] inductance resistance
        set report [format "L %.5g nH against %.5g, R %.5g ohm against %.5g" \
            [expr {$inductance * 1e9}] [expr {[dict get $wires inductance] * 1e9}] \
            $resistance [dict get $wires resistance]]
        if {![near $inductance [dict get $wires inductance] 0.01] \
                || ![near $resistance [dict get $wires resistance] 0.001]} {
            error $report
        }
        list ok
    } -result ok
}

test models-bondwire-defaults {the model defaults are a 1 mm wire at 0.1 mm pitch} -body {
    set names {}
    foreach wire_count {1 2 3 4 5 6 7 8} {
        lappend names z${wire_count}_real z${wire_count}_imag
    }
    set figures [run bondwire_defaults bondwire_array_defaults.sp [dict create f0 $f0] $names]
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set wrong {}
    foreach wire_count {1 2 3 4 5 6 7 8} {
        set wires [talload::bondwire::wires $wire_count 1.0 $pitch $diameter $f0]
        set inductance [expr {[dict get $figures z${wire_count}_imag] / $w0}]
        set resistance [dict get $figures z${wire_count}_real]
        if {![near $inductance [dict get $wires inductance] 0.001] \
                || ![near $resistance [dict get $wires resistance] 0.002]} {
            lappend wrong [format "%d wires: L %.5g nH, R %.5g ohm" $wire_count \
                [expr {$inductance * 1e9}] $resistance]
        }
    }
    set wrong
} -result {}

# L2 with the bank at 2 f0
set network [talload::core::size [talload::core::read [file join $root designs pa2g45.tcl]]]
set tank [dict create l2 [format %.10g [dict get $network l2]] q [format %.10g [dict get $network q]] \
    f0 [format %.10g $f0] srf [format %.10g [dict get $network srf]] start 3.5e9 stop 6.5e9]

test models-tank-bank {L2 model with the C2 bank resonates at 2 f0 within 0.5 %} -body {
    set values [dict replace $tank c2 [format %.10g [dict get $network c2_bank]]]
    set frequency [dict get [run tank_bank tank_ac.sp $values f_parallel] f_parallel]
    if {![near $frequency [expr {2.0 * $f0}] 0.005]} {
        error [format "parallel resonance at %.4f GHz" [expr {$frequency / 1e9}]]
    }
    list ok
} -result ok

# 2 f0 / sqrt(1.25) = 4.383 GHz
test models-tank-total {L2 model with the whole C2 misses 2 f0 and lands near 4.38 GHz} -body {
    set values [dict replace $tank c2 [format %.10g [dict get $network c2]]]
    set frequency [dict get [run tank_total tank_ac.sp $values f_parallel] f_parallel]
    list [expr {![near $frequency [expr {2.0 * $f0}] 0.005]}] [near $frequency 4.383e9 0.005]
} -result {1 1}

# 10 pF needs 0.105 nH, below three 0.3 mm wires
test models-gate-branch {one 0.3 mm wire and the series cap resonate 10 pF at 2 f0 within 0.5 %} -body {
    set branch [talload::bondwire::gate_branch 10e-12 $f0 $pitch $diameter]
    set values [wire_values $branch]
    dict set values series_c [format %.10g [dict get $branch series_c]]
    dict set values cgg 10e-12
    dict set values start 3e9
    dict set values stop 7e9
    set frequency [dict get [run gate_branch gate_branch_ac.sp $values f_parallel] f_parallel]
    if {![near $frequency [expr {2.0 * $f0}] 0.005]} {
        error [format "branch resonance at %.4f GHz" [expr {$frequency / 1e9}]]
    }
    list [dict get $branch count] [dict get $branch length_mm]
} -result {1 0.3}

# supply loop with main_drain tied to vss, so Im(Z) / w0 is the loop L
set loop_base [dict create order side feed_count 4 feed_length 0.311 downbond_count 5 downbond_length 0.3 \
    pitch $pitch gap 0.3 edge 5.0 diameter $diameter f0 $f0]

proc loop_run {name loop names} {
    global f0
    set values [dict create loop_lines [talload::bondwire::loop_lines $loop] f0 [format %.10g $f0]]
    run $name supply_loop_ac.sp $values $names
}

# ngspice sets the zero resistors to 1e-12 ohm, far too small to move Im(Z)
foreach {name change} {
    side          {}
    side-one-two  {feed_count 1 downbond_count 2}
    side-eight    {feed_count 8 downbond_count 8 feed_length 3.0 downbond_length 3.0}
    apart-near    {order apart feed_length 0.3 gap 0.3}
    apart-far     {order apart feed_length 0.3 gap 1.0}
    interleaved   {order interleaved}
    interleaved-5-2 {order interleaved feed_count 5 downbond_count 2 feed_length 0.6}
    interleaved-2-5 {order interleaved feed_count 2 downbond_count 5 feed_length 0.6}
} {
    test models-loop-$name "supply loop $name: ngspice agrees with the Tcl loop L within 0.01 %" -body {
        set loop [talload::bondwire::loop [dict merge $loop_base $change]]
        set lossless [dict replace $loop feed_r 0.0 downbond_r 0.0]
        set figures [loop_run loop_$name $lossless z_imag]
        set inductance [expr {[dict get $figures z_imag] / (2.0 * acos(-1) * $f0)}]
        if {![near $inductance [dict get $loop inductance] 1e-4]} {
            error [format "L %.6g nH against %.6g" [expr {$inductance * 1e9}] \
                [expr {[dict get $loop inductance] * 1e9}]]
        }
        list ok
    } -result ok
}

# the two branches of the benches against the coupled set: loop and downbond voltage
foreach {name change} {
    side        {}
    switch-cell {feed_count 1 downbond_count 3 feed_length 1.1337}
    apart-far   {order apart feed_length 0.3 gap 1.0}
    interleaved {order interleaved}
} {
    test models-branches-$name "supply loop $name: the two branches give the coupled set's loop and downbond voltage" -body {
        set loop [talload::bondwire::loop [dict merge $loop_base $change]]
        set values [dict create loop_lines [talload::bondwire::loop_lines $loop] \
            branch_lines [talload::bondwire::loop_branches $loop] f0 [format %.10g $f0]]
        set figures [run branches_$name supply_branches_ac.sp $values \
            {coupled_real coupled_imag branches_real branches_imag
             coupled_down_real coupled_down_imag branches_down_real branches_down_imag}]
        set wrong {}
        foreach {part tolerance} {imag 1e-4 down_imag 1e-4 real 1e-2} {
            set coupled [dict get $figures coupled_$part]
            set branches [dict get $figures branches_$part]
            if {![near $branches $coupled $tolerance]} {
                lappend wrong [format "%s %.6g against %.6g" $part $branches $coupled]
            }
        }

        # the split of R between the groups is by squared current shares, which misses
        # the resistance that the mutual couples across; seen up to 1.3 mohm
        set coupled [dict get $figures coupled_down_real]
        set branches [dict get $figures branches_down_real]
        if {abs($branches - $coupled) > 2e-3} {
            lappend wrong [format "down_real %.6g against %.6g ohm" $branches $coupled]
        }
        if {[llength $wrong]} {
            error [join $wrong ", "]
        }
        set w0 [expr {2.0 * acos(-1) * $f0}]
        list [near [expr {[dict get $figures branches_down_imag] / $w0}] [dict get $loop downbond_inductance] 1e-4] \
            [near [expr {[dict get $figures branches_imag] / $w0}] [dict get $loop inductance] 1e-4]
    } -result {1 1}
}

# with R the Tcl figures hold to first order in 1/Q, here Q is near 90
test models-loop-resistance {supply loop side by side with R: ngspice agrees with the Tcl loop R within 1 %} -body {
    set loop [talload::bondwire::loop $loop_base]
    set figures [loop_run loop_resistance $loop {z_real z_imag}]
    set inductance [expr {[dict get $figures z_imag] / (2.0 * acos(-1) * $f0)}]
    set resistance [dict get $figures z_real]
    if {![near $resistance [dict get $loop resistance] 0.01] || ![near $inductance [dict get $loop inductance] 0.001]} {
        error [format "R %.5g ohm against %.5g, L %.6g nH against %.6g" $resistance [dict get $loop resistance] \
            [expr {$inductance * 1e9}] [expr {[dict get $loop inductance] * 1e9}]]
    }
    list ok
} -result ok

test models-no-ngspice {a missing ngspice fails the run} -setup {
    set saved $talload::device::ngspice
    set talload::device::ngspice ngspice_not_installed
} -body {
    impedance bondwire_missing [talload::bondwire::wires 2 0.54 $pitch $diameter $f0]
} -cleanup {
    set talload::device::ngspice $saved
} -returnCodes error -match glob -result {ngspice (ngspice_not_installed) is not found*}

test models-deck-token {a deck value left out fails before any run} -body {
    run bondwire_token bondwire_array_ac.sp [dict create count 2 l 1e-9 r 0.1 f0 $f0] {z_real z_imag}
} -returnCodes error -match glob -result {bondwire_array_ac.sp: %couplings% has no value}

cleanupTests
