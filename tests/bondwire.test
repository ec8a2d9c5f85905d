package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib talload]
package require talload::core
package require talload::bondwire

set f0 2.45e9
set pitch 0.1
set diameter 25.0

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc wires {count length} {
    global f0 pitch diameter
    talload::bondwire::wires $count $length $pitch $diameter $f0
}

proc nanohenry {wires} {
    format %.4f [expr {[dict get $wires inductance] * 1e9}]
}

# single wires and hand values
test bondwire-one-mm {one 1 mm wire gives 1.0 nH and no coupling} -body {
    set one [wires 1 1.0]
    list [nanohenry $one] [dict get $one k12] [dict get $one k13]
} -result {1.0000 0.0 0.0}

# M = 0.2 * 0.54 * (ln(5.4 + 5.492) - 1.017 + 0.185) = 0.168 nH
test bondwire-mutual {Grover's M of two 0.54 mm wires at 0.1 mm is 0.168 nH} -body {
    near [talload::bondwire::mutual 0.54 0.1] 0.168e-9 0.005
} -result 1

test bondwire-two {two 0.54 mm wires at 0.1 mm pitch give 0.354 nH within 2 %} -body {
    set two [wires 2 0.54]
    list [near [dict get $two inductance] 0.354e-9 0.02] [format %.4f [dict get $two k12]]
} -result {1 0.3112}

# three 0.3 mm wires: M1 0.0659 nH, M2 0.0396 nH, det = (L + M2) L - 2 M1^2 = 0.09319,
# L_eff = det / (3 L + M2 - 4 M1) = 0.1379 nH
test bondwire-three {three 0.3 mm wires against the hand solution of the matrix} -body {
    near [dict get [wires 3 0.3] inductance] 0.1379e-9 0.002
} -result 1

test bondwire-three-middle {the middle of three wires carries less, so R exceeds a third} -body {
    set three [wires 3 0.54]
    set third [expr {[dict get $three r] / 3.0}]
    list [expr {[dict get $three resistance] > $third}] [near [dict get $three resistance] $third 0.01]
} -result {1 1}

test bondwire-two-resistance {two wires share the current equally} -body {
    set two [wires 2 0.54]
    near [dict get $two resistance] [expr {[dict get $two r] / 2.0}] 1e-12
} -result 1

# delta = 1.588 um, R = 2.44e-8 * 1e-3 / (pi * 25e-6 * 1.588e-6) = 0.1956 ohm, Q = 15.39 / 0.1956
test bondwire-q {Q of a 1 mm wire of 25 um at 2.45 GHz is 78.7} -body {
    set one [wires 1 1.0]
    list [format %.4f [dict get $one r]] [format %.1f [dict get $one q]]
} -result {0.1956 78.7}

# the thin-skin form needs delta below a quarter of the diameter, here 6.25 um at 158 MHz
set skin_edge [expr {2.44e-8 / (acos(-1) * 4e-7 * acos(-1) * pow(6.25e-6, 2))}]
test bondwire-skin-below {f0 just under the thin-skin limit is refused} -body {
    talload::bondwire::wires 1 1.0 $pitch $diameter [expr {0.99 * $skin_edge}]
} -returnCodes error -match glob -result {skin depth 6.28 um at f0 * is above a quarter of the wire diameter 25 um*}

test bondwire-skin-above {f0 just over the thin-skin limit is accepted} -body {
    dict get [talload::bondwire::wires 1 1.0 $pitch $diameter [expr {1.01 * $skin_edge}]] count
} -result 1

test bondwire-solve-indefinite {a coupling matrix that is not positive definite is refused} -body {
    talload::bondwire::solve {{1.0 2.0} {2.0 1.0}} {1.0 1.0}
} -returnCodes error -result {the inductance matrix of 2 wires is not positive definite}

test bondwire-solve {the solver against a hand solution} -body {
    lmap value [talload::bondwire::solve {{4.0 1.0} {1.0 3.0}} {1.0 2.0}] {format %.6f $value}
} -result {0.090909 0.636364}

# wire limits
foreach {name count length expected} {
    length-short 1 0.29 {bond wire length 0.29 mm is outside 0.3 to 3 mm}
    length-long  1 3.01 {bond wire length 3.01 mm is outside 0.3 to 3 mm}
    count-zero   0 1.0  {bond wire count 0 is outside 1 to 3}
    count-minus  -1 1.0 {bond wire count -1 is outside 1 to 3}
    count-four   4 1.0  {bond wire count 4 is outside 1 to 3}
    count-half   1.5 1.0 {bond wire count must be a whole number (got 1.5)}
    count-power  1e1 1.0 {bond wire count 10 is outside 1 to 3}
    count-text   two 1.0 {bond wire count is not a number (got 'two')}
    length-text  1 1,0  {bond wire length is not a number (got '1,0')}
    length-nan   1 nan  {bond wire length is not a finite number (got 'nan')}
} {
    test bondwire-refuse-$name "$name is refused by name" -body {
        wires $count $length
    } -returnCodes error -result $expected
}

