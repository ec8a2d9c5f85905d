package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases designs]
set build [file join [configure -tmpdir] cli]
lappend auto_path [file join $root lib talload]
package require talload::core

proc talload {args} {
    global root
    exec tclsh [file join $root bin talload] {*}$args 2>@1
}

# the message of a run that must exit 1
proc refusal {args} {
    if {![catch {talload {*}$args} output options]} {
        error "talload [lindex $args 0] was not refused: $output"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
        error "talload [lindex $args 0] failed other than by exit 1 ($code): $output"
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return $output
}

test cli-size {size writes the network of the default design} -body {
    talload size -build $build
    dict get [talload::core::read [file join $build network.tcl]] name
} -result pa2g45

test cli-nokit {a design file with the kit nokit is refused} -body {
    talload size [file join $cases nokit.tcl] -build $build
} -returnCodes error -match glob -result {*kit 'nokit' is not supported*}

test cli-garbled {a garbled design file is refused} -body {
    talload size [file join $cases garbled.tcl] -build $build
} -returnCodes error -match glob -result {talload size: *garbled.tcl: wrong # args*}

test cli-exec {a design file that calls exec is refused and touches nothing} -setup {
    set here [pwd]
    set work [file join [configure -tmpdir] cli_exec]
    file delete -force $work
    file mkdir $work
    cd $work
} -body {
    catch {talload size [file join $cases exec.tcl] -build $build} message
    if {[file exists touched_by_exec]} {
        error "the design touched [file join $work touched_by_exec]"
    }
    set message
} -cleanup {
    cd $here
    file delete -force $work
} -match glob -result {talload size: *exec.tcl: calls 'exec', which a dict file may not*}

test cli-range {a gate length outside the kit's range is refused by check and by device, and size reads no device key} -body {
    set design [file join [configure -tmpdir] short_gate.tcl]
    set in [open [file join $root designs pa2g45.tcl]]
    set text [string map {"length 0.45" "length 0.1"} [read $in]]
    close $in
    set out [open $design w]
    puts -nonewline $out $text
    close $out
    set sized [expr {![catch {talload size $design -build $build}]}]
    catch {talload check $design} check
    catch {talload device $design -build $build} device
    list $sized [string match {talload check: design length = 0.1 is outside 0.45 to 10.0 um*} $check] \
        [string match {talload device: design length = 0.1 is outside 0.45 to 10.0 um*} $device]
} -cleanup {
    file delete $design
} -result {1 1 1}

test cli-missing {a missing design file is refused} -body {
    talload size [file join $cases nothing.tcl] -build $build
} -returnCodes error -match glob -result {talload size: *nothing.tcl is missing*}

test cli-netlist-without-device {netlist without a device result fails} -body {
    file delete -force [file join $build device.tcl]
    talload netlist -build $build
} -returnCodes error -match glob -result {talload netlist: *device.tcl is missing*}

# pa2g45 with keys taken out or replaced, as a design file
proc variant {file drop args} {
    global root
    set design [talload::core::read [file join $root designs pa2g45.tcl]]
    foreach key $drop {
        dict unset design $key
    }
    set path [file join [configure -tmpdir] cli_designs $file]
    talload::core::write $path [dict merge $design $args]
    return $path
}

# an ngspice first on PATH that records each call and fails
proc stand_in {folder} {
    file delete -force $folder
    file mkdir [file join $folder bin]
    set program [file join $folder bin ngspice]
    set out [open $program w]
    puts $out "#!/bin/sh\necho \"\$*\" >> [file join $folder ngspice_calls]\nexit 1"
    close $out
    file attributes $program -permissions 0755
    return [file join $folder bin]
}

test cli-check {the default design passes every check} -body {
    talload check
} -result {pa2g45 design keys pass the core, device, bond-wire and bench checks}

test cli-check-device-key {a design without a device key is refused naming it} -body {
    refusal check [variant no_vgs_on.tcl vgs_on]
} -result {talload check: design key vgs_on is missing}

test cli-check-bondwire-key {a design without a bond-wire key is refused naming it} -body {
    refusal check [variant no_wire_pitch.tcl wire_pitch]
} -result {talload check: design key wire_pitch is missing}

test cli-check-bench-key {a design without a bench key is refused naming it} -body {
    refusal check [variant no_c_block.tcl c_block]
} -result {talload check: design key c_block is missing}

test cli-check-word {a word where a bench number goes is refused naming the key} -body {
    refusal check [variant word_c_block.tcl {} c_block low]
} -result {talload check: design c_block is not a number (got 'low')}

# keys that the built cell does not read: the point sets the drive and bias
foreach {key value} {vdd2 1.2 gate_peak 2.8 vb1 0.5 ron_fraction 0.05 nokey 1} {
    test cli-check-unread-$key "a design key $key that no step reads is refused naming it" -body {
        refusal check [variant unread_$key.tcl {} $key $value]
    } -result "talload check: design key $key is read by no step"
}

test cli-check-unread-first {an unread key is refused before a missing one} -body {
    refusal check [variant unread_first.tcl vgs_on vdd2 1.2]
} -result {talload check: design key vdd2 is read by no step}

test cli-check-core-word {a word where a core number goes is refused by check and by size} -body {
    set design [variant core_word.tcl {} f0 fast]
    list [refusal check $design] [refusal size $design -build $build]
} -cleanup {
    file delete $design
} -result {{talload check: f0 is not a number (got 'fast')} {talload size: f0 is not a number (got 'fast')}}

test cli-check-c2-bank {srf_ratio 2 leaves no C2 bank and is refused by check} -body {
    set design [variant c2_bank.tcl {} srf_ratio 2.0]
    talload check $design
} -cleanup {
    file delete $design
} -returnCodes error -match glob -result {talload check: C2 bank is not above zero: srf_ratio 2.0 *}

test cli-check-wire-past {a downbond length just past 3 mm is refused by check} -body {
    set design [variant wire_past.tcl {} downbond_length 3.001]
    talload check $design
} -cleanup {
    file delete $design
} -returnCodes error -match glob -result {talload check: design downbond_length = 3.001 is outside 0.3 to 3.0 mm*}

test cli-check-block-past {a dc block just past 1 nF is refused by check} -body {
    set design [variant block_past.tcl {} c_block 1.001e-9]
    talload check $design
} -cleanup {
    file delete $design
} -returnCodes error -match glob -result {talload check: design c_block = 1.001e-9 is outside 1e-12 to 1e-9 F*}

test cli-check-core-first {with a core key and a device key missing, check names the core key} -body {
    set design [variant core_first.tcl {finger_w pout}]
    refusal check $design
} -cleanup {
    file delete $design
} -result {talload check: pout is missing}

test cli-check-device-first {with a device key and a bond-wire key missing, check names the device key} -body {
    set design [variant device_first.tcl {wire_pitch vgs_on}]
    refusal check $design
} -cleanup {
    file delete $design
} -result {talload check: design key vgs_on is missing}

test cli-check-bondwire-first {with a bond-wire key and a bench key missing, check names the bond-wire key} -body {
    set design [variant bondwire_first.tcl {c_block wire_pitch}]
    refusal check $design
} -cleanup {
    file delete $design
} -result {talload check: design key wire_pitch is missing}

test cli-check-nokit {check refuses the kit nokit} -body {
    talload check [file join $cases nokit.tcl]
} -returnCodes error -match glob -result {talload check: kit 'nokit' is not supported*}

test cli-check-garbled {check refuses a garbled design file} -body {
    talload check [file join $cases garbled.tcl]
} -returnCodes error -match glob -result {talload check: *garbled.tcl: wrong # args*}

test cli-check-missing {check refuses a missing design file} -body {
    talload check [file join $cases nothing.tcl]
} -returnCodes error -match glob -result {talload check: *nothing.tcl is missing*}

test cli-paper {the paper's load network inputs alone are sized} -body {
    talload size [file join $cases paper.tcl] -build $build
    set network [talload::core::read [file join $build network.tcl]]
    list [dict get $network name] [format %.2f [dict get $network re]]
} -result {paper 21.50}

test cli-core-only {the core keys of pa2g45 alone give its network} -setup {
    set full [file join [configure -tmpdir] cli_full]
    set core [file join [configure -tmpdir] cli_core]
} -body {
    set design [talload::core::read [file join $root designs pa2g45.tcl]]
    set path [file join [configure -tmpdir] core_only.tcl]
    talload::core::write $path [dict merge [dict filter $design script {key value} {
        expr {$key in [list kit {*}$talload::core::required]}
    }] {name core_only}]
    talload size -build $full
    talload size $path -build $core
    set expected [talload::core::read [file join $full network.tcl]]
    set network [talload::core::read [file join $core network.tcl]]
    set differ {}
    foreach key [lsort -unique [concat [dict keys $expected] [dict keys $network]]] {
        if {$key eq "name"} {
            continue
        }
        if {![dict exists $expected $key] || ![dict exists $network $key]
                || [dict get $expected $key] ne [dict get $network $key]} {
            lappend differ $key
        }
    }
    list [dict size [talload::core::read $path]] [dict get $network name] [dict size $network] $differ
} -cleanup {
    file delete -force $full $core $path
} -result {9 core_only 22 {}}

test cli-stand-in {the device step of pa2g45 reaches the stand-in ngspice} -setup {
    set folder [file join [configure -tmpdir] cli_stand_in]
    set bin [stand_in $folder]
    set path $env(PATH)
} -body {
    talload size -build $build
    set env(PATH) $bin:$path
    set message [refusal device -build $build]
    list [string match {talload device: ngspice exited with status 1 on *} $message] \
        [file exists [file join $folder ngspice_calls]]
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -result {1 1}

test cli-core-only-device {device refuses a core-only design naming the first device key, before any ngspice} -setup {
    set folder [file join [configure -tmpdir] cli_core_device]
    set bin [stand_in $folder]
    set path $env(PATH)
} -body {
    talload size [file join $cases paper.tcl] -build $build
    set env(PATH) $bin:$path
    set message [refusal device [file join $cases paper.tcl] -build $build]
    list $message [file exists [file join $folder ngspice_calls]]
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -result {{talload device: design key finger_w is missing} 0}

test cli-make-bench-key {make refuses a design without c_block before any ngspice run} -setup {
    set folder [file join [configure -tmpdir] cli_make]
    set bin [stand_in $folder]
    set make_build [file join [configure -tmpdir] make_no_c_block]
    file delete -force $make_build
} -body {
    set failed [catch {
        exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL PATH=$bin:$env(PATH) make -C $root \
            DESIGN_FILE=[variant make_no_c_block.tcl c_block] BUILD=$make_build 2>@1
    } output]
    list $failed [string match {*talload check: design key c_block is missing*} $output] \
        [file exists [file join $folder ngspice_calls]] [file exists [file join $make_build network.tcl]]
} -cleanup {
    file delete -force $folder $make_build
} -result {1 1 0 0}

# the table of the built cell against the committed point
test cli-table-point {the table prints the point's R_E, finger counts and gate capacitor} -setup {
    set table_build [file join [configure -tmpdir] cli_table]
    file delete -force $table_build
} -body {
    talload size -build $table_build
    talload device -build $table_build
    set text [talload table -build $table_build]
    set point [talload::core::read [file join $root designs pa2g45.point.tcl]]
    regexp -line {^R_E +(\S+) +ohm$} $text -> re
    regexp -line {^switch sg13_lv_nmos +(\d+) +fingers$} $text -> lv
    regexp -line {^common gate sg13_hv_nmos +(\d+) +fingers$} $text -> hv
    regexp -line {^gate capacitor +(\S+) +pF$} $text -> cgate
    list [expr {abs($re / [dict get $point re] - 1.0) < 1e-3}] \
        [expr {$lv == [dict get $point lv_fingers]}] [expr {$hv == [dict get $point hv_fingers]}] \
        [expr {abs($cgate / [dict get $point cgate_pf] - 1.0) < 1e-3}] \
        [string match "*point [dict get $point point] *" $text] [string match {*Pout_design*} $text]
} -cleanup {
    file delete -force $table_build
} -result {1 1 1 1 1 0}

test cli-table-no-device {the table without a device result is refused naming the file} -body {
    refusal table -build [file join [configure -tmpdir] cli_table_none]
} -match glob -result {talload table: *cli_table_none/device.tcl is missing}

file delete -force $build [file join [configure -tmpdir] cli_designs]
cleanupTests
