package require Tcl 8.6
package require talload::core
package require talload::finger
package provide talload::device 0.1

namespace eval talload::device {
    variable decks [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] decks device]
    variable ngspice ngspice
    variable seed 1
    variable points 32
    variable vds_ron 0.05
    variable tolerance 0.02

    # width, length and bias of the second ron deck, also run in the unit deck
    variable check_point {check_model sg13_hv_nmos check_library cornerMOShv.lib
        check_w 10.0 check_length 0.45 check_vgs 2.5}
    variable lv_check_point {check_model sg13_lv_nmos check_library cornerMOSlv.lib
        check_w 2.0 check_length 0.13 check_vgs 1.2}

    # the thin drain sees about vdd1 under the cascode, so its Coss is averaged
    # up to the sweep's thin-oxide stress bound
    variable lv_vds_peak 1.5

    # constant-current threshold, 100 nA x W/L at V_DS = vdd1
    variable vth_current 100e-9

    # ngspice runs are bounded by count for the whole process, never by a timeout
    variable run_limit 32
    variable runs 0

    variable corners {
        tt {section mos_tt temp 27}
        ss {section mos_ss temp 85}
        ff {section mos_ff temp -40}
    }
    variable figures {
        ron_w ron_w_fixed coss_per_um coss_per_um_group coss_0_per_um coss_peak_per_um
        coss_min_per_um coss_min_per_um_group cgg_off_per_um cgg_on_per_um cgg_per_um
        ron_w_vbc vth
        lv_ron_w lv_ron_w_fixed lv_coss_per_um lv_coss_per_um_group lv_coss_0_per_um
        lv_coss_peak_per_um lv_coss_min_per_um lv_coss_min_per_um_group
        lv_cgg_off_per_um lv_cgg_on_per_um lv_cgg_per_um lv_vth
    }

    # cap_cmim at cap_typ, per um2 and per um of edge
    variable mim_area 1.5e-15
    variable mim_edge 40e-18
    variable mim_side_min 2.0

    # design ranges: the kit's sg13_hv_nmos, sg13_lv_nmos and cap_cmim, the generator, the tool
    variable ranges [list \
        finger_w       {1.2 10.0 um "the split straps of the layout need 1.2 um, the kit draws sg13_hv_nmos up to 10 um"} \
        length         {0.45 10.0 um "the kit's sg13_hv_nmos"} \
        vgs_on         {1.0 3.3 V "above the thick-oxide threshold, and within the specification's hv_vgs_stress limit"} \
        vds_peak_ratio {3.0 4.0 "" "class-E peak over supply"} \
        mim_side       [list $mim_side_min 28.8 um "the sizing's smallest unit, and a bank row's metal5 plate under 30 um without slits"] \
        lv_finger_w    {1.2 10.0 um "the split straps of the layout need 1.2 um, the kit draws sg13_lv_nmos up to 10 um"} \
        lv_length      {0.13 10.0 um "the kit's sg13_lv_nmos"} \
        lv_vgs_on      {0.8 1.32 V "above the thin-oxide threshold, and within the thin oxide's 1.2 V plus 10 %"} \
        vbc            {1.0 3.3 V "above the thick-oxide threshold, and within the specification's hv_vgs_stress limit"}]

    # finger count and gate length of each group
    variable groups {group_fingers length lv_group_fingers lv_length}
}

# design keys against their ranges, before any run
proc talload::device::check {design} {
    variable ranges
    variable groups
    talload::core::ranges $design $ranges
    foreach {fingers_key length_key} $groups {
        set group_fingers [count design $design $fingers_key]
        set length [get design $design $length_key]
        set largest [talload::finger::group_fingers_max $length]
        if {$group_fingers < 1 || $group_fingers > $largest} {
            error [format "design %s = %s is outside 1 to %d at %s %s um (the far finger must stay within %g um of a tie)" \
                $fingers_key [dict get $design $fingers_key] $largest $length_key $length \
                $talload::finger::tie_distance_max]
        }
    }
    return $design
}

proc talload::device::get {where values key} {
    talload::core::value $where $values $key
}