foreach {name count length} {short 1 0.3 long 1 3.0 one 1 1.0 three 3 1.0 three-short 3 0.3 three-long 3 3.0} {
    test bondwire-edge-$name "$count wires of $length mm are accepted" -body {
        set result [wires $count $length]
        list [dict get $result count] [dict get $result length_mm]
    } -result [list $count $length]
}

test bondwire-pitch-touching {a pitch equal to the diameter is refused} -body {
    talload::bondwire::wires 2 1.0 0.025 25.0 $f0
} -returnCodes error -result {bond wire pitch 0.025 mm is not above the wire diameter 25 um}

test bondwire-pitch-apart {a pitch just above the diameter is accepted} -body {
    dict get [talload::bondwire::wires 2 1.0 0.0251 25.0 $f0] count
} -result 2

test bondwire-diameter-garbled {a garbled diameter is refused by name} -body {
    talload::bondwire::wires 2 1.0 $pitch 25um $f0
} -returnCodes error -result {bond wire diameter is not a number (got '25um')}

# fit
set lowest [dict get [wires 3 0.3] inductance]
set highest [dict get [wires 1 3.0] inductance]
set two_lowest [dict get [wires 2 0.3] inductance]

test bondwire-fit-one {1.078 nH is one wire of 1.078 mm} -body {
    set fit [talload::bondwire::fit 1.078e-9 $f0 $pitch $diameter]
    list [dict get $fit count] [format %.4f [dict get $fit length_mm]] [near [dict get $fit inductance] 1.078e-9 1e-6]
} -result {1 1.0780 1}

test bondwire-fit-two {0.25 nH, under one 0.3 mm wire, is two wires} -body {
    set fit [talload::bondwire::fit 0.25e-9 $f0 $pitch $diameter]
    list [dict get $fit count] [near [dict get $fit inductance] 0.25e-9 1e-6]
} -result {2 1}

test bondwire-fit-three {0.16 nH, under two 0.3 mm wires, is three wires} -body {
    set fit [talload::bondwire::fit 0.16e-9 $f0 $pitch $diameter]
    list [dict get $fit count] [near [dict get $fit inductance] 0.16e-9 1e-6]
} -result {3 1}

# the fewest wires, at each change of count from both sides
foreach {name target count} [list \
        one-at 0.3e-9 1 \
        one-under [expr {0.3e-9 * (1 - 1e-6)}] 2 \
        two-at $two_lowest 2 \
        two-under [expr {$two_lowest * (1 - 1e-6)}] 3] {
    test bondwire-fit-$name "target [format %.7g [expr {$target * 1e9}]] nH needs $count wires" -body {
        dict get [talload::bondwire::fit $target $f0 $pitch $diameter] count
    } -result $count
}

test bondwire-fit-highest {one 3 mm wire reaches its own inductance} -body {
    set fit [talload::bondwire::fit $highest $f0 $pitch $diameter]
    list [dict get $fit count] [dict get $fit length_mm]
} -result {1 3.0}

test bondwire-fit-lowest {three 0.3 mm wires reach their own inductance} -body {
    set fit [talload::bondwire::fit $lowest $f0 $pitch $diameter]
    list [dict get $fit count] [dict get $fit length_mm]
} -result {3 0.3}

test bondwire-fit-above {a target just above one 3 mm wire is refused with the range} -body {
    talload::bondwire::fit [expr {$highest * (1 + 1e-6)}] $f0 $pitch $diameter
} -returnCodes error -result {bond wire target 3 nH is outside the reachable 0.1378 to 3 nH (3 wires of 0.3 mm to one of 3 mm at 0.1 mm pitch)}

test bondwire-fit-below {a target just below three 0.3 mm wires is refused with the range} -body {
    talload::bondwire::fit [expr {$lowest * (1 - 1e-6)}] $f0 $pitch $diameter
} -returnCodes error -result {bond wire target 0.1378 nH is outside the reachable 0.1378 to 3 nH (3 wires of 0.3 mm to one of 3 mm at 0.1 mm pitch)}

test bondwire-fit-garbled {a garbled target is refused} -body {
    talload::bondwire::fit 1nH $f0 $pitch $diameter
} -returnCodes error -result {bond wire target inductance is not a number (got '1nH')}

# gate branch, target 1 / ((2 pi 4.9 GHz)^2 3.65 pF) = 0.2890 nH
test bondwire-gate-switch {the 3.65 pF switch gate needs two wires and no cap} -body {
    set branch [talload::bondwire::gate_branch 3.65e-12 $f0 $pitch $diameter]
    list [format %.4f [expr {[dict get $branch target] * 1e9}]] [dict get $branch count] \
        [format %.3f [dict get $branch length_mm]] [dict get $branch series_c] \
        [near [dict get $branch inductance] [dict get $branch target] 1e-6]
} -result {0.2890 2 0.451 0.0 1}

