package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] {*}$argv
file mkdir [configure -tmpdir]

# listed misses run apart and do not fail the suite
set misses {}
set listing [file join $here misses.txt]
if {[file exists $listing]} {
    set in [open $listing]
    foreach line [split [read $in] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $in
}

configure -skip $misses
set failed [runAllTests]

if {[llength $misses]} {
    puts "\nlisted misses (tests/misses.txt), run apart"
    configure -skip {} -match $misses
    set missed [runAllTests]
    if {!$missed} {
        puts "every listed miss now passes: take them off tests/misses.txt"
        set failed 1
    }
}
exit [expr {$failed ? 1 : 0}]
