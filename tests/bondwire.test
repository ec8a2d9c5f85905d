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
    list [nanohenry $one] [dict get $one k]
} -result {1.0000 {}}

# M = 0.2 * 0.54 * (ln(5.4 + 5.492) - 1.017 + 0.185) = 0.168 nH
test bondwire-mutual {Grover's M of two 0.54 mm wires at 0.1 mm is 0.168 nH} -body {
    near [talload::bondwire::mutual 0.54 0.1] 0.168e-9 0.005
} -result 1

test bondwire-two {two 0.54 mm wires at 0.1 mm pitch give 0.354 nH within 2 %} -body {
    set two [wires 2 0.54]
    list [near [dict get $two inductance] 0.354e-9 0.02] [lmap k [dict get $two k] {format %.4f $k}]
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
    count-zero   0 1.0  {bond wire count 0 is outside 1 to 8}
    count-minus  -1 1.0 {bond wire count -1 is outside 1 to 8}
    count-nine   9 1.0  {bond wire count 9 is outside 1 to 8}
    count-half   1.5 1.0 {bond wire count must be a whole number (got 1.5)}
    count-power  1e1 1.0 {bond wire count 10 is outside 1 to 8}
    count-text   two 1.0 {bond wire count is not a number (got 'two')}
    length-text  1 1,0  {bond wire length is not a number (got '1,0')}
    length-nan   1 nan  {bond wire length is not a finite number (got 'nan')}
} {
    test bondwire-refuse-$name "$name is refused by name" -body {
        wires $count $length
    } -returnCodes error -result $expected
}

foreach {name count length} {short 1 0.3 long 1 3.0 one 1 1.0 three 3 1.0 three-short 3 0.3 three-long 3 3.0
        eight 8 1.0 eight-short 8 0.3 eight-long 8 3.0} {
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

# arrays against an inverse of their own matrix
proc inverse {matrix} {
    set size [llength $matrix]
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        set unit [lrepeat $size 0.0]
        lset unit $row 1.0
        lappend rows [concat [lindex $matrix $row] $unit]
    }
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $best $column])} {
                set best $row
            }
        }
        set swap [lindex $rows $best]
        lset rows $best [lindex $rows $column]
        lset rows $column $swap
        set pivot [lindex $rows $column $column]
        lset rows $column [lmap value [lindex $rows $column] {expr {$value / $pivot}}]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [lindex $rows $row $column]
            lset rows $row [lmap value [lindex $rows $row] top [lindex $rows $column] {expr {$value - $factor * $top}}]
        }
    }
    lmap line $rows {lrange $line $size end}
}

foreach length {0.3 1.0 3.0} {
    for {set count 1} {$count <= 8} {incr count} {
        test bondwire-array-$count-$length "$count wires of $length mm against the inverse of their matrix" -body {
            set array [wires $count $length]
            set matrix {}
            for {set row 0} {$row < $count} {incr row} {
                set line {}
                for {set column 0} {$column < $count} {incr column} {
                    if {$row == $column} {
                        lappend line [expr {$length * 1e-9}]
                    } else {
                        lappend line [talload::bondwire::mutual $length [expr {abs($row - $column) * $pitch}]]
                    }
                }
                lappend matrix $line
            }
            set sums [lmap line [inverse $matrix] {tcl::mathop::+ {*}$line}]
            set total [tcl::mathop::+ {*}$sums]
            set resistance 0.0
            foreach sum $sums {
                set resistance [expr {$resistance + [dict get $array r] * ($sum / $total) ** 2}]
            }
            list [llength [dict get $array k]] [near [dict get $array inductance] [expr {1.0 / $total}] 1e-9] \
                [near [dict get $array resistance] $resistance 1e-9]
        } -result [list [expr {$count - 1}] 1 1]
    }
}

test bondwire-k-distance {k of 8 wires of 1 mm runs from the neighbours out, as the model defaults} -body {
    lmap k [dict get [wires 8 1.0] k] {format %.4f $k}
} -result {0.4186 0.2985 0.2350 0.1940 0.1651 0.1435 0.1268}

test bondwire-k-count {each k entry is its distance's mutual over L, whatever the count} -body {
    set three [dict get [wires 3 0.54] k]
    set eight [dict get [wires 8 0.54] k]
    list [expr {[lrange $eight 0 1] eq $three}] \
        [near [lindex $eight 6] [expr {[talload::bondwire::mutual 0.54 0.7] / 0.54e-9}] 1e-12]
} -result {1 1}

# count and length that fit gave before the arrays went to 8 wires, so the L4 branch
# and the separate feed of the earlier sweep attempts keep their figures
foreach {target count length} {
    1.078e-9 1 1.0779994010925293
    0.25e-9  2 0.39639279842376707
    0.16e-9  3 0.339984655380249
    0.94e-9  1 0.9399991035461426
    0.2e-9   2 0.32489368915557854
    2.5e-9   1 2.500001907348633
} {
    test bondwire-fit-kept-$target "fit of $target H is still $count wires of $length mm" -body {
        set fit [talload::bondwire::fit $target $f0 $pitch $diameter]
        list [dict get $fit count] [dict get $fit length_mm]
    } -result [list $count $length]
}

