if {[info exists env(SWITCH_DEVICE)]} {
    set device_file [file normalize $env(SWITCH_DEVICE)]
} else {
    set device_file [file join $root build pa2g45 device.tcl]
}
if {[info exists env(SWITCH_BUILD)]} {
    set build [file normalize $env(SWITCH_BUILD)]
} else {
    set build [file join $root build pa2g45]
}
lappend auto_path [file join $root lib talload]
package require talload::core
package require talload::finger
set device [talload::core::read $device_file]
set cell pa2g45_switch

# sizes in nm
set finger_w [nm [dict get $device finger_w]]
set length [nm [dict get $device length]]
set group_fingers [dict get $device group_fingers]
set groups [dict get $device groups]
set mim_side [nm [dict get $device mim_side]]
set mim_units [dict get $device mim_units]

if {$groups * $group_fingers != [dict get $device fingers]} {
    error "device.tcl: fingers is not groups * group_fingers"
}
# the drain and source halves of a finger each need one via row
if {$finger_w < 1200} {
    error "device.tcl: finger_w under 1.2 um leaves no room for the split straps"
}
if {$group_fingers > [talload::finger::group_fingers_max [dict get $device length]]} {
    error "device.tcl: a group of $group_fingers fingers reaches past the latch-up tie distance"
}

# finger group rules
set contact [nm $talload::finger::contact]
set contact_gate [nm $talload::finger::contact_gate]
set diff_end [nm $talload::finger::diff_end]
set pitch [expr {$length + 2 * ($contact_gate + $contact / 2)}]
set diff_width [expr {2 * $diff_end + $group_fingers * $pitch}]
set bar_gap 300
set bar_height 360
set group_pitch [expr {$finger_w + 2 * $bar_gap + $bar_height}]

# floorplan
set bus_width [nm $talload::finger::bus_width]
set bus_gap [nm $talload::finger::bus_gap]
set spine_gap [nm $talload::finger::spine_gap]
set drain_gap 1000
set ring_width [nm $talload::finger::tap_width]
set ring_gap 600
set vss_spine_width [nm $talload::finger::vss_spine_width]
set drain_spine_width 12000
set header_height 12000
set header_gap 2000
set pad_size 2000
set gate_header_height 3000
set feed_width 8000
set gate_strap_width 7000
set top_metal_width 1640
set top_metal_space 1640
set mim_space 600
set mim_m5_margin 600
set mim_row_gap 1000

# columns of groups, every other one mirrored so that neighbours share a spine
set column_width [expr {$spine_gap + $bus_width + $bus_gap + $diff_width + $drain_gap}]
set spine_width [expr {($vss_spine_width + $drain_spine_width) / 2}]
set columns [expr {round(sqrt(double($groups) * $group_pitch / ($column_width + $spine_width)))}]
set columns [expr {max(1, min($groups, $columns))}]
set rows [expr {($groups + $columns - 1) / $columns}]
set columns [expr {($groups + $rows - 1) / $rows}]

# spines alternate vss (even) and drain (odd)
set x 0
for {set spine 0} {$spine <= $columns} {incr spine} {
    set spine_x0($spine) $x
    set spine_x1($spine) [expr {$x + ($spine % 2 ? $drain_spine_width : $vss_spine_width)}]
    set x [expr {$spine_x1($spine) + $column_width}]
}
for {set column 0} {$column < $columns} {incr column} {
    set left $spine_x1($column)
    if {$column % 2 == 0} {
        set bus_x0($column) [expr {$left + $spine_gap}]
        set diff_x0($column) [expr {$bus_x0($column) + $bus_width + $bus_gap}]
        set drain_spine($column) [expr {$column + 1}]
        set vss_spine($column) $column
    } else {
        set diff_x0($column) [expr {$left + $drain_gap}]
        set bus_x0($column) [expr {$diff_x0($column) + $diff_width + $bus_gap}]
        set drain_spine($column) $column
        set vss_spine($column) [expr {$column + 1}]
    }
    set bus_x1($column) [expr {$bus_x0($column) + $bus_width}]
    set count($column) [expr {min($rows, $groups - $column * $rows)}]
}
set last_spine $columns
set x_max $spine_x1($last_spine)

