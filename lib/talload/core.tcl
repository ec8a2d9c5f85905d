package require Tcl 8.6
package provide talload::core 0.1

namespace eval talload::core {
    variable kits {ihp-sg13g2}
    variable required {pout loss_db f0 vdd1 rl q srf_ratio}

    # a lossless estimate is valid
    variable zero_allowed {loss_db}

    # commands a dict file may run
    variable read_limit 1000

    # every key a design file may hold, with the steps that read it
    variable design_keys {
        name             {size device netlist sweep}
        kit              {size device netlist sweep}
        pout             {size}
        loss_db          {size}
        f0               {size device netlist sweep}
        vdd1             {size device netlist sweep}
        rl               {size netlist sweep}
        q                {size netlist sweep}
        srf_ratio        {size netlist sweep}
        vds_peak_ratio   {device}
        vgs_on           {device}
        finger_w         {device netlist sweep}
        length           {device netlist sweep}
        group_fingers    {device netlist sweep}
        mim_side         {netlist sweep}
        lv_finger_w      {device netlist sweep}
        lv_length        {device netlist sweep}
        lv_group_fingers {device netlist sweep}
        lv_vgs_on        {device}
        vbc              {device}
        wire_diameter    {netlist sweep}
        wire_pitch       {netlist sweep}
        pad_edge         {netlist sweep}
        wire_order       {netlist sweep}
        wire_gap         {netlist sweep}
        feed_count       {netlist sweep}
        downbond_count   {netlist sweep}
        downbond_length  {netlist sweep}
        c_block          {netlist sweep}
    }
}

# a design key that no step reads is refused by its name
proc talload::core::known {design} {
    variable design_keys
    if {[catch {dict size $design}]} {
        error "design is not a dict"
    }
    foreach key [dict keys $design] {
        if {![dict exists $design_keys $key]} {
            error "design key $key is read by no step"
        }
    }
    return $design
}

proc talload::core::finite {key value} {
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$key is not a finite number (got '$value')"
    }
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "$key is not a number (got '$value')"
    }
    set value [expr {double($value)}]
    if {abs($value) > 1e300} {
        error "$key is not a finite number (got $value)"
    }
    return $value
}

proc talload::core::number {key value} {
    variable zero_allowed

    set value [finite $key $value]
    if {$key in $zero_allowed} {
        if {$value < 0.0} {
            error "$key must not be negative (got $value)"
        }
    } elseif {$value <= 0.0} {
        error "$key must be above zero (got $value)"
    }
    return $value
}

proc talload::core::check {design} {
    variable kits
    variable required

    if {[catch {dict size $design}]} {
        error "design is not a dict"
    }
    if {![dict exists $design kit]} {
        error "kit is missing"
    }
    set kit [dict get $design kit]
    if {$kit ni $kits} {
        error "kit '$kit' is not supported (known: [join $kits {, }])"
    }

    set clean [dict create]
    foreach key $required {
        if {![dict exists $design $key]} {
            error "$key is missing"
        }
        dict set clean $key [number $key [dict get $design $key]]
    }
    return $clean
}

# a key of a step's dict as a number, named by its step
proc talload::core::value {where values key} {
    if {![dict exists $values $key]} {
        error "$where key $key is missing"
    }
    number "$where $key" [dict get $values $key]
}

# design keys against ranges of key {low high unit reason}
proc talload::core::ranges {design ranges} {
    foreach {key range} $ranges {
        lassign $range low high unit reason
        if {![dict exists $design $key]} {
            error "design key $key is missing"
        }
        set value [finite "design $key" [dict get $design $key]]
        if {$value < $low || $value > $high} {
            error [format "design %s = %s is outside %s to %s%s (%s)" $key [dict get $design $key] \
                $low $high [expr {$unit eq "" ? "" : " $unit"}] $reason]
        }
    }
    return $design
}

# eq. (1) with the parallel-circuit tank
proc talload::core::load_angle {re l cds f0} {
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set phi [expr {atan($re / ($w0 * $l) - $w0 * $re * $cds)}]
    return [expr {$phi * 180.0 / acos(-1)}]
}