foreach {cgg count length series_c} {
    3.6503520000000004e-12 2 0.4509534358978271 0.0
    3.65e-12 2 0.45099205970764156 0.0
    5e-12    2 0.3407925367355346 0.0
    2e-12    1 0.527494239807129 0.0
    10e-12   1 0.3 5.42408060275601e-12
} {
    test bondwire-gate-kept-$cgg "the gate branch of $cgg F is still $count wires of $length mm" -body {
        set branch [talload::bondwire::gate_branch $cgg $f0 $pitch $diameter]
        list [dict get $branch count] [dict get $branch length_mm] [dict get $branch series_c]
    } -result [list $count $length $series_c]
}

test bondwire-feed-kept {the separate feed of pa2g45 is still one wire of 0.94014 mm} -body {
    set network [talload::core::size [talload::core::read [file join $root designs pa2g45.tcl]]]
    set target [expr {[dict get $network l] - [dict get [wires 3 0.3] inductance]}]
    set feed [talload::bondwire::fit $target $f0 $pitch $diameter]
    list [dict get $feed count] [dict get $feed length_mm]
} -result {1 0.9401407241821289}

# wires of unequal length aligned at the chip edge, M(0.311) 0.069900, M(0.3) 0.065861,
# M(0.011) 0.000121 nH at 0.1 mm, so M = (0.069900 + 0.065861 - 0.000121) / 2 = 0.067820 nH
test bondwire-aligned-hand {0.311 and 0.3 mm wires at 0.1 mm against the hand figure} -body {
    list [near [talload::bondwire::aligned 0.311 0.3 0.1] 0.06782001e-9 1e-6] \
        [near [talload::bondwire::aligned 0.3 0.311 0.1] 0.06782001e-9 1e-6]
} -result {1 1}

test bondwire-aligned-between {the aligned mutual lies between the mutuals of the two lengths} -body {
    set aligned [talload::bondwire::aligned 3.0 0.3 0.2]
    list [expr {$aligned > [talload::bondwire::mutual 0.3 0.2]}] \
        [expr {$aligned < [talload::bondwire::mutual 3.0 0.2]}] \
        [expr {$aligned == [talload::bondwire::aligned 0.3 3.0 0.2]}]
} -result {1 1 1}

test bondwire-aligned-equal {equal lengths give Grover's mutual} -body {
    expr {[talload::bondwire::aligned 0.54 0.54 0.1] == [talload::bondwire::mutual 0.54 0.1]}
} -result 1

# placement
proc pads {place} {
    lmap pad [dict get $place pads] {list [lindex $pad 0] [format %.2f [lindex $pad 1]]}
}

test bondwire-placement-side {side puts the downbonds one pitch after the last feed} -body {
    set place [talload::bondwire::placement side 4 5 0.1 0.3 1.5]
    list [pads $place] [format %.2f [dict get $place span]]
} -result {{{feed 0.00} {feed 0.10} {feed 0.20} {feed 0.30} {downbond 0.40} {downbond 0.50} {downbond 0.60} {downbond 0.70} {downbond 0.80}} 0.90}

test bondwire-placement-apart {apart puts the downbonds the gap after the last feed} -body {
    set place [talload::bondwire::placement apart 4 5 0.1 0.3 1.5]
    list [pads $place] [format %.2f [dict get $place span]]
} -result {{{feed 0.00} {feed 0.10} {feed 0.20} {feed 0.30} {downbond 0.60} {downbond 0.70} {downbond 0.80} {downbond 0.90} {downbond 1.00}} 1.10}

test bondwire-placement-keys {placement returns its inputs, the pads and the span} -body {
    dict keys [talload::bondwire::placement side 1 1 0.1 0.3 1.5]
} -result {order feed_count downbond_count pitch gap edge pads span}

foreach {feeds downbonds roles} {
    4 5 {downbond feed downbond feed downbond feed downbond feed downbond}
    5 4 {downbond feed downbond feed downbond feed downbond feed feed}
    2 5 {downbond feed downbond feed downbond downbond downbond}
    5 2 {downbond feed downbond feed feed feed feed}
    1 1 {downbond feed}
} {
    test bondwire-placement-interleaved-$feeds-$downbonds "$feeds feeds and $downbonds downbonds alternate from a downbond" -body {
        set place [talload::bondwire::placement interleaved $feeds $downbonds 0.1 0.3 1.5]
        list [lmap pad [dict get $place pads] {lindex $pad 0}] \
            [lmap pad [dict get $place pads] {format %.2f [lindex $pad 1]}] [format %.2f [dict get $place span]]
    } -result [list $roles [lmap role $roles index [lsearch -all $roles *] {format %.2f [expr {$index * 0.1}]}] \
        [format %.2f [expr {[llength $roles] * 0.1}]]]
}

