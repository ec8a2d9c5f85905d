package require Tcl 8.6
package provide talload::netlist 0.1

namespace eval talload::netlist {}

# every key of the dicts becomes a variable of the template
proc talload::netlist::render {template values} {
    if {![file exists $template]} {
        error "$template is missing"
    }
    set in [open $template]
    set text [read $in]
    close $in

    set body [list]
    dict for {key value} $values {
        lappend body [list set $key $value]
    }
    lappend body [list subst -nocommands -nobackslashes $text]
    if {[catch {apply [list {} [join $body \n]]} result]} {
        error "[file tail $template]: $result"
    }
    return $result
}

proc talload::netlist::write {template values path} {
    set text [render $template $values]
    set notice "* written by talload netlist from templates/[file tail $template]"

    # ngspice takes the first line of a deck as its title, so a template that starts
    # with a title keeps it on top and the notice goes second
    set title ""
    if {![regexp {^[*.]} $text] && [string trim [lindex [split $text \n] 0]] ne ""} {
        set break [string first \n $text]
        set title [string range $text 0 $break]
        set text [string range $text [expr {$break + 1}] end]
    }

    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $title
    puts $out $notice
    puts -nonewline $out $text
    close $out
}
