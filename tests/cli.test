package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases designs]
set build [file join [configure -tmpdir] cli]

proc talload {args} {
    global root
    exec tclsh [file join $root bin talload] {*}$args 2>@1
}

test cli-size {size writes the network of the default design} -body {
    talload size -build $build
    dict get [source [file join $build network.tcl]] name
} -result pa2g45

test cli-nokit {a design file with the kit nokit is refused} -body {
    talload size [file join $cases nokit.tcl] -build $build
} -returnCodes error -match glob -result {*kit 'nokit' is not supported*}

test cli-garbled {a garbled design file is refused} -body {
    talload size [file join $cases garbled.tcl] -build $build
} -returnCodes error -match glob -result {talload size: wrong # args*}

test cli-missing {a missing design file is refused} -body {
    talload size [file join $cases nothing.tcl] -build $build
} -returnCodes error -match glob -result {talload size: *nothing.tcl is missing*}

test cli-netlist-without-device {netlist without a device result fails} -body {
    file delete -force [file join $build device.tcl]
    talload netlist -build $build
} -returnCodes error -match glob -result {talload netlist: *device.tcl is missing*}

file delete -force $build
cleanupTests