foreach {name arguments expected} {
    feed-zero      {side 0 5 0.1 0.3 1.5}   {feed wire count 0 is outside 1 to 8}
    feed-nine      {side 9 5 0.1 0.3 1.5}   {feed wire count 9 is outside 1 to 8}
    downbond-zero  {side 4 0 0.1 0.3 1.5}   {downbond count 0 is outside 1 to 8}
    downbond-nine  {side 4 9 0.1 0.3 1.5}   {downbond count 9 is outside 1 to 8}
    feed-text      {side two 5 0.1 0.3 1.5} {feed wire count is not a number (got 'two')}
    downbond-half  {side 4 2.5 0.1 0.3 1.5} {downbond count must be a whole number (got 2.5)}
    order          {diagonal 4 5 0.1 0.3 1.5} {placement order 'diagonal' is not known (known: side, apart, interleaved)}
    order-separate {separate 4 5 0.1 0.3 1.5} {placement order 'separate' is not known (known: side, apart, interleaved)}
    order-empty    {{} 4 5 0.1 0.3 1.5}     {placement order '' is not known (known: side, apart, interleaved)}
    pitch-text     {side 4 5 0.1mm 0.3 1.5} {bond wire pitch is not a number (got '0.1mm')}
    gap-empty      {side 4 5 0.1 {} 1.5}    {bond wire gap is not a number (got '')}
    edge-nan       {side 4 5 0.1 0.3 nan}   {pad edge is not a finite number (got 'nan')}
    gap-under      {apart 4 5 0.1 0.0999 1.5} {placement apart needs a gap of at least the pitch 0.1 mm (got 0.0999 mm)}
    span-over      {side 4 5 0.1 0.3 0.8999} {placement side of 4 feed and 5 downbond pads spans 0.90 mm, more than the 0.8999 mm pad edge}
    span-apart     {apart 4 5 0.1 1.0 1.5}  {placement apart of 4 feed and 5 downbond pads spans 1.80 mm, more than the 1.5 mm pad edge}
    span-interleaved {interleaved 8 8 0.1 0.3 1.5} {placement interleaved of 8 feed and 8 downbond pads spans 1.60 mm, more than the 1.5 mm pad edge}
} {
    test bondwire-placement-refuse-$name "placement $arguments is refused by name" -body {
        talload::bondwire::placement {*}$arguments
    } -returnCodes error -result $expected
}

foreach {name arguments span} {
    feed-one      {side 1 8 0.1 0.3 1.5}      0.90
    feed-eight    {side 8 1 0.1 0.3 1.5}      0.90
    gap-at-pitch  {apart 4 5 0.1 0.1 1.5}     0.90
    span-under    {side 4 5 0.1 0.3 0.9001}   0.90
    span-at       {side 4 5 0.1 0.3 0.9}      0.90
    apart-at      {apart 4 5 0.1 1.0 1.8}     1.80
    eight-eight   {interleaved 8 8 0.1 0.3 1.6} 1.60
} {
    test bondwire-placement-accept-$name "placement $arguments is accepted" -body {
        format %.2f [dict get [talload::bondwire::placement {*}$arguments] span]
    } -result $span
}

test bondwire-placement-gap-side {apart at a gap of one pitch puts the pads where side does} -body {
    expr {[dict get [talload::bondwire::placement apart 4 5 0.1 0.1 1.5] pads] \
        eq [dict get [talload::bondwire::placement side 4 5 0.1 0.1 1.5] pads]}
} -result 1

# supply loop
set base [dict create order side feed_count 4 feed_length 0.311 downbond_count 5 downbond_length 0.3 \
    pitch $pitch gap 0.3 edge 2.0 diameter $diameter f0 $f0]

proc loop {args} {
    global base
    talload::bondwire::loop [dict merge $base $args]
}

test bondwire-loop-keys {loop returns the set, the pads, the matrix and the loop figures} -body {
    dict keys [loop]
} -result {order feed_count feed_length downbond_count downbond_length pitch gap edge diameter f0 pads matrix inductance resistance q feed_r downbond_r shares feed_inductance downbond_inductance feed_resistance downbond_resistance}

