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

test cli-range {a gate length outside the kit's range is refused by size and by device} -body {
    set design [file join [configure -tmpdir] short_gate.tcl]
    set in [open [file join $root designs pa2g45.tcl]]
    set text [string map {"length 0.45" "length 0.1"} [read $in]]
    close $in
    set out [open $design w]
    puts -nonewline $out $text
    close $out
    catch {talload size $design -build $build} size
    catch {talload device $design -build $build} device
    list [string match {talload size: design length = 0.1 is outside 0.45 to 10.0 um*} $size] \
        [string match {talload device: design length = 0.1 is outside 0.45 to 10.0 um*} $device]
} -result {1 1}

test cli-missing {a missing design file is refused} -body {
    talload size [file join $cases nothing.tcl] -build $build
} -returnCodes error -match glob -result {talload size: *nothing.tcl is missing*}

test cli-netlist-without-device {netlist without a device result fails} -body {
    file delete -force [file join $build device.tcl]
    talload netlist -build $build
} -returnCodes error -match glob -result {talload netlist: *device.tcl is missing*}

file delete -force $build
cleanupTests