set array_y0 [expr {-$bar_gap - $bar_height}]
set array_y1 [expr {$rows * $group_pitch - $bar_gap}]
set gate_y0 [expr {$array_y1 + $ring_gap}]
set gate_y1 [expr {$gate_y0 + $gate_header_height}]

set ring_x0 [expr {$spine_x1(0) - $ring_width}]
set ring_x1 [expr {$spine_x0($last_spine) + $ring_width}]
set ring_y0 [expr {$array_y0 - $ring_gap - $ring_width}]
set ring_y1 [expr {$gate_y1 + $ring_gap + $ring_width}]

proc draw_group {x0 y drain_x0 drain_x1 source_x0 source_x1} {
    global finger_w length group_fingers contact contact_gate pitch diff_end diff_width
    set half [expr {5 * ($finger_w / 10)}]
    set top [expr {$y + $finger_w}]

    rect hvndiff $x0 $y [expr {$x0 + $diff_width}] $top

    # gates, with poly out to the bars
    for {set finger 0} {$finger < $group_fingers} {incr finger} {
        set gx0 [expr {$x0 + $diff_end + $finger * $pitch + $contact / 2 + $contact_gate}]
        set gx1 [expr {$gx0 + $length}]
        rect hvnmos $gx0 $y $gx1 $top
        rect poly $gx0 [expr {$y - 300}] $gx1 $y
        rect poly $gx0 $top $gx1 [expr {$top + 300}]
    }

    # straps: drain over the upper half, source over the lower half
    set strap_gap [expr {10 * (min(1000, $finger_w - 840) / 10)}]
    set dy0 [expr {$y + $half + $strap_gap / 2}]
    set dy1 [expr {$top - 50}]
    set sy0 [expr {$y + 50}]
    set sy1 [expr {$y + $half - $strap_gap / 2}]

    # source and drain columns; even columns are drains
    for {set column 0} {$column <= $group_fingers} {incr column} {
        set cx [expr {$x0 + $diff_end + $column * $pitch}]
        rect hvndc [expr {$cx - $contact / 2}] [expr {$y + 70}] [expr {$cx + $contact / 2}] [expr {$top - 70}]
        rect m1 [expr {$cx - 130}] [expr {$y + 20}] [expr {$cx + 130}] [expr {$top - 20}]
        # metal2 only under its own strap, to keep drain and source apart
        if {$column % 2 == 0} {
            set my0 $dy0
            set my1 [expr {$top - 80}]
        } else {
            set my0 [expr {$y + 80}]
            set my1 $sy1
        }
        # short fingers need a wider landing for the metal2 minimum area
        set m2_half [expr {max(130, 10 * (144000 / ($my1 - $my0) / 20 + 1))}]
        rect m2 [expr {$cx - $m2_half}] $my0 [expr {$cx + $m2_half}] $my1
        rect via1 [expr {$cx - 100}] [expr {$my0 + 70}] [expr {$cx + 100}] [expr {$my1 - 70}]
        rect via2 [expr {$cx - 100}] [expr {$my0 + 70}] [expr {$cx + 100}] [expr {$my1 - 70}]
    }

    foreach layer {m3 m4} {
        rect $layer $drain_x0 $dy0 $drain_x1 $dy1
        rect $layer $source_x0 $sy0 $source_x1 $sy1
    }
    set vx1 [expr {$x0 + $diff_width}]
    rect via3 $x0 [expr {$dy0 + 70}] $vx1 [expr {$dy1 - 70}]
    rect via3 $x0 [expr {$sy0 + 70}] $vx1 [expr {$sy1 - 70}]
}

