package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases designs]
lappend auto_path [file join $root lib talload]
package require talload::core

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc write_text {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

set design [dict create name t kit ihp-sg13g2 pout 0.0316 loss_db 2.8 \
    f0 2.45e9 vdd1 1.0 rl 50.0 q 12.0 srf_ratio 4.0]

# paper values, section III-A; a failure prints the value, which the eq4_four_pi fault looks for
test core-l2-paper {L2 of eq. (4) at R_E 21.5 ohm, RL 50 ohm, 2.5 GHz} -body {
    set l2 [dict get [talload::core::tank 21.5 50.0 2.5e9] l2]
    set value [format "L2 = %.3f nH" [expr {$l2 * 1e9}]]
    if {![near $l2 1.18e-9 0.01]} {
        error "$value, not within 1 % of 1.18 nH"
    }
    set value
} -result {L2 = 1.182 nH}

test core-angle {eq. (1) gives 34.24 degrees for the parallel-circuit tank} -body {
    set phi [dict get [talload::core::tank 21.5 50.0 2.5e9] phi_deg]
    # 0.732 and 0.685 are rounded, which moves the angle by 0.02 degree
    expr {abs($phi - 34.24) < 0.05}
} -result 1

test core-tank-resonance {L and C_DS resonate at 1.41 f0} -body {
    set net [talload::core::tank 21.5 50.0 2.5e9]
    format %.2f [expr {[dict get $net f_tank] / 2.5e9}]
} -result 1.41

test core-c2-resonance {L2 and C2 resonate at 2 f0} -body {
    set net [talload::core::tank 21.5 50.0 2.5e9]
    set f [expr {1.0 / (2 * acos(-1) * sqrt([dict get $net l2] * [dict get $net c2]))}]
    format %.4f [expr {$f / 2.5e9}]
} -result 2.0000

# hand values: C_DS = 0.685/(2 pi 2.5e9 21.5) = 2.028 pF, L = 1.002 nH,
# C1 = sqrt(50/21.5 - 1)/(2 pi 2.5e9 50) = 1.466 pF
test core-hand {C_DS, L and C1 against a hand calculation} -body {
    set net [talload::core::tank 21.5 50.0 2.5e9]
    list [format %.3f [expr {[dict get $net cds] * 1e12}]] \
        [format %.3f [expr {[dict get $net l] * 1e9}]] \
        [format %.3f [expr {[dict get $net c1] * 1e12}]]
} -result {2.028 1.002 1.466}

test core-re-60mw {60 mW design power at 1.0 V gives R_E 22.75 ohm} -body {
    set net [talload::core::size [dict replace $design pout 0.06 loss_db 0]]
    format %.2f [dict get $net re]
} -result 22.75

test core-loss-estimate {the stated loss raises the design power} -body {
    set net [talload::core::size $design]
    format %.1f [expr {[dict get $net pout_design] * 1e3}]
} -result 60.2

# rl against re
test core-rl-above {RL just above R_E is accepted} -body {
    dict exists [talload::core::tank 21.5 21.5001 2.5e9] l2
} -result 1

test core-rl-equal {RL equal to R_E is refused} -body {
    talload::core::tank 21.5 21.5 2.5e9
} -returnCodes error -match glob -result {rl (21.5 ohm) must exceed re*}

test core-rl-below-design {a design whose R_E exceeds RL is refused} -body {
    talload::core::size [dict replace $design rl 20.0]
} -returnCodes error -match glob -result {rl (20.0 ohm) must exceed re*}

# lossless estimate, R_E = 1.365 * 1.0^2 / 0.0316 = 43.196 ohm
test core-loss-zero {loss_db = 0 keeps the design power at pout} -body {
    set net [talload::core::size [dict replace $design loss_db 0]]
    list [expr {[dict get $net pout_design] == 0.0316}] [format %.3f [dict get $net re]]
} -result {1 43.196}

test core-loss-negative {loss_db = -1 is refused naming loss_db} -body {
    talload::core::size [dict replace $design loss_db -1]
} -returnCodes error -result {loss_db must not be negative (got -1.0)}

# each key alone
set count 0
foreach key {pout loss_db f0 vdd1 rl q srf_ratio} {
    foreach {value expected} {
        0      {must be above zero*}
        -1     {must be above zero*}
        -1.0e0 {must be above zero*}
        nan    {is not a finite number*}
        inf    {is not a finite number*}
        -inf   {is not a finite number*}
        1e999  {is not a finite number*}
        1,5    {is not a number*}
        0x10   {is not a number*}
        {}     {is not a number*}
    } {
        incr count
        if {$key eq "loss_db"} {
            if {$value eq "0"} continue
            if {$expected eq {must be above zero*}} {
                set expected {must not be negative*}
            }
        }
        test core-refuse-$count "$key = '$value' is refused naming $key" -body {
            talload::core::size [dict replace $design $key $value]
        } -returnCodes error -match glob -result "$key $expected"
    }
    test core-missing-$key "a missing $key is refused naming it" -body {
        talload::core::size [dict remove $design $key]
    } -returnCodes error -result "$key is missing"
}

# C2 bank, c2_self = c2 (2 / srf_ratio)^2
test core-c2-bank {at srf_ratio 4 the bank is three quarters of C2} -body {
    set net [talload::core::size $design]
    list [format %.6f [expr {[dict get $net c2_bank] / [dict get $net c2]}]] \
        [format %.6f [expr {[dict get $net c2_self] / [dict get $net c2]}]]
} -result {0.750000 0.250000}

test core-c2-self-resonance {L2 and its own capacitance resonate at srf_ratio f0} -body {
    set net [talload::core::size $design]
    set f [expr {1.0 / (2 * acos(-1) * sqrt([dict get $net l2] * [dict get $net c2_self]))}]
    list [format %.4f [expr {$f / [dict get $net f0]}]] [format %.4f [expr {[dict get $net srf] / [dict get $net f0]}]]
} -result {4.0000 4.0000}

# pa2g45: L2 1.213 nH, C2 0.8699 pF, bank 0.6525 pF
test core-c2-bank-pa2g45 {the bank of pa2g45 against a hand value} -body {
    set net [talload::core::size [talload::core::read [file join $root designs pa2g45.tcl]]]
    format %.4f [expr {[dict get $net c2_bank] * 1e12}]
} -result 0.6525

test core-c2-bank-zero {srf_ratio 2 leaves no bank and is refused naming the keys} -body {
    talload::core::size [dict replace $design srf_ratio 2.0]
} -returnCodes error -match glob -result {C2 bank is not above zero: srf_ratio 2.0 puts c2_self (* pF) at or above c2 (* pF)*}

test core-c2-bank-negative {srf_ratio 1.5 gives a negative bank and is refused} -body {
    talload::core::size [dict replace $design srf_ratio 1.5]
} -returnCodes error -match glob -result {C2 bank is not above zero: srf_ratio 1.5*}

test core-c2-bank-edge {srf_ratio just above 2 leaves a small bank} -body {
    set net [talload::core::size [dict replace $design srf_ratio 2.001]]
    expr {[dict get $net c2_bank] > 0.0 && [dict get $net c2_bank] < 1e-3 * [dict get $net c2]}
} -result 1

test core-negative-vdd {VDD1 = -1.0 V is refused naming vdd1} -body {
    talload::core::size [dict replace $design vdd1 -1.0]
} -returnCodes error -match glob -result {vdd1 must be above zero*}

test core-kit {the kit name nokit is refused} -body {
    talload::core::size [dict replace $design kit nokit]
} -returnCodes error -match glob -result {kit 'nokit' is not supported*}

test core-kit-missing {a missing kit is refused} -body {
    talload::core::size [dict remove $design kit]
} -returnCodes error -result {kit is missing}

test core-not-dict {a design that is not a dict is refused} -body {
    talload::core::size {pout 0.03 f0}
} -returnCodes error -result {design is not a dict}

# files
test core-write-read {a written network reads back equal} -body {
    set path [file join [configure -tmpdir] network.tcl]
    set net [talload::core::size $design]
    talload::core::write $path $net
    set back [talload::core::read $path]
    file delete $path
    expr {$back eq $net}
} -result 1

test core-read-missing {a missing result file fails} -body {
    talload::core::read [file join [configure -tmpdir] nothing.tcl]
} -returnCodes error -match glob -result {*is missing}

test core-read-garbled {a garbled result file fails} -body {
    set path [file join [configure -tmpdir] garbled.tcl]
    set out [open $path w]
    puts $out "dict create a 1 b"
    close $out
    try {
        talload::core::read $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*garbled.tcl: wrong # args*}

test core-read-brace {a result file with an open brace fails naming it} -body {
    set path [file join [configure -tmpdir] brace.tcl]
    write_text $path "dict create a \{1\n"
    try {
        talload::core::read $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*brace.tcl: missing close-brace}

test core-read-pa2g45 {the design pa2g45 reads back with its name} -body {
    dict get [talload::core::read [file join $root designs pa2g45.tcl]] name
} -result pa2g45

test core-size-core-keys {the core keys of pa2g45 alone size to its network} -body {
    set full [talload::core::read [file join $root designs pa2g45.tcl]]
    set core [dict filter $full script {key value} {
        expr {$key in [list name kit {*}$talload::core::required]}
    }]
    list [dict size $core] [expr {[talload::core::size $core] eq [talload::core::size $full]}]
} -result {9 1}

test core-read-hundred {a result file of a hundred keys reads back equal} -body {
    set path [file join [configure -tmpdir] hundred.tcl]
    set value [dict create]
    for {set index 0} {$index < 100} {incr index} {
        dict set value key$index [list [expr {$index * 0.5}] {a b}]
    }
    talload::core::write $path $value
    set back [talload::core::read $path]
    file delete $path
    expr {$back eq $value}
} -result 1

# files that run more than dict create
test core-read-exec {exec in a design file is refused and never runs} -setup {
    set touched [file join [configure -tmpdir] touched]
    file delete $touched
    set path [file join [configure -tmpdir] exec.tcl]
    write_text $path "exec touch [list $touched]\ndict create name exec_case\n"
} -body {
    list [catch {talload::core::read $path} message] $message [file exists $touched]
} -cleanup {
    file delete $path $touched
} -result [list 1 "[file join [configure -tmpdir] exec.tcl]: calls 'exec', which a dict file may not" 0]

test core-read-loop {a design file with while 1 is refused} -body {
    talload::core::read [file join $cases loop.tcl]
} -returnCodes error -match glob -result {*loop.tcl: calls 'while', which a dict file may not}

test core-read-set {set ahead of dict create is refused} -body {
    talload::core::read [file join $cases set.tcl]
} -returnCodes error -match glob -result {*set.tcl: calls 'set', which a dict file may not}

test core-read-dict-for {dict for is refused} -body {
    talload::core::read [file join $cases dict_for.tcl]
} -returnCodes error -match glob -result {*dict_for.tcl: calls 'dict for', which a dict file may not}

test core-read-dict-with {dict with is refused} -body {
    talload::core::read [file join $cases dict_with.tcl]
} -returnCodes error -match glob -result {*dict_with.tcl: calls 'dict with', which a dict file may not}

test core-read-namespaced {::tcl::dict::for is refused} -body {
    talload::core::read [file join $cases namespaced.tcl]
} -returnCodes error -match glob -result {*namespaced.tcl: calls '::tcl::dict::for', which a dict file may not}

# commands a safe interpreter keeps in namespaces
set count 0
foreach command {
    {::tcl::string::repeat a 3}
    {tcl::string::length a}
    {::tcl::info::commands}
    {::tcl::mathop::+ 1 2}
    {::oo::class create thing}
    {::oo::object new}
} {
    set name [lindex $command 0]
    test core-read-namespaced-[incr count] "$name is refused" -body {
        set path [file join [configure -tmpdir] namespaced.tcl]
        write_text $path "$command\ndict create a 1\n"
        try {
            talload::core::read $path
        } finally {
            file delete $path
        }
    } -returnCodes error -match glob -result "*namespaced.tcl: calls '$name', which a dict file may not"
}

test core-read-limit {a file of 5000 dict create lines passes the command limit} -body {
    set path [file join [configure -tmpdir] limit.tcl]
    write_text $path [string repeat "dict create a 1\n" 5000]
    try {
        talload::core::read $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*limit.tcl: passes the limit of * commands for a dict file}

test core-read-no-dict {a file of comments only is refused} -body {
    talload::core::read [file join $cases no_dict.tcl]
} -returnCodes error -match glob -result {*no_dict.tcl does not hold a dict*}

test core-read-children {no child interpreter outlives a read} -body {
    foreach name {loop set dict_for dict_with namespaced no_dict garbled nokit} {
        catch {talload::core::read [file join $cases $name.tcl]}
    }
    set path [file join [configure -tmpdir] limit.tcl]
    write_text $path [string repeat "dict create a 1\n" 5000]
    catch {talload::core::read $path}
    file delete $path
    interp children
} -result {}

# design keys that a step reads
test core-known-design {every key of the committed design is read by a step} -body {
    dict size [talload::core::known [talload::core::read [file join $root designs pa2g45.tcl]]]
} -result 29

test core-known-unread {a key that no step reads is refused naming it} -body {
    talload::core::known [dict create name t kit ihp-sg13g2 loss_dB 2.8]
} -returnCodes error -result {design key loss_dB is read by no step}

test core-known-not-dict {a design that is no dict is refused} -body {
    talload::core::known {name}
} -returnCodes error -result {design is not a dict}

cleanupTests