# one feed of 0.311 mm at 0 mm, downbonds of 0.3 mm at 0.1 and 0.2 mm: the 3x3 inverse by
# cofactors, a = G11, b = G12 + G13, c = the sum of the downbond block, L = (a + c - 2b) / (ac - b^2)
test bondwire-loop-hand {one feed and two downbonds of unequal length against the hand solution} -body {
    set near_mutual [expr {0.5 * ([talload::bondwire::mutual 0.311 0.1] + [talload::bondwire::mutual 0.3 0.1] \
        - [talload::bondwire::mutual 0.011 0.1])}]
    set far_mutual [expr {0.5 * ([talload::bondwire::mutual 0.311 0.2] + [talload::bondwire::mutual 0.3 0.2] \
        - [talload::bondwire::mutual 0.011 0.2])}]
    set downbond_mutual [talload::bondwire::mutual 0.3 0.1]
    set s11 0.311e-9
    set s12 [expr {-$near_mutual}]
    set s13 [expr {-$far_mutual}]
    set s22 0.3e-9
    set s23 $downbond_mutual
    set s33 0.3e-9
    set determinant [expr {$s11 * ($s22 * $s33 - $s23 * $s23) - $s12 * ($s12 * $s33 - $s23 * $s13) \
        + $s13 * ($s12 * $s23 - $s22 * $s13)}]
    set g11 [expr {($s22 * $s33 - $s23 * $s23) / $determinant}]
    set g12 [expr {($s13 * $s23 - $s12 * $s33) / $determinant}]
    set g13 [expr {($s12 * $s23 - $s13 * $s22) / $determinant}]
    set g22 [expr {($s11 * $s33 - $s13 * $s13) / $determinant}]
    set g23 [expr {($s12 * $s13 - $s11 * $s23) / $determinant}]
    set g33 [expr {($s11 * $s22 - $s12 * $s12) / $determinant}]
    set a $g11
    set b [expr {$g12 + $g13}]
    set c [expr {$g22 + 2.0 * $g23 + $g33}]
    set hand [expr {($a + $c - 2.0 * $b) / ($a * $c - $b * $b)}]

    set loop [loop feed_count 1 downbond_count 2]
    list [near [dict get $loop inductance] $hand 1e-9] [near $hand 0.38368481e-9 1e-7] \
        [near [lindex [dict get $loop matrix] 0 1] [expr {-0.06782001e-9}] 1e-6] \
        [lmap share [dict get $loop shares] {format %.4f $share}]
} -result {1 1 1 {1.0000 0.5575 0.4425}}

test bondwire-loop-resistance {loop R weights each wire by the square of its share} -body {
    set loop [loop]
    set resistance 0.0
    foreach pad [dict get $loop pads] share [dict get $loop shares] {
        set each [dict get $loop [expr {[lindex $pad 0] eq "feed" ? "feed_r" : "downbond_r"}]]
        set resistance [expr {$resistance + $each * $share * $share}]
    }
    list [near [dict get $loop resistance] $resistance 1e-12] \
        [near [dict get $loop feed_r] [talload::bondwire::resistance 0.311 $diameter $f0] 1e-12] \
        [near [dict get $loop downbond_r] [talload::bondwire::resistance 0.3 $diameter $f0] 1e-12] \
        [near [dict get $loop q] [expr {2.0 * acos(-1) * $f0 * [dict get $loop inductance] / $resistance}] 1e-12]
} -result {1 1 1 1}

test bondwire-loop-shares {the feed shares and the downbond shares each sum to one} -body {
    set wrong {}
    foreach order {side apart interleaved} {
        set loop [loop order $order]
        set sums {feed 0.0 downbond 0.0}
        foreach pad [dict get $loop pads] share [dict get $loop shares] {
            dict set sums [lindex $pad 0] [expr {[dict get $sums [lindex $pad 0]] + $share}]
        }
        dict for {role sum} $sums {
            if {abs($sum - 1.0) > 1e-9} {
                lappend wrong "$order $role $sum"
            }
        }
    }
    set wrong
} -result {}

test bondwire-loop-matrix {the matrix is signed: every feed to downbond term is negative, the rest positive} -body {
    set loop [loop order interleaved]
    set pads [dict get $loop pads]
    set wrong 0
    foreach first $pads line [dict get $loop matrix] {
        foreach second $pads value $line {
            if {($value < 0.0) != ([lindex $first 0] ne [lindex $second 0])} {
                incr wrong
            }
        }
    }
    list [llength $pads] $wrong
} -result {9 0}

test bondwire-loop-pads {pads carry their role, position and length} -body {
    lmap pad [dict get [loop feed_count 2 downbond_count 1] pads] {
        list [lindex $pad 0] [format %.2f [lindex $pad 1]] [lindex $pad 2]
    }
} -result {{feed 0.00 0.311} {feed 0.10 0.311} {downbond 0.20 0.3}}

# reference figures, pitch 0.1 mm, 25 um gold, 2.45 GHz, 4 feed and 5 downbond wires
set table {
    side        0.311 0.3 0.3 0.16279
    side        0.4   0.4 0.3 0.21522
    apart       0.3   0.3 0.3 0.17901
    apart       0.3   0.3 1.0 0.19551
    interleaved 0.311 0.3 0.3 0.10057
}