proc talload::device::count {where values key} {
    set value [get $where $values $key]
    if {$value != floor($value)} {
        error "$where $key must be a whole number (got $value)"
    }
    return [expr {int($value)}]
}

proc talload::device::kit {design} {
    global env
    if {![dict exists $design kit]} {
        error "design key kit is missing"
    }
    set kit [dict get $design kit]
    if {$kit ni $talload::core::kits} {
        error "kit '$kit' is not supported (known: [join $talload::core::kits {, }])"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the $kit models cannot load"
    }
    set init [file join $env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        error "$init is missing"
    }
    return $kit
}

proc talload::device::values {design network corner} {
    variable corners
    variable seed
    variable points
    variable vds_ron
    variable check_point
    variable lv_check_point
    variable lv_vds_peak
    variable vth_current

    if {![dict exists $corners $corner]} {
        error "corner '$corner' is not known (known: [join [dict keys $corners] {, }])"
    }
    foreach key {finger_w length vgs_on vds_peak_ratio lv_finger_w lv_length lv_vgs_on vbc} {
        set $key [get design $design $key]
    }
    set group_fingers [count design $design group_fingers]
    set lv_group_fingers [count design $design lv_group_fingers]
    foreach key {f0 vdd1} {
        set $key [get network $network $key]
    }

    set values [dict get $corners $corner]
    foreach {key value} [list finger_w $finger_w length $length vgs_on $vgs_on \
            vdd1 $vdd1 f0 $f0 vpeak [expr {$vds_peak_ratio * $vdd1}] \
            group_w [expr {$group_fingers * $finger_w}] vbc $vbc \
            vth_current [expr {$vth_current * $finger_w / $length}] \
            lv_finger_w $lv_finger_w lv_length $lv_length lv_vgs_on $lv_vgs_on lv_vpeak $lv_vds_peak \
            lv_group_w [expr {$lv_group_fingers * $lv_finger_w}] \
            lv_vth_current [expr {$vth_current * $lv_finger_w / $lv_length}]] {
        dict set values $key [format %.10g $value]
    }
    dict set values group_fingers $group_fingers
    dict set values lv_group_fingers $lv_group_fingers
    dict for {key value} [talload::finger::diffusion $finger_w $group_fingers] {
        dict set values finger_$key [format %.10g $value]
    }
    dict for {key value} [talload::finger::diffusion $lv_finger_w $lv_group_fingers] {
        dict set values lv_finger_$key [format %.10g $value]
    }
    dict set values vds_ron $vds_ron
    set values [dict merge $values $check_point]
    dict for {key value} $lv_check_point {
        dict set values lv_$key $value
    }
    dict set values seed $seed
    dict set values points $points
    return $values
}

proc talload::device::render {template values} {
    if {![file exists $template]} {
        error "deck template $template is missing"
    }
    set in [open $template]
    set text [read $in]
    close $in

    set map [list]
    dict for {key value} $values {
        lappend map %$key% $value
    }
    set text [string map $map $text]
    if {[regexp {%[a-z0-9_]+%} $text token]} {
        error "[file tail $template]: $token has no value"
    }
    return $text
}

# run folder with the kit's .spiceinit, one thread and a fixed seed
proc talload::device::prepare {folder kit} {
    global env
    variable seed

    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.log] {
        file delete $old
    }
    set in [open [file join $env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]]
    set init [read $in]
    close $in
    set out [open [file join $folder .spiceinit] w]
    puts -nonewline $out $init
    puts $out "\nset num_threads=1\nset rndseed=$seed"
    close $out
}

