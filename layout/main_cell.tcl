if {[info exists env(MAIN_CELL)]} {
    set sizes_file [file normalize $env(MAIN_CELL)]
} else {
    set sizes_file [file join $root build pa2g45 main_cell.tcl]
}
if {[info exists env(MAIN_BUILD)]} {
    set build [file normalize $env(MAIN_BUILD)]
} else {
    set build [file join $root build pa2g45]
}
lappend auto_path [file join $root lib talload]
package require talload::core
package require talload::finger
source [file join $root layout rules.tcl]
source [file join $root layout array.tcl]
set sizes [talload::core::read $sizes_file]
set cell pa2g45_main

foreach key {lv_finger_w lv_length main_lv_fingers lv_group_fingers finger_w length
        main_hv_fingers group_fingers main_cgate_side main_cgate_units main_rfeed_w
        main_rfeed_l main_padding_side main_padding_units} {
    if {![dict exists $sizes $key]} {
        error "main_cell.tcl: $key is missing"
    }
}
dict with sizes {}

foreach {kind fingers per_group gate_length} [list \
        thin $main_lv_fingers $lv_group_fingers $lv_length \
        thick $main_hv_fingers $group_fingers $length] {
    if {$per_group < 1 || $fingers % $per_group != 0} {
        error "main_cell.tcl: $fingers $kind-oxide fingers do not make groups of $per_group"
    }
    if {$per_group > [talload::finger::group_fingers_max $gate_length]} {
        error "main_cell.tcl: a $kind-oxide group of $per_group fingers reaches past the latch-up tie distance"
    }
}
set lv_groups [expr {$main_lv_fingers / $lv_group_fingers}]
set hv_groups [expr {$main_hv_fingers / $group_fingers}]

set rules [rules_nm $layout_rules]
dict with rules {}
set thin [dict merge [rules_nm [device_rules thin]] {drain_half upper tie_taps 1}]
set thick [dict merge [rules_nm [device_rules thick]] {drain_half lower tie_taps 0}]

# both guard rings start at y 0, above the mid band
set y_origin [array_y_origin $rules 0]

# thick-oxide array about square
set trial [plan_array $thick $finger_w $length $group_fingers $hv_groups 1 0 $y_origin]
set spine_width [expr {($even_spine_width + $odd_spine_width) / 2}]
set hv_columns [expr {round(sqrt(double($hv_groups) * [dict get $trial group_pitch] \
    / ([dict get $trial column_width] + $spine_width)))}]
set hv_columns [expr {max(1, min($hv_groups, $hv_columns))}]
set hv [plan_array $thick $finger_w $length $group_fingers $hv_groups $hv_columns 0 $y_origin]
# thin-oxide array about square too, because its vss spines carry the switch
# current to the header
set trial [plan_array $thin $lv_finger_w $lv_length $lv_group_fingers $lv_groups 1 0 $y_origin]
set lv_columns [expr {round(sqrt(double($lv_groups) * [dict get $trial group_pitch] \
    / ([dict get $trial column_width] + $spine_width)))}]
set lv_columns [expr {max(1, min($lv_groups, $lv_columns))}]
set lv [plan_array $thin $lv_finger_w $lv_length $lv_group_fingers $lv_groups $lv_columns 0 $y_origin]
set hv_x0 [expr {[dict get $lv x_max] + $array_gap}]
set hv [plan_array $thick $finger_w $length $group_fingers $hv_groups $hv_columns $hv_x0 $y_origin]

prepare_cell $build $cell

# mid band under both arrays, joining the odd spines
set band_y1 [expr {-$header_gap}]
set band_y0 [expr {$band_y1 - $header_height}]
draw_array $lv
draw_spines $lv $band_y0
draw_array $hv
draw_spines $hv $band_y0
set hv_spines [dict get $hv spine_x1]
set last_odd [expr {[dict get $hv last_spine] % 2 ? [dict get $hv last_spine] : [dict get $hv last_spine] - 1}]
set band_x0 [lindex [dict get $lv spine_x0] 1]
set band_x1 [lindex $hv_spines $last_odd]
rect m5 $band_x0 $band_y0 $band_x1 $band_y1
rect m6 $band_x0 $band_y0 $band_x1 $band_y1
via via5 $band_x0 $band_y0 $band_x1 $band_y1 $spine_top_via_inset