# rows of the table that the loop of an interpreter misses by more than 1e-4
proc table_misses {interpreter} {
    global base table
    set misses {}
    foreach {order feed_length downbond_length gap nanohenry} $table {
        set set [dict merge $base [dict create order $order feed_length $feed_length \
            downbond_length $downbond_length gap $gap]]
        set loop [interp eval $interpreter [list talload::bondwire::loop $set]]
        if {![near [dict get $loop inductance] [expr {$nanohenry * 1e-9}] 1e-4]} {
            lappend misses [list $order $feed_length $downbond_length $gap]
        }
    }
    return $misses
}

test bondwire-loop-table {loop reproduces the reference figures within 1e-4} -body {
    table_misses {}
} -result {}

test bondwire-loop-reversed {the deliberate sign bug gives 0.2611 nH side by side and fails the table} -setup {
    set folder [file join [configure -tmpdir] bondwire_reversed]
    file delete -force $folder
    file mkdir $folder
    set copy [file join $folder bondwire.tcl]
    exec patch --quiet --output=$copy [file join $root lib talload bondwire.tcl] \
        [file join $root tests cases bondwire coupling_sign_reversed.patch]
    set reversed [interp create]
    $reversed eval [list lappend auto_path [file join $root lib talload]]
    $reversed eval [list source $copy]
} -body {
    set loop [$reversed eval [list talload::bondwire::loop $base]]
    list [format %.4f [expr {[dict get $loop inductance] * 1e9}]] [table_misses $reversed]
} -cleanup {
    interp delete $reversed
    file delete -force $folder
} -result {0.2611 {{side 0.311 0.3 0.3} {side 0.4 0.4 0.3} {apart 0.3 0.3 0.3} {apart 0.3 0.3 1.0} {interleaved 0.311 0.3 0.3}}}

test bondwire-loop-order {interleaving lowers the loop against side by side, and a wider gap raises it} -body {
    set side [dict get [loop] inductance]
    set interleaved [dict get [loop order interleaved] inductance]
    set near_gap [dict get [loop order apart gap 0.3] inductance]
    set far_gap [dict get [loop order apart gap 1.0] inductance]
    list [expr {$interleaved < $side}] [expr {$side < $near_gap}] [expr {$near_gap < $far_gap}]
} -result {1 1 1}

test bondwire-loop-swapped {feeds and downbonds of swapped lengths and counts give the mirror loop} -body {
    set first [loop order apart feed_count 2 feed_length 0.5 downbond_count 3 downbond_length 0.3]
    set second [loop order apart feed_count 3 feed_length 0.3 downbond_count 2 downbond_length 0.5]
    list [near [dict get $first inductance] [dict get $second inductance] 1e-12] \
        [expr {[dict get $first inductance] != [dict get [loop order apart feed_count 2 feed_length 0.3 \
            downbond_count 3 downbond_length 0.5] inductance]}]
} -result {1 1}

test bondwire-loop-eight {8 feed and 8 downbond wires of 3 mm at the narrowest pitch solve} -body {
    set loop [loop feed_count 8 downbond_count 8 feed_length 3.0 downbond_length 3.0 pitch 0.04 edge 5.0]
    list [llength [dict get $loop matrix]] [expr {[dict get $loop inductance] > 0.0}]
} -result {16 1}

foreach {name change expected} {
    feed-short     {feed_length 0.29}     {feed wire length 0.29 mm is outside 0.3 to 3 mm}
    feed-long      {feed_length 3.01}     {feed wire length 3.01 mm is outside 0.3 to 3 mm}
    downbond-short {downbond_length 0.29} {downbond length 0.29 mm is outside 0.3 to 3 mm}
    downbond-long  {downbond_length 3.01} {downbond length 3.01 mm is outside 0.3 to 3 mm}
    feed-text      {feed_length 0.3mm}    {feed wire length is not a number (got '0.3mm')}
    downbond-empty {downbond_length {}}   {downbond length is not a number (got '')}
    feed-nine      {feed_count 9}         {feed wire count 9 is outside 1 to 8}
    feed-zero      {feed_count 0}         {feed wire count 0 is outside 1 to 8}
    downbond-nine  {downbond_count 9}     {downbond count 9 is outside 1 to 8}
    downbond-zero  {downbond_count 0}     {downbond count 0 is outside 1 to 8}
    diameter-text  {diameter 25um}        {bond wire diameter is not a number (got '25um')}
    f0-text        {f0 2.45GHz}           {bond wire f0 is not a number (got '2.45GHz')}
    pitch-touching {pitch 0.025}          {bond wire pitch 0.025 mm is not above the wire diameter 25 um}
    gap-under      {order apart gap 0.0999} {placement apart needs a gap of at least the pitch 0.1 mm (got 0.0999 mm)}
    order          {order separate}       {placement order 'separate' is not known (known: side, apart, interleaved)}
    span           {edge 0.8999}          {placement side of 4 feed and 5 downbond pads spans 0.90 mm, more than the 0.8999 mm pad edge}
} {
    test bondwire-loop-refuse-$name "a set with $change is refused by name" -body {
        loop {*}$change
    } -returnCodes error -result $expected
}