proc draw_gate_bar {x0 y bus_x0 bus_x1} {
    global diff_width bar_height
    set x1 [expr {$x0 + $diff_width}]
    rect poly $x0 $y $x1 [expr {$y + $bar_height}]
    rect pc [expr {$x0 + 100}] [expr {$y + 100}] [expr {$x1 - 100}] [expr {$y + 260}]
    rect m1 [expr {min($x0 + 50, $bus_x0)}] [expr {$y + 50}] [expr {max($x1 - 50, $bus_x1)}] [expr {$y + 310}]
    rect via1 [expr {$x0 + 200}] [expr {$y + 80}] [expr {$x1 - 200}] [expr {$y + 280}]
    rect m2 [expr {min($x0, $bus_x0)}] [expr {$y + 30}] [expr {max($x1, $bus_x1)}] [expr {$y + 330}]
}

# column gate bus on metal1, metal2 and metal5
proc draw_gate_bus {x0 x1 count} {
    global array_y0 gate_y0 gate_y1 group_pitch finger_w
    rect m1 $x0 $array_y0 $x1 $gate_y1
    rect m2 $x0 $array_y0 $x1 $gate_y1
    # bus via fields stop short of the header's, because cuts where two fields meet break the via spacing
    via via1 $x0 $array_y0 $x1 $gate_y0 150
    rect m5 [expr {$x0 - 300}] $array_y0 [expr {$x1 + 300}] $gate_y1

    # via stacks to metal5 between the source straps that cross the bus
    set half [expr {5 * ($finger_w / 10)}]
    set strap_gap [expr {10 * (min(1000, $finger_w - 840) / 10)}]
    set island_y0 $array_y0
    for {set row 0} {$row <= $count} {incr row} {
        if {$row < $count} {
            set island_y1 [expr {$row * $group_pitch + 50 - 300}]
        } else {
            set island_y1 $gate_y1
        }
        if {$island_y1 - $island_y0 >= 600} {
            foreach layer {m3 m4} {
                rect $layer $x0 $island_y0 $x1 $island_y1
            }
            foreach layer {via2 via3 via4} {
                via $layer $x0 $island_y0 $x1 [expr {min($island_y1, $gate_y0)}] 150
            }
        }
        set island_y0 [expr {$row * $group_pitch + $half - $strap_gap / 2 + 300}]
    }
}

prepare_cell $build $cell

# finger groups, straps out to their spines
for {set column 0} {$column < $columns} {incr column} {
    set x0 $diff_x0($column)
    set x1 [expr {$x0 + $diff_width}]
    set drain $drain_spine($column)
    set vss $vss_spine($column)
    if {$drain > $column} {
        set drain_strap [list [expr {$x0 - 50}] $spine_x1($drain)]
        set source_strap [list $spine_x0($vss) $x1]
    } else {
        set drain_strap [list $spine_x0($drain) [expr {$x1 + 50}]]
        set source_strap [list $x0 $spine_x1($vss)]
    }
    for {set row 0} {$row < $count($column)} {incr row} {
        draw_group $x0 [expr {$row * $group_pitch}] {*}$drain_strap {*}$source_strap
    }
    for {set bar 0} {$bar <= $count($column)} {incr bar} {
        draw_gate_bar $x0 [expr {$bar * $group_pitch - $bar_gap - $bar_height}] $bus_x0($column) $bus_x1($column)
    }
    draw_gate_bus $bus_x0($column) $bus_x1($column) $count($column)
}

# gate header and its single feed to the pin
set header_x1 [expr {$spine_x0($last_spine) - $spine_gap}]
foreach layer {m1 m2 m3 m4 m5} {
    rect $layer $bus_x0(0) $gate_y0 $header_x1 $gate_y1
}
foreach layer {via1 via2 via3 via4} {
    via $layer $bus_x0(0) $gate_y0 $header_x1 $gate_y1 200
}

# topmetal1 over the header, in one piece between neighbouring vss spines
for {set spine 0} {$spine < $last_spine} {incr spine 2} {
    set x0 [expr {$spine_x1($spine) + $top_metal_space}]
    set x1 [expr {$spine_x0([expr {min($spine + 2, $last_spine)}]) - $top_metal_space}]
    if {$x1 - $x0 < $top_metal_width} {
        continue
    }
    rect m6 $x0 $gate_y0 $x1 $gate_y1
    via via5 $x0 $gate_y0 $x1 $gate_y1 320
}

