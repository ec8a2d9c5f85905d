set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]

# magic carries on after a script error, so report it and stop here
if {[catch {source [file join $root layout main_cell.tcl]}]} {
    puts stderr $errorInfo
    exit 1
}
exit 0