foreach {name change} {
    feed-short     {feed_length 0.3}
    feed-long      {feed_length 3.0}
    downbond-short {downbond_length 0.3}
    downbond-long  {downbond_length 3.0}
    pitch-apart    {pitch 0.0251}
    gap-at-pitch   {order apart gap 0.1}
} {
    test bondwire-loop-accept-$name "a set with $change is accepted" -body {
        set loop [loop {*}$change]
        dict for {key value} $change {
            if {[dict get $loop $key] != $value} {
                error "$key is [dict get $loop $key]"
            }
        }
        list ok
    } -result ok
}

foreach key {order feed_count feed_length downbond_count downbond_length pitch gap edge diameter f0} {
    test bondwire-loop-missing-$key "a set without $key is refused" -body {
        talload::bondwire::loop [dict remove $base $key]
    } -returnCodes error -result "bond wire set key $key is missing"
}

test bondwire-loop-not-dict {a set that is not a dict is refused} -body {
    talload::bondwire::loop {order side feed_count}
} -returnCodes error -result {bond wire set is not a dict}

# feed length fit
set loop_short [dict get [loop feed_length 0.3] inductance]
set loop_long [dict get [loop feed_length 3.0] inductance]

test bondwire-fit-loop {0.5 nH side by side is reached within 1e-6} -body {
    set fit [talload::bondwire::fit_loop $base 0.5e-9]
    set check [loop feed_length [dict get $fit feed_length]]
    list [near [dict get $fit inductance] 0.5e-9 1e-6] [dict get $fit target] \
        [expr {[dict get $check inductance] == [dict get $fit inductance]}] \
        [expr {[dict get $fit feed_length] > 0.3 && [dict get $fit feed_length] < 3.0}]
} -result {1 5e-10 1 1}

test bondwire-fit-loop-table {the side figure 0.16279 nH gives back a feed of 0.311 mm} -body {
    format %.3f [dict get [talload::bondwire::fit_loop $base 0.16279e-9] feed_length]
} -result 0.311

foreach {name target length} [list \
        short-at $loop_short 0.3 \
        short-within [expr {$loop_short * (1 - 0.9e-6)}] 0.3 \
        long-at $loop_long 3.0 \
        long-within [expr {$loop_long * (1 + 0.9e-6)}] 3.0] {
    test bondwire-fit-loop-$name "a target within the tolerance of the $name end takes $length mm" -body {
        dict get [talload::bondwire::fit_loop $base $target] feed_length
    } -result $length
}

foreach {name target} [list \
        short-past [expr {$loop_short * (1 - 1.1e-6)}] \
        long-past [expr {$loop_long * (1 + 1.1e-6)}]] {
    test bondwire-fit-loop-$name "a target past the $name end is refused with the reach" -body {
        talload::bondwire::fit_loop $base $target
    } -returnCodes error -match glob \
        -result "supply loop target * nH is out of reach of placement side of 4 feed and 5 downbond wires ([format %.4f [expr {$loop_short * 1e9}]] to [format %.4f [expr {$loop_long * 1e9}]] nH)"
}

test bondwire-fit-loop-reach {the reach of 4 feeds and 5 downbonds side by side, by hand figures} -body {
    list [format %.4f [expr {$loop_short * 1e9}]] [format %.4f [expr {$loop_long * 1e9}]]
} -result {0.1594 1.8685}

test bondwire-fit-loop-falling {downbonds of 3 mm make the loop fall with the feed, so the fit is refused} -body {
    set first [dict get [loop feed_length 0.3 downbond_length 3.0] inductance]
    set second [dict get [loop feed_length 0.4 downbond_length 3.0] inductance]
    set failed [catch {talload::bondwire::fit_loop [dict replace $base downbond_length 3.0] 1e-9} message]
    list $failed [expr {$second < $first}] [expr {$message eq [format "supply loop of placement side of 4 feed and 5 downbond wires falls from %.4f to %.4f nH as the feed grows from 0.3 to 0.4 mm, so the feed length has no single fit" \
        [expr {$first * 1e9}] [expr {$second * 1e9}]]}]
} -result {1 1 1}

test bondwire-fit-loop-rising {downbonds of 0.3 mm keep the loop rising, in every order} -body {
    lmap order {side apart interleaved} {
        set fit [talload::bondwire::fit_loop [dict replace $base order $order feed_count 8 downbond_count 8] 0.3e-9]
        near [dict get $fit inductance] 0.3e-9 1e-6
    }
} -result {1 1 1}

test bondwire-fit-loop-garbled {a garbled target is refused} -body {
    talload::bondwire::fit_loop $base 0.5nH
} -returnCodes error -result {supply loop target inductance is not a number (got '0.5nH')}