# topmetal1 strap down each column, on a row of via5 beside the bus
for {set column 0} {$column < $columns} {incr column} {
    if {$column % 2 == 0} {
        set x0 [expr {$spine_x1($vss_spine($column)) + $top_metal_space}]
        set x1 [expr {min($x0 + $gate_strap_width, $spine_x0($drain_spine($column)) - $top_metal_space)}]
        set via_x0 [expr {$x0 + 320}]
        set via_x1 [expr {$x0 + 1100}]
    } else {
        set x1 [expr {$spine_x0($vss_spine($column)) - $top_metal_space}]
        set x0 [expr {max($x1 - $gate_strap_width, $spine_x1($drain_spine($column)) + $top_metal_space)}]
        set via_x0 [expr {$x1 - 1100}]
        set via_x1 [expr {$x1 - 320}]
    }
    # a column too narrow for the strap keeps to its bus
    if {$x1 - $x0 < $top_metal_width} {
        continue
    }
    rect m6 $x0 $array_y0 $x1 $gate_y1
    rect m5 [expr {min($via_x0, $bus_x0($column))}] $array_y0 [expr {max($via_x1, $bus_x1($column))}] $gate_y1
    rect via5 $via_x0 [expr {$array_y0 + 320}] $via_x1 $gate_y0
}

set pad_x0 [expr {($bus_x0(0) + $bus_x1(0)) / 2 - $pad_size / 2}]
set pad_y0 [expr {$ring_y1 + 1000}]
set pad_y1 [expr {$pad_y0 + $pad_size}]
rect m2 $pad_x0 $pad_y0 [expr {$pad_x0 + $pad_size}] $pad_y1
rect m2 $bus_x0(0) $gate_y1 [expr {$bus_x0(0) + $feed_width}] $pad_y1

# guard ring, tied to the outer vss spines
draw_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width
rect m2 $spine_x0(0) $ring_y0 $spine_x1(0) $ring_y1
via via1 $ring_x0 $ring_y0 $spine_x1(0) $ring_y1 200
via via2 $spine_x0(0) $ring_y0 [expr {$ring_x0 - 100}] $ring_y1 300
if {$last_spine % 2 == 0} {
    rect m2 $spine_x0($last_spine) $ring_y0 $x_max $ring_y1
    via via1 $spine_x0($last_spine) $ring_y0 $ring_x1 $ring_y1 200
    via via2 [expr {$ring_x1 + 100}] $ring_y0 $x_max $ring_y1 300
}

# taps under the inner vss spines keep every column within the latch-up distance
for {set spine 2} {$spine < $last_spine} {incr spine 2} {
    set x0 $spine_x0($spine)
    set x1 $spine_x1($spine)
    set middle [expr {($x0 + $x1) / 2}]
    draw_tap [expr {$middle - $ring_width / 2}] $array_y0 [expr {$middle + $ring_width / 2}] $array_y1
    rect m2 $x0 $array_y0 $x1 $array_y1
    via via1 [expr {$middle - $ring_width / 2}] $array_y0 [expr {$middle + $ring_width / 2}] $array_y1 200
    via via2 $x0 $array_y0 [expr {$middle - $ring_width / 2 - 100}] $array_y1 300
    via via2 [expr {$middle + $ring_width / 2 + 100}] $array_y0 $x1 $array_y1 300
}