# the thick-oxide ring reaches vss through the thin-oxide ring
rect m1 [expr {[dict get $lv ring_x1] - $ring_width}] 0 \
    [expr {[dict get $hv ring_x0] + $ring_width}] $ring_width

# padding bank right of the thick-oxide array, below its drain header
set right_x0 [expr {[dict get $hv x_max] + $block_gap}]
set hv_ring_y1 [dict get $hv ring_y1]
set bank_y1 [expr {$band_y0 - $mim_row_gap}]
set padding_side [nm $main_padding_side]
set padding_pitch [expr {$padding_side + $mim_space}]
set padding_row_pitch [expr {$padding_side + 2 * $mim_m5_margin + $mim_row_gap}]
set padding_y1 [expr {$hv_ring_y1 - $header_height - $block_gap}]
set padding_rows_max [expr {($padding_y1 - $bank_y1 - $block_gap + $mim_row_gap) / $padding_row_pitch}]
if {$padding_rows_max < 1} {
    error "no room for a padding row beside the thick-oxide array"
}
set padding_columns [expr {($main_padding_units + $padding_rows_max - 1) / $padding_rows_max}]
set padding_rows [expr {($main_padding_units + $padding_columns - 1) / $padding_columns}]
set padding_mim_x0 [expr {$right_x0 + $riser_width + $mim_m5_margin}]
set unit 0
for {set row 0} {$row < $padding_rows} {incr row} {
    set plate_y1 [expr {$padding_y1 - $row * $padding_row_pitch}]
    set mim_y1 [expr {$plate_y1 - $mim_m5_margin}]
    set mim_y0 [expr {$mim_y1 - $padding_side}]
    set count_in_row [expr {min($padding_columns, $main_padding_units - $unit)}]
    for {set position 0} {$position < $count_in_row} {incr position} {
        draw_mim [expr {$padding_mim_x0 + $position * $padding_pitch}] $mim_y0 $padding_side $mim_via_inset
        incr unit
    }
    set mim_x1 [expr {$padding_mim_x0 + ($count_in_row - 1) * $padding_pitch + $padding_side}]
    rect m5 $right_x0 [expr {$mim_y0 - $mim_m5_margin}] [expr {$mim_x1 + $mim_m5_margin}] $plate_y1
    rect m6 [expr {$padding_mim_x0 + $mim_plate_inset}] [expr {$mim_y0 + $mim_plate_inset}] \
        [expr {$mim_x1 - $mim_plate_inset}] [expr {$mim_y1 - $mim_plate_inset}]
}
set padding_y0 [expr {$mim_y0 - $mim_m5_margin}]
set padding_x1 [expr {$padding_mim_x0 + ($padding_columns - 1) * $padding_pitch + $padding_side + $mim_m5_margin}]

# drain riser over the first padding column, up into the drain header
set riser_x0 [expr {$padding_mim_x0 + $mim_plate_inset}]
set riser_x1 [expr {$riser_x0 + $riser_width}]
set drain_header_y0 [expr {$hv_ring_y1 - $header_height}]
rect m6 $riser_x0 [expr {$mim_y0 + $mim_plate_inset}] $riser_x1 $hv_ring_y1
via via6 $riser_x0 $drain_header_y0 $riser_x1 $hv_ring_y1 $top_via2_inset

# gate capacitor bank under the mid band, right-aligned so that every row
# has a unit under the common-gate rail over its last column
set cgate_side [nm $main_cgate_side]
set cgate_pitch [expr {$cgate_side + $mim_space}]
set cgate_row_pitch [expr {$cgate_side + 2 * $mim_m5_margin + $mim_row_gap}]
set lv_spine_x0 [lindex [dict get $lv spine_x0] 0]
set lv_spine_x1 [lindex [dict get $lv spine_x1] 0]
set bank_x0 [expr {$lv_spine_x0 + $mim_m5_margin}]
set rail_x0_min [expr {$padding_x1 + $block_gap}]
set cgate_columns 1
while {$cgate_columns < $main_cgate_units && $bank_x0 + ($cgate_columns - 1) * $cgate_pitch + $cgate_side
        - $mim_plate_inset - $rail_width < $rail_x0_min} {
    incr cgate_columns
}
set cgate_rows [expr {($main_cgate_units + $cgate_columns - 1) / $cgate_columns}]
set cgate_x1 [expr {$bank_x0 + ($cgate_columns - 1) * $cgate_pitch + $cgate_side}]
set unit 0
for {set row 0} {$row < $cgate_rows} {incr row} {
    set plate_y1 [expr {$bank_y1 - $row * $cgate_row_pitch}]
    set mim_y1 [expr {$plate_y1 - $mim_m5_margin}]
    set mim_y0 [expr {$mim_y1 - $cgate_side}]
    set count_in_row [expr {min($cgate_columns, $main_cgate_units - $unit)}]
    set first [expr {$cgate_columns - $count_in_row}]
    for {set position $first} {$position < $cgate_columns} {incr position} {
        draw_mim [expr {$bank_x0 + $position * $cgate_pitch}] $mim_y0 $cgate_side $mim_via_inset
        incr unit
    }
    rect m5 $lv_spine_x0 [expr {$mim_y0 - $mim_m5_margin}] [expr {$cgate_x1 + $mim_m5_margin}] $plate_y1
    rect m6 [expr {$bank_x0 + $first * $cgate_pitch + $mim_plate_inset}] [expr {$mim_y0 + $mim_plate_inset}] \
        [expr {$cgate_x1 - $mim_plate_inset}] [expr {$mim_y1 - $mim_plate_inset}]
}
set bank_y0 [expr {$mim_y0 - $mim_m5_margin}]

