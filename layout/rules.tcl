# layout rules and drawn sizes in um, read by every generator; rule names and
# sections are those of the SG13G2 layout rules. The finger column values come
# from talload::finger, because the sizing computes diffusion and the latch-up
# tie distance from them.
set layout_rules [dict create \
    contact $talload::finger::contact \
    contact_gate $talload::finger::contact_gate \
    diff_end $talload::finger::diff_end \
    spine_gap $talload::finger::spine_gap \
    bus_width $talload::finger::bus_width \
    bus_gap $talload::finger::bus_gap \
    tap_width $talload::finger::tap_width \
    even_spine_width $talload::finger::vss_spine_width \
]

# finger columns: Cnt.c (5.14), M1.c1 (5.16), M2.d (5.17), V1.a (5.19)
dict set layout_rules contact_enclosure 0.07
dict set layout_rules column_metal1_end 0.02
dict set layout_rules column_metal1_width 0.26
dict set layout_rules landing_end 0.08
dict set layout_rules landing_width_min 0.26
dict set layout_rules metal2_area 0.144
dict set layout_rules via_width 0.2
dict set layout_rules via_end 0.07
dict set layout_rules finger_w_min 1.2

# drain and source straps on metal3 and metal4 over the two halves of a group
dict set layout_rules strap_end 0.05
dict set layout_rules strap_gap_max 1.0
dict set layout_rules strap_gap_margin 0.84
dict set layout_rules strap_via_inset 0.07
dict set layout_rules strap_overhang 0.05

# gate bars between groups: Gat.c (5.8), Cnt.d and Cnt.e (5.14)
dict set layout_rules bar_gap 0.3
dict set layout_rules bar_height 0.36
dict set layout_rules bar_contact_inset 0.1
dict set layout_rules bar_metal1_inset 0.05
dict set layout_rules bar_via_inset 0.08
dict set layout_rules bar_via_end 0.2
dict set layout_rules bar_metal2_inset 0.03
dict set layout_rules bus_island_gap 0.3
dict set layout_rules bus_island_min 0.6
dict set layout_rules bus_metal5_overhang 0.3

# p+ taps and rings: LU.b and LU.d1 (7.2)
dict set layout_rules tap_contact_end 0.22
dict set layout_rules ring_width $talload::finger::tap_width
dict set layout_rules ring_gap 0.6

# spines, headers and straps; TopMetal1 width and space TM1.a and TM1.b (5.22)
dict set layout_rules drain_gap 1.0
dict set layout_rules odd_spine_width 12.0
dict set layout_rules header_height 12.0
dict set layout_rules header_gap 2.0
dict set layout_rules gate_header_height 3.0
dict set layout_rules gate_strap_width 7.0
dict set layout_rules top_metal_width 1.64
dict set layout_rules top_metal_space 1.64
dict set layout_rules strap_via_span 1.1
dict set layout_rules pad_size 2.0
dict set layout_rules pad_gap 1.0
dict set layout_rules feed_width 8.0
dict set layout_rules block_gap 3.0
dict set layout_rules riser_width 6.0
dict set layout_rules rail_width 10.0

# the two arrays' TopMetal2 spines run side by side: TM2.bR (5.25)
dict set layout_rules array_gap 5.0

# via field insets from the metal they join
dict set layout_rules bus_via_inset 0.15
dict set layout_rules header_via_inset 0.2
dict set layout_rules top_via_inset 0.32
dict set layout_rules spine_via_inset 0.3
dict set layout_rules spine_top_via_inset 0.45
dict set layout_rules top_via2_inset 0.1
dict set layout_rules ring_via1_inset 0.2
dict set layout_rules ring_via2_inset 0.3
dict set layout_rules ring_via2_gap 0.1

# cap_cmim banks: MIM.b, MIM.c, MIM.d and MIM.e (6.11)
dict set layout_rules mim_space 0.6
dict set layout_rules mim_m5_margin 0.6
dict set layout_rules mim_row_gap 1.0
dict set layout_rules mim_via_inset 0.2
dict set layout_rules mim_plate_inset 0.2

# rhigh heads with one row of single contacts, no contact bar (CntB.h1, 5.15);
# Rhi.d puts every contact 0.2 from the SalBlock edge
dict set layout_rules res_contact_centre 0.28
dict set layout_rules res_head_end 0.15
dict set layout_rules res_head_metal1 1.2

# thin- and thick-oxide devices differ only in their Magic layers
set device_rules [dict create \
    thin [dict create diffusion ndiff gate nmos diffusion_contact ndc tap psd tap_contact psc] \
    thick [dict create diffusion hvndiff gate hvnmos diffusion_contact hvndc tap hvpsd tap_contact hvpsc] \
]

proc device_rules {kind} {
    global layout_rules device_rules
    return [dict merge $layout_rules [dict get $device_rules $kind]]
}

# lengths to nm for the drawing, layer names as they are
proc rules_nm {rules} {
    set result [dict create]
    dict for {key value} $rules {
        if {[string match *_area $key]} {
            dict set result $key [expr {round($value * 1e6)}]
        } elseif {[string is double -strict $value]} {
            dict set result $key [nm $value]
        } else {
            dict set result $key $value
        }
    }
    return $result
}