# drain header under the array, padding bank under the header
set header_y1 [expr {$ring_y0 - $header_gap}]
set header_y0 [expr {$header_y1 - $header_height}]
set bank_y1 [expr {$header_y0 - 1000}]
set bank_x0 [expr {$spine_x0(0) + $mim_m5_margin}]
set row_units [expr {max(1, ($x_max - $mim_m5_margin - $bank_x0 + $mim_space) / ($mim_side + $mim_space))}]
set bank_rows [expr {($mim_units + $row_units - 1) / $row_units}]
set row_pitch [expr {$mim_side + 2 * $mim_m5_margin + $mim_row_gap}]
set bank_y0 [expr {$bank_y1 - $bank_rows * $row_pitch + $mim_row_gap}]
set unit 0
for {set row 0} {$row < $bank_rows} {incr row} {
    set plate_y1 [expr {$bank_y1 - $row * $row_pitch}]
    set mim_y1 [expr {$plate_y1 - $mim_m5_margin}]
    set mim_y0 [expr {$mim_y1 - $mim_side}]
    set count_in_row [expr {min($row_units, $mim_units - $unit)}]
    set mim_x1 $bank_x0
    for {set position 0} {$position < $count_in_row} {incr position} {
        set mim_x0 [expr {$bank_x0 + $position * ($mim_side + $mim_space)}]
        set mim_x1 [expr {$mim_x0 + $mim_side}]
        draw_mim $mim_x0 $mim_y0 $mim_side
        incr unit
    }
    rect m5 $spine_x0(0) [expr {$mim_y0 - $mim_m5_margin}] [expr {$mim_x1 + $mim_m5_margin}] $plate_y1
    rect m6 [expr {$bank_x0 + 200}] [expr {$mim_y0 + 200}] [expr {max($spine_x1(1), $mim_x1 - 200)}] [expr {$mim_y1 - 200}]
}
set tm1_y0 [expr {$bank_y0 + $mim_m5_margin + 200}]
rect m6 $spine_x0(1) $header_y0 $spine_x1([expr {$last_spine - 1 + $last_spine % 2}]) $header_y1

# spines
for {set spine 0} {$spine <= $last_spine} {incr spine} {
    set x0 $spine_x0($spine)
    set x1 $spine_x1($spine)
    # inner spines end under the gate header, which crosses them
    set top [expr {$spine == 0 || $spine == $last_spine ? $ring_y1 : $array_y1}]
    rect m3 $x0 $ring_y0 $x1 $top
    rect m4 $x0 $ring_y0 $x1 $top
    via via3 $x0 $ring_y0 $x1 $top 300
    via via4 $x0 $ring_y0 $x1 $top 300
    if {$spine % 2 == 0} {
        via via5 $x0 $ring_y0 $x1 $top 450
        rect m5 $x0 [expr {$spine == 0 ? $bank_y0 : $ring_y0}] $x1 $top
        rect m6 $x0 $ring_y0 $x1 $ring_y1
        rect m7 $x0 $ring_y0 $x1 $ring_y1
        via via6 $x0 $ring_y0 $x1 $ring_y1 100
    } else {
        set top_metal [expr {$top == $ring_y1 ? $top : $gate_y0 - $top_metal_space}]
        via via5 $x0 $ring_y0 $x1 $top_metal 450
        # metal5 reaches down into the drain header, so the pin sits on vias
        rect m5 $x0 $header_y0 $x1 $top
        rect m6 $x0 $tm1_y0 $x1 $top_metal
        via via5 $x0 $header_y0 $x1 $ring_y0 450
    }
}

# vss header over the top of the array
set vss_x1 $spine_x1([expr {$last_spine - $last_spine % 2}])
rect m7 $spine_x0(0) [expr {$ring_y1 - $header_height}] $vss_x1 $ring_y1

# pins, the supplies at the middle of their headers
set last_drain [expr {$last_spine - 1 + $last_spine % 2}]
set drain_middle [expr {($spine_x0(1) + $spine_x1($last_drain)) / 2}]
set vss_middle [expr {($spine_x0(0) + $vss_x1) / 2}]
pin main_gate m2 $pad_x0 $pad_y0 [expr {$pad_x0 + $pad_size}] $pad_y1
pin main_drain m6 [expr {$drain_middle - 2000}] $header_y0 [expr {$drain_middle + 2000}] $header_y1
pin vss m7 [expr {$vss_middle - 2000}] [expr {$ring_y1 - $header_height}] [expr {$vss_middle + 2000}] $ring_y1

finish_cell $build $cell