proc talload::core::tank {re rl f0} {
    foreach key {re rl f0} {
        set $key [number $key [set $key]]
    }
    if {!($rl > $re)} {
        error "rl ($rl ohm) must exceed re ($re ohm) for eq. (3) and (4)"
    }

    set pi [expr {acos(-1)}]
    set w0 [expr {2.0 * $pi * $f0}]
    set root [expr {sqrt($rl / $re - 1.0)}]

    set cds [expr {0.685 / ($w0 * $re)}]
    set l [expr {0.732 * $re / $w0}]
    set c1 [expr {$root / ($w0 * $rl)}]
    set l2 [expr {3.0 * $re / (8.0 * $pi * $f0) * $root}]
    set c2 [expr {1.0 / (4.0 * $w0 * $w0 * $l2)}]

    dict create re $re rl $rl f0 $f0 cds $cds l $l \
        phi_deg [load_angle $re $l $cds $f0] c1 $c1 l2 $l2 c2 $c2 \
        f_tank [expr {1.0 / (2.0 * $pi * sqrt($l * $cds))}]
}

proc talload::core::size {design} {
    set in [check $design]
    dict with in {}

    set pout_design [expr {$pout * pow(10.0, $loss_db / 10.0)}]
    set re [expr {1.365 * $vdd1 * $vdd1 / $pout_design}]
    set network [tank $re $rl $f0]

    # L2 series loss at the stated Q
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set l2 [dict get $network l2]
    set c2 [dict get $network c2]
    set r2 [expr {$w0 * $l2 / $q}]

    # c2 is the total across L2, so the bank leaves room for the model's own capacitance
    set srf [expr {$srf_ratio * $f0}]
    set c2_self [expr {1.0 / (pow(2.0 * acos(-1) * $srf, 2) * $l2)}]
    set c2_bank [expr {$c2 - $c2_self}]
    if {$c2_bank <= 1e-9 * $c2} {
        error [format "C2 bank is not above zero: srf_ratio %s puts c2_self (%.4g pF) at or above c2 (%.4g pF), so srf_ratio must exceed 2" \
            $srf_ratio [expr {$c2_self * 1e12}] [expr {$c2 * 1e12}]]
    }

    dict merge [dict create name [dict get $design name] kit [dict get $design kit] \
        pout $pout loss_db $loss_db pout_design $pout_design vdd1 $vdd1 q $q r2 $r2] \
        $network [dict create srf_ratio $srf_ratio srf $srf c2_self $c2_self c2_bank $c2_bank]
}

proc talload::core::write {path value} {
    file mkdir [file dirname $path]
    set out [open $path.tmp w]
    puts $out "dict create \\"
    set keys [dict keys $value]
    set last [lindex $keys end]
    foreach key $keys {
        set tail [expr {$key eq $last ? "" : " \\"}]
        puts $out "    $key [list [dict get $value $key]]$tail"
    }
    close $out
    file rename -force $path.tmp $path
}

proc talload::core::read {path} {
    variable read_limit

    if {![file exists $path]} {
        error "$path is missing"
    }
    set in [open $path]
    try {
        set text [::read $in]
    } finally {
        close $in
    }

    # bare child with dict create
    set child [interp create -safe]
    try {
        $child limit command -value [expr {[$child eval {info cmdcount}] + $read_limit}]
        set spaces [$child eval {namespace children ::}]
        foreach command [$child eval {info commands}] {
            $child hide $command
        }
        # hiding covers global names only, so the namespaced commands
        # (::tcl::dict::for, ::oo::class) go with their namespaces
        $child invokehidden namespace delete {*}$spaces
        $child alias dict apply {{args} {
            if {[lindex $args 0] ne "create"} {
                return -code error -errorcode {TALLOAD READ REFUSED} \
                    [string trim "dict [lindex $args 0]"]
            }
            dict create {*}[lrange $args 1 end]
        }}

        try {
            set value [$child eval $text]
        } trap {TCL LOOKUP COMMAND} {message options} {
            set command [lindex [dict get $options -errorcode] 3]
            error "$path: calls '$command', which a dict file may not"
        } trap {TALLOAD READ REFUSED} {message} {
            error "$path: calls '$message', which a dict file may not"
        } trap {TCL LIMIT} {} {
            error "$path: passes the limit of $read_limit commands for a dict file"
        } on error {message} {
            error "$path: $message"
        }
    } finally {
        interp delete $child
    }

    if {![dict size $value]} {
        error "$path does not hold a dict with keys"
    }
    return $value
}