proc talload::device::simulate {folder deck kit} {
    global env
    variable ngspice
    variable runs
    variable run_limit

    set folder [file normalize $folder]
    set name [file rootname [file tail $deck]]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.stderr.log]

    if {$runs >= $run_limit} {
        error "run limit reached ($run_limit ngspice runs), $deck not run"
    }
    set program [auto_execok $ngspice]
    if {$program eq ""} {
        error "ngspice ($ngspice) is not found, $deck not run"
    }
    incr runs

    set saved [dict create]
    foreach key {PDK OMP_NUM_THREADS} {
        if {[info exists env($key)]} {
            dict set saved $key $env($key)
        }
    }
    set env(PDK) $kit
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set failed [catch {
        exec {*}$program -b [file tail $deck] > $log 2> $messages
    } message options]
    cd $here
    foreach key {PDK OMP_NUM_THREADS} {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset env($key)
        }
    }

    if {$failed} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                error "ngspice exited with status [lindex $code 2] on $deck (log $log)"
            }
            CHILDKILLED {
                error "ngspice was killed by [lindex $code 2] on $deck (log $log)"
            }
            default {
                error "ngspice failed on $deck: $message"
            }
        }
    }

    # ngspice -b exits with 0 after a failed command of the control section
    if {[file exists $messages]} {
        set in [open $messages]
        set text [read $in]
        close $in
        foreach line [split $text \n] {
            if {[regexp -nocase {error|failed|checkvalid} $line]} {
                error "ngspice reported a failure on $deck: [string trim $line] (log $messages)"
            }
        }
    }
    return $log
}

# name = number lines of a log, each wanted name exactly once, through convert
proc talload::device::parse {log names {convert talload::core::number}} {
    if {![file exists $log]} {
        error "ngspice log $log is missing"
    }
    set in [open $log]
    set text [read $in]
    close $in

    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "figure $name is printed twice in $log"
        }
        dict set found $name $value
    }

    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing from $log"
        }
        dict set figures $name [$convert "figure $name in $log" [dict get $found $name]]
    }
    return $figures
}

proc talload::device::characterise {design network corner root} {
    variable decks
    variable figures

    set kit [kit $design]
    set values [values $design $network $corner]
    set folder [file join $root device $corner]
    prepare $folder $kit

    set deck [file join $folder unit.sp]
    set text [render [file join $decks unit.sp] $values]
    set out [open $deck w]
    puts -nonewline $out $text
    close $out

    parse [simulate $folder $deck $kit] $figures
}

# hand-written decks at fixed bias, each in its own run folder, the lv_ prefix
# takes the thin-oxide check point
proc talload::device::fixed {design root name names {prefix ""}} {
    variable decks
    variable ${prefix}check_point

    set kit [kit $design]
    set template [file join $decks $name.sp]
    if {![file exists $template]} {
        error "deck $template is missing"
    }
    set folder [file join $root device $prefix$name]
    prepare $folder $kit
    set out [open [file join $folder $name.sp] w]
    puts -nonewline $out [render $template [set ${prefix}check_point]]
    close $out

    parse [simulate $folder [file join $folder $name.sp] $kit] $names
}

proc talload::device::ron_check {design root {prefix ""}} {
    if {$prefix ni {"" lv_}} {
        error "ron check prefix '$prefix' is not known (known: none, lv_)"
    }
    fixed $design $root ron_check {ron_w_check} $prefix
}

proc talload::device::compare {ron_w ron_w_check {model sg13_hv_nmos}} {
    variable tolerance
    set deviation [expr {($ron_w_check - $ron_w) / $ron_w}]
    if {abs($deviation) > $tolerance} {
        error [format "%s Ron x W of the unit deck (%.1f ohm um) and of the forced-current check (%.1f ohm um) differ by %.2f %%, above %.0f %%" \
            $model $ron_w $ron_w_check [expr {100.0 * $deviation}] [expr {100.0 * $tolerance}]]
    }
    return $deviation
}

# a cap_cmim bank: fewest units of at most mim_side, then the side that gives
# the value, as {side unit units}
proc talload::device::bank {value mim_side} {
    variable mim_area
    variable mim_edge
    variable mim_side_min

    set unit_largest [expr {$mim_area * $mim_side * $mim_side + $mim_edge * 4.0 * $mim_side}]
    set units [expr {max(1, int(ceil($value / $unit_largest - 1e-9)))}]
    set share [expr {$value / $units}]
    set edge [expr {4.0 * $mim_edge}]
    set side [expr {(-$edge + sqrt($edge * $edge + 4.0 * $mim_area * $share)) / (2.0 * $mim_area)}]
    set side [expr {min($mim_side, max($mim_side_min, round($side * 100.0) / 100.0))}]
    list $side [expr {$mim_area * $side * $side + $mim_edge * 4.0 * $side}] $units
}