# vss: spine 0 of the thin-oxide array down to the bank, riser up to the padding
rect m5 $lv_spine_x0 $bank_y0 $lv_spine_x1 0
rect m5 $right_x0 [expr {$bank_y1 - $mim_m5_margin}] [expr {$right_x0 + $riser_width}] $padding_y1

# rhigh feed under the bank, its common-gate head on the rail
set rail_x1 [expr {$cgate_x1 - $mim_plate_inset}]
set rail_x0 [expr {$rail_x1 - $rail_width}]
set res_w [nm $main_rfeed_w]
set res_l [nm $main_rfeed_l]
set contact_half [expr {$contact / 2}]
set land_height [expr {$rail_width / 3}]
set res_x1 $rail_x1
set res_x0 [expr {$res_x1 - $res_w}]
set head_reach [expr {$res_contact_centre + $res_head_end}]
set head_metal_inset [expr {$res_contact_centre - $contact_half - $bar_metal1_inset}]
set res_y1 [expr {$bank_y0 - $block_gap - $land_height - $head_metal_inset}]
set res_y0 [expr {$res_y1 - $res_l}]
rect xres $res_x0 $res_y0 $res_x1 $res_y1
foreach {side body_edge} [list 1 $res_y1 -1 $res_y0] {
    set centre [expr {$body_edge + $side * $res_contact_centre}]
    set poly_end [expr {$body_edge + $side * $head_reach}]
    set metal_near [expr {$body_edge + $side * $head_metal_inset}]
    set metal_far [expr {$metal_near + $side * $res_head_metal1}]
    rect poly $res_x0 [expr {min($body_edge, $poly_end)}] $res_x1 [expr {max($body_edge, $poly_end)}]
    rect pc [expr {$res_x0 + $contact_enclosure}] [expr {$centre - $contact_half}] \
        [expr {$res_x1 - $contact_enclosure}] [expr {$centre + $contact_half}]
    rect m1 [expr {$res_x0 + $contact_enclosure - $bar_metal1_inset}] [expr {min($metal_near, $metal_far)}] \
        [expr {$res_x1 - $contact_enclosure + $bar_metal1_inset}] [expr {max($metal_near, $metal_far)}]
}

# landings: the common-gate head up to the rail, the bias head to its pin
set land_near [expr {$res_y1 + $head_metal_inset}]
set land_far [expr {$land_near + $land_height}]
set via_near [expr {$res_y1 + $head_reach + $header_via_inset}]
foreach layer {m1 m2 m3 m4 m5} {
    rect $layer $rail_x0 $land_near $rail_x1 $land_far
}
foreach layer {via1 via2 via3 via4} {
    via $layer $rail_x0 $via_near $rail_x1 $land_far $spine_via_inset
}
via via5 $rail_x0 $via_near $rail_x1 $land_far $spine_top_via_inset
set bias_far [expr {$res_y0 - $head_metal_inset}]
set bias_near [expr {$bias_far - $land_height}]
set bias_x0 [expr {$res_x0 + $contact_enclosure - $bar_metal1_inset}]
set bias_x1 [expr {$bias_x0 + $rail_width}]
rect m1 $bias_x0 $bias_near $bias_x1 $bias_far
rect m2 $bias_x0 $bias_near $bias_x1 $bias_far
via via1 $bias_x0 $bias_near $bias_x1 [expr {$res_y0 - $head_reach - $header_via_inset}] $spine_via_inset