test bondwire-fit-loop-set {a fit on a garbled set is refused by the loop} -body {
    talload::bondwire::fit_loop [dict replace $base downbond_count 9] 0.5e-9
} -returnCodes error -result {downbond count 9 is outside 1 to 8}

# supply loop lines
test bondwire-lines-small {one feed and two downbonds side by side} -body {
    talload::bondwire::loop_lines [loop feed_count 1 downbond_count 2]
} -result {Lfeed1 vdd1 feed1 3.11e-10
Rfeed1 feed1 main_drain 0.060831473
Ldown1 vss down1 3e-10
Rdown1 down1 ground 0.058679877
Ldown2 vss down2 3e-10
Rdown2 down2 ground 0.058679877
Kfeed1_down1 Lfeed1 Ldown1 -0.22203275
Kfeed1_down2 Lfeed1 Ldown2 -0.13382006
Kdown1_down2 Ldown1 Ldown2 0.21953745}

test bondwire-lines-count {8 and 8 wires take 32 element lines and 120 K lines} -body {
    set lines [split [talload::bondwire::loop_lines [loop feed_count 8 downbond_count 8]] \n]
    list [llength [lsearch -all -regexp $lines {^[LR]}]] [llength [lsearch -all -regexp $lines {^K}]]
} -result {32 120}

test bondwire-lines-sign {only the K lines between a feed and a downbond are negative} -body {
    set wrong {}
    foreach line [split [talload::bondwire::loop_lines [loop order interleaved]] \n] {
        if {![string match K* $line]} {
            continue
        }
        lassign $line name first second coupling
        set crossing [expr {[string match Lfeed* $first] != [string match Lfeed* $second]}]
        if {($coupling < 0.0) != $crossing || abs($coupling) >= 1.0} {
            lappend wrong $line
        }
    }
    set wrong
} -result {}

test bondwire-lines-missing {a loop without its matrix is refused} -body {
    talload::bondwire::loop_lines [dict remove [loop] matrix]
} -returnCodes error -result {supply loop key matrix is missing}

# the two branches of the benches
test bondwire-branches-sum {the feed and downbond branches add up to the loop, L and R} -body {
    set loop [talload::bondwire::loop [dict create order side feed_count 4 feed_length 0.311 downbond_count 5 \
        downbond_length 0.3 pitch 0.1 gap 0.1 edge 2.0 diameter 25.0 f0 2.45e9]]
    set lines [split [talload::bondwire::loop_branches $loop] \n]
    set values [lmap line $lines {lindex $line 3}]
    lassign $values feed_l feed_r down_l down_r
    list [llength $lines] [near [expr {$feed_l + $down_l}] [dict get $loop inductance] 1e-7] \
        [near [expr {$feed_r + $down_r}] [dict get $loop resistance] 1e-7] \
        [expr {$down_l < 0.3e-9 / 5 * 2}] [lmap line $lines {lrange $line 0 2}]
} -result {4 1 1 1 {{Lfeed vdd1 feed} {Rfeed feed main_drain} {Ldown vss down} {Rdown down ground}}}

test bondwire-branches-negative {a branch without positive inductance is refused} -body {
    talload::bondwire::loop_branches {feed_inductance 2e-10 downbond_inductance -1e-12
        feed_resistance 0.02 downbond_resistance 0.01}
} -returnCodes error -result {the downbond branch of the supply loop has -0.001 nH, so the set needs its coupled form}

test bondwire-branches-missing {a loop without its branch figures is refused by name} -body {
    talload::bondwire::loop_branches {feed_inductance 2e-10 downbond_inductance 1e-10 feed_resistance 0.02}
} -returnCodes error -result {supply loop key downbond_resistance is missing}

test bondwire-branches-garbled {a garbled branch figure is refused by name} -body {
    talload::bondwire::loop_branches {feed_inductance 2e-10 downbond_inductance 1nH
        feed_resistance 0.02 downbond_resistance 0.01}
} -returnCodes error -match glob -result {supply loop downbond_inductance*}

# design keys
set design [talload::core::read [file join $root designs pa2g45.tcl]]

test bondwire-check-pa2g45 {the wire keys of pa2g45 pass} -body {
    expr {[talload::bondwire::check $design] eq $design}
} -result 1

set wired [dict merge $design {feed_count 4 wire_order separate wire_gap 0.3 pad_edge 1.5}]

test bondwire-check-wired {pa2g45 with the supply-loop keys passes} -body {
    expr {[talload::bondwire::check $wired] eq $wired}
} -result 1

test bondwire-downbond {the downbond array of pa2g45 is 0.1378 nH} -body {
    set downbond [wires [dict get $design downbond_count] [dict get $design downbond_length]]
    nanohenry $downbond
} -result 0.1378