proc talload::device::run {design network build} {
    variable corners

    check $design

    set figures [dict create]
    foreach corner [dict keys $corners] {
        dict for {key value} [characterise $design $network $corner $build] {
            dict set figures ${key}_$corner $value
        }
    }

    set ron_w_check [dict get [ron_check $design $build] ron_w_check]
    set deviation [compare [dict get $figures ron_w_fixed_tt] $ron_w_check]
    set lv_ron_w_check [dict get [ron_check $design $build lv_] ron_w_check]
    set lv_deviation [compare [dict get $figures lv_ron_w_fixed_tt] $lv_ron_w_check sg13_lv_nmos]

    set result $figures
    dict set result ron_w_check $ron_w_check
    dict set result ron_check_deviation $deviation
    dict set result lv_ron_w_check $lv_ron_w_check
    dict set result lv_ron_check_deviation $lv_deviation
    return $result
}

proc talload::device::table {device} {
    set rows {
        ron_w_tt        "Ron x W tt"          "ohm um" 1
        ron_w_ss        "Ron x W ss"          "ohm um" 1
        ron_w_ff        "Ron x W ff"          "ohm um" 1
        ron_w_fixed_tt  "Ron x W fixed tt"    "ohm um" 1
        ron_w_check     "Ron x W check"       "ohm um" 1
        coss_per_um_tt  "Coss/W tt"           fF/um   1e-15
        coss_per_um_ss  "Coss/W ss"           fF/um   1e-15
        coss_per_um_ff  "Coss/W ff"           fF/um   1e-15
        coss_per_um_group_tt "Coss/W group tt" fF/um  1e-15
        coss_per_um_group_ss "Coss/W group ss" fF/um  1e-15
        coss_per_um_group_ff "Coss/W group ff" fF/um  1e-15
        cgg_per_um_tt   "C_GG/W tt"           fF/um   1e-15
        cgg_per_um_ss   "C_GG/W ss"           fF/um   1e-15
        cgg_per_um_ff   "C_GG/W ff"           fF/um   1e-15
        ron_w_vbc_tt    "Ron x W VBC tt"      "ohm um" 1
        ron_w_vbc_ss    "Ron x W VBC ss"      "ohm um" 1
        ron_w_vbc_ff    "Ron x W VBC ff"      "ohm um" 1
        vth_tt          "Vth tt"              V       1
        vth_ss          "Vth ss"              V       1
        vth_ff          "Vth ff"              V       1
    }
    set lv_rows {
        lv_ron_w_tt     "Ron x W tt"          "ohm um" 1
        lv_ron_w_ss     "Ron x W ss"          "ohm um" 1
        lv_ron_w_ff     "Ron x W ff"          "ohm um" 1
        lv_ron_w_fixed_tt "Ron x W fixed tt"  "ohm um" 1
        lv_ron_w_check  "Ron x W check"       "ohm um" 1
        lv_coss_per_um_group_tt "Coss/W group tt" fF/um 1e-15
        lv_coss_per_um_group_ss "Coss/W group ss" fF/um 1e-15
        lv_coss_per_um_group_ff "Coss/W group ff" fF/um 1e-15
        lv_cgg_per_um_tt "C_GG/W tt"          fF/um   1e-15
        lv_cgg_per_um_ss "C_GG/W ss"          fF/um   1e-15
        lv_cgg_per_um_ff "C_GG/W ff"          fF/um   1e-15
        lv_vth_tt       "Vth tt"              V       1
        lv_vth_ss       "Vth ss"              V       1
        lv_vth_ff       "Vth ff"              V       1
    }
    set lines [list "thick-oxide unit (sg13_hv_nmos)" {*}[rows $device $rows]]
    if {[dict exists $device lv_ron_w_tt]} {
        lappend lines "" "thin-oxide unit (sg13_lv_nmos)" {*}[rows $device $lv_rows]
    }
    return [join $lines \n]
}

proc talload::device::rows {device rows} {
    set lines [list [format "%-16s %10s  %s" quantity value unit]]
    foreach {key label unit scale} $rows {
        if {[dict exists $device $key]} {
            lappend lines [format "%-16s %10.4g  %s" $label [expr {[dict get $device $key] / $scale}] $unit]
        }
    }
    return $lines
}