# 10 pF needs 0.1055 nH: 1 / C_s = (2 pi 4.9 GHz)^2 0.3 nH - 1 / 10 pF, C_s = 5.424 pF
test bondwire-gate-cap {10 pF gets one 0.3 mm wire and a series cap resonant at 2 f0} -body {
    set branch [talload::bondwire::gate_branch 10e-12 $f0 $pitch $diameter]
    set c_s [dict get $branch series_c]
    set series [expr {10e-12 * $c_s / (10e-12 + $c_s)}]
    set frequency [expr {1.0 / (2.0 * acos(-1) * sqrt([dict get $branch inductance] * $series))}]
    list [dict get $branch count] [dict get $branch length_mm] [format %.3f [expr {$c_s * 1e12}]] \
        [near $frequency [expr {2.0 * $f0}] 0.005]
} -result {1 0.3 5.424 1}

set gate_edge [expr {1.0 / (pow(4.0 * acos(-1) * $f0, 2) * $lowest)}]
test bondwire-gate-edge-wires {a gate just under the edge takes three 0.3 mm wires} -body {
    set branch [talload::bondwire::gate_branch [expr {$gate_edge * (1 - 1e-6)}] $f0 $pitch $diameter]
    list [dict get $branch count] [format %.3f [dict get $branch length_mm]] [dict get $branch series_c]
} -result {3 0.300 0.0}

test bondwire-gate-edge-cap {a gate just over the edge takes one wire and a cap} -body {
    set branch [talload::bondwire::gate_branch [expr {$gate_edge * (1 + 1e-6)}] $f0 $pitch $diameter]
    list [dict get $branch count] [expr {[dict get $branch series_c] > 0.0}]
} -result {1 1}

test bondwire-gate-small {a gate that needs more than one 3 mm wire is refused naming it} -body {
    talload::bondwire::gate_branch 0.3e-12 $f0 $pitch $diameter
} -returnCodes error -match glob -result {gate branch for cgg 0.3 pF: bond wire target 3.517 nH is outside the reachable*}

test bondwire-gate-garbled {a garbled gate capacitance is refused} -body {
    talload::bondwire::gate_branch {} $f0 $pitch $diameter
} -returnCodes error -result {gate branch cgg is not a number (got '')}

# design keys
set design [talload::core::read [file join $root designs pa2g45.tcl]]

test bondwire-check-pa2g45 {the wire keys of pa2g45 pass} -body {
    expr {[talload::bondwire::check $design] eq $design}
} -result 1

test bondwire-downbond {the downbond array of pa2g45 is 0.1378 nH} -body {
    set downbond [wires [dict get $design downbond_count] [dict get $design downbond_length]]
    nanohenry $downbond
} -result 0.1378

foreach {key low high below above} {
    wire_diameter   15.0 50.0 14.9  50.1
    wire_pitch      0.04 0.5  0.039 0.501
    downbond_count  1    3    0     4
    downbond_length 0.3  3.0  0.29  3.01
} {
    foreach value [list $below $above] {
        test bondwire-check-$key-$value "$key = $value is refused by name" -body {
            talload::bondwire::check [dict replace $design $key $value]
        } -returnCodes error -match glob -result "design $key = $value is outside $low to $high*"
    }
    foreach value [list $low $high] {
        test bondwire-check-$key-edge-$value "$key = $value is accepted" -body {
            dict get [talload::bondwire::check [dict replace $design $key $value]] $key
        } -result $value
    }
    test bondwire-check-$key-missing "a missing $key is refused" -body {
        talload::bondwire::check [dict remove $design $key]
    } -returnCodes error -result "design key $key is missing"
    test bondwire-check-$key-garbled "a garbled $key is refused" -body {
        talload::bondwire::check [dict replace $design $key 0.1.2]
    } -returnCodes error -result "design $key is not a number (got '0.1.2')"
}

test bondwire-check-count-half {a downbond count of 2.5 is refused} -body {
    talload::bondwire::check [dict replace $design downbond_count 2.5]
} -returnCodes error -result {design downbond_count must be a whole number (got 2.5)}

test bondwire-check-count-float {a downbond count written 3.0 is accepted} -body {
    dict get [talload::bondwire::check [dict replace $design downbond_count 3.0]] downbond_count
} -result 3.0

test bondwire-check-pitch-diameter {a 50 um wire at 0.05 mm pitch is refused} -body {
    talload::bondwire::check [dict replace $design wire_diameter 50.0 wire_pitch 0.05]
} -returnCodes error -result {design wire_pitch = 0.05 mm is not above wire_diameter = 50.0 um}

test bondwire-check-pitch-clear {a 50 um wire at 0.0501 mm pitch is accepted} -body {
    dict get [talload::bondwire::check [dict replace $design wire_diameter 50.0 wire_pitch 0.0501]] wire_pitch
} -result 0.0501

test bondwire-check-not-dict {a design that is not a dict is refused} -body {
    talload::bondwire::check {wire_pitch}
} -returnCodes error -result {design is not a dict}

cleanupTests