foreach {key low high below above} {
    wire_diameter   15.0 50.0 14.9  50.1
    wire_pitch      0.04 0.5  0.039 0.501
    feed_count      1    8    0     9
    downbond_count  1    8    0     9
    downbond_length 0.3  3.0  0.29  3.01
    wire_gap        0.1  3.0  0.09  3.01
    pad_edge        0.2  5.0  0.19  5.01
} {
    foreach value [list $below $above] {
        test bondwire-check-$key-$value "$key = $value is refused by name" -body {
            talload::bondwire::check [dict replace $wired $key $value]
        } -returnCodes error -match glob -result "design $key = $value is outside $low to $high*"
    }
    foreach value [list $low $high] {
        test bondwire-check-$key-edge-$value "$key = $value is accepted" -body {
            dict get [talload::bondwire::check [dict replace $wired $key $value]] $key
        } -result $value
    }
    test bondwire-check-$key-missing "a missing $key is refused" -body {
        talload::bondwire::check [dict remove $wired $key]
    } -returnCodes error -result "design key $key is missing"
    test bondwire-check-$key-garbled "a garbled $key is refused" -body {
        talload::bondwire::check [dict replace $wired $key 0.1.2]
    } -returnCodes error -result "design $key is not a number (got '0.1.2')"
}

foreach key {feed_count downbond_count} {
    test bondwire-check-$key-half "a $key of 2.5 is refused" -body {
        talload::bondwire::check [dict replace $wired $key 2.5]
    } -returnCodes error -result "design $key must be a whole number (got 2.5)"

    test bondwire-check-$key-float "a $key written 3.0 is accepted" -body {
        dict get [talload::bondwire::check [dict replace $wired $key 3.0]] $key
    } -result 3.0
}

foreach order {side apart interleaved separate} {
    test bondwire-check-order-$order "wire_order $order is accepted" -body {
        dict get [talload::bondwire::check [dict replace $wired wire_order $order]] wire_order
    } -result $order
}

foreach {name order} {capital Side empty {} two {side apart} word diagonal} {
    test bondwire-check-order-$name "wire_order '$order' is refused" -body {
        talload::bondwire::check [dict replace $wired wire_order $order]
    } -returnCodes error -result "design wire_order = '$order' is not one of side, apart, interleaved, separate"
}

test bondwire-check-order-missing {a missing wire_order is refused} -body {
    talload::bondwire::check [dict remove $wired wire_order]
} -returnCodes error -result {design key wire_order is missing}

# pads of pa2g45 with 4 feeds and 3 downbonds
foreach {name change expected} {
    apart-gap-under {wire_order apart wire_pitch 0.2 wire_gap 0.1999}
        {design wire_order = apart: placement apart needs a gap of at least the pitch 0.2 mm (got 0.1999 mm)}
    apart-span-over {wire_order apart wire_gap 1.0 pad_edge 1.59}
        {design wire_order = apart: placement apart of 4 feed and 3 downbond pads spans 1.60 mm, more than the 1.59 mm pad edge}
    side-span-over {wire_order side pad_edge 0.69}
        {design wire_order = side: placement side of 4 feed and 3 downbond pads spans 0.70 mm, more than the 0.69 mm pad edge}
    interleaved-span-over {wire_order interleaved feed_count 8 pad_edge 1.09}
        {design wire_order = interleaved: placement interleaved of 8 feed and 3 downbond pads spans 1.10 mm, more than the 1.09 mm pad edge}
} {
    test bondwire-check-placement-$name "a design with $change is refused" -body {
        talload::bondwire::check [dict replace $wired {*}$change]
    } -returnCodes error -result $expected
}

foreach {name change} {
    apart-gap-at    {wire_order apart wire_pitch 0.2 wire_gap 0.2}
    apart-span-at   {wire_order apart wire_gap 1.0 pad_edge 1.6}
    side-span-under {wire_order side pad_edge 0.71}
    separate-small  {wire_order separate pad_edge 0.2}
} {
    test bondwire-check-placement-$name "a design with $change is accepted" -body {
        dict get [talload::bondwire::check [dict replace $wired {*}$change]] wire_order
    } -result [dict get $change wire_order]
}

test bondwire-check-pitch-diameter {a 50 um wire at 0.05 mm pitch is refused} -body {
    talload::bondwire::check [dict replace $wired wire_diameter 50.0 wire_pitch 0.05]
} -returnCodes error -result {design wire_pitch = 0.05 mm is not above wire_diameter = 50.0 um}

test bondwire-check-pitch-clear {a 50 um wire at 0.0501 mm pitch is accepted} -body {
    dict get [talload::bondwire::check [dict replace $wired wire_diameter 50.0 wire_pitch 0.0501]] wire_pitch
} -result 0.0501

test bondwire-check-not-dict {a design that is not a dict is refused} -body {
    talload::bondwire::check {wire_pitch}
} -returnCodes error -result {design is not a dict}

cleanupTests