# common-gate rail from the rhigh head up to the thick-oxide gate header
set hv_gate_y0 [dict get $hv gate_y0]
set hv_gate_y1 [dict get $hv gate_y1]
set hv_header_x1 [expr {[lindex [dict get $hv spine_x0] end] - $spine_gap}]
rect m6 $rail_x0 $land_near $rail_x1 $hv_gate_y1
foreach layer {m2 m3 m4} {
    rect $layer $hv_header_x1 $hv_gate_y0 $rail_x1 $hv_gate_y1
}
rect m5 $rail_x0 $hv_gate_y0 $rail_x1 $hv_gate_y1
foreach layer {via2 via3 via4} {
    via $layer $rail_x0 $hv_gate_y0 $rail_x1 $hv_gate_y1 $header_via_inset
}
via via5 $rail_x0 $hv_gate_y0 $rail_x1 $hv_gate_y1 $top_via_inset

# topmetal2 headers: vss over the thin-oxide array, drain over the thick-oxide
# array out to the padding riser
set lv_spines_x0 [dict get $lv spine_x0]
set lv_spines_x1 [dict get $lv spine_x1]
set lv_last [dict get $lv last_spine]
set lv_ring_y1 [dict get $lv ring_y1]
set vss_x1 [lindex $lv_spines_x1 [expr {$lv_last - $lv_last % 2}]]
set vss_header_y0 [expr {$lv_ring_y1 - $header_height}]
rect m7 $lv_spine_x0 $vss_header_y0 $vss_x1 $lv_ring_y1
set drain_x0 [lindex [dict get $hv spine_x0] 0]
rect m7 $drain_x0 $drain_header_y0 $riser_x1 $hv_ring_y1

# main_gate pad above the thin-oxide ring, fed from the header
set lv_bus_x0 [lindex [dict get $lv bus_x0] 0]
set pad_x0 [expr {$lv_bus_x0 + $bus_width / 2 - $pad_size / 2}]
set pad_y0 [expr {$lv_ring_y1 + $pad_gap}]
set pad_y1 [expr {$pad_y0 + $pad_size}]
rect m2 $pad_x0 $pad_y0 [expr {$pad_x0 + $pad_size}] $pad_y1
rect m2 $lv_bus_x0 [dict get $lv gate_y1] [expr {$lv_bus_x0 + $feed_width}] $pad_y1

# pins, the supplies at the middle of their headers
set vss_middle [expr {($lv_spine_x0 + $vss_x1) / 2}]
set drain_middle [expr {($drain_x0 + [dict get $hv x_max]) / 2}]
pin main_gate m2 $pad_x0 $pad_y0 [expr {$pad_x0 + $pad_size}] $pad_y1
pin main_bias m2 $bias_x0 $bias_near $bias_x1 $bias_far
pin main_drain m7 [expr {$drain_middle - $pad_size}] $drain_header_y0 [expr {$drain_middle + $pad_size}] $hv_ring_y1
pin vss m7 [expr {$vss_middle - $pad_size}] $vss_header_y0 [expr {$vss_middle + $pad_size}] $lv_ring_y1
net_label mid m6 $band_x0 $band_y0 [expr {$band_x0 + $pad_size}] $band_y1
net_label cg_gate m6 $rail_x0 $land_far [expr {$rail_x0 + $pad_size}] [expr {$land_far + $pad_size}]

finish_cell $build $cell

lassign [shapes_box] bbox_x0 bbox_y0 bbox_x1 bbox_y1
puts "pa2g45_main: thin-oxide $lv_columns columns of [dict get $lv rows], thick-oxide $hv_columns columns of [dict get $hv rows]"
puts "pa2g45_main: gate capacitor $cgate_columns columns of $cgate_rows rows, padding $padding_columns columns of $padding_rows rows"
puts "pa2g45_main: drawn box [um [expr {$bbox_x1 - $bbox_x0}]] x [um [expr {$bbox_y1 - $bbox_y0}]]"
puts "pa2g45_main: gate capacitor MIM area [format %.1f [expr {$main_cgate_units * ($cgate_side / 1000.0) ** 2}]] um2,\
 bank [um [expr {$cgate_x1 + $mim_m5_margin - $lv_spine_x0}]] x [um [expr {$bank_y1 - $bank_y0}]]"
