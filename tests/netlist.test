package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib talload]
package require talload::netlist

set work [file join [configure -tmpdir] netlist]
file mkdir $work

proc written {template text} {
    global work
    set source [file join $work $template]
    set out [open $source w]
    puts -nonewline $out $text
    close $out
    talload::netlist::write $source [dict create value 2.5e-12] [file join $work out_$template]
    set in [open [file join $work out_$template]]
    set lines [split [read $in] \n]
    close $in
    lrange $lines 0 2
}

test netlist-deck-title {a deck keeps its title on the first line, the notice second} -body {
    written deck.spice "check deck\nC1 a 0 \${value}\n.end\n"
} -result {{check deck} {* written by talload netlist from templates/deck.spice} {C1 a 0 2.5e-12}}

test netlist-library-notice {a library that starts with a comment gets the notice on top} -body {
    written library.spice "* parts\n.param c=\${value}\n"
} -result {{* written by talload netlist from templates/library.spice} {* parts} {.param c=2.5e-12}}

cleanupTests
