package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib talload]
package require talload::finger
package require talload::device

if {[file normalize [configure -tmpdir]] eq [file normalize [pwd]]} {
    configure -tmpdir [file join $root build tests]
}
set scratch [file join [configure -tmpdir] finger]
file delete -force $scratch
file mkdir $scratch

proc rounded {values} {
    set result {}
    dict for {key value} $values {
        lappend result $key [format %.6g $value]
    }
    return $result
}

# hand values from the extracted cell: inner columns 0.38 um, end columns 0.34 um,
# so drains 7 x 0.95 x 2 + 2 x 1.7 = 16.7 um2 and sources 16 x 0.95 = 15.2 um2 per group
test finger-group-16 {per-finger diffusion of a 16-finger group of 5 um} -body {
    rounded [talload::finger::diffusion 5.0 16]
} -result {as 0.95 ad 1.04375 ps 5.38 pd 6.0425}

test finger-lone {a one-finger group is the kit's default finger} -body {
    rounded [talload::finger::diffusion 5.0 1]
} -result {as 1.7 ad 1.7 ps 10.68 pd 10.68}

# five fingers of 2 um: drains on columns 0, 2, 4 and sources on 1, 3, 5, so
# ad = 2 (0.34 + 2 x 0.38) / 5 = 0.44 and pd = (2 (2 + 0.34) + 2 x 2 (2 + 0.38)) / 5 = 2.84
test finger-odd {an odd group has one unshared drain and one unshared source column} -body {
    rounded [talload::finger::diffusion 2.0 5]
} -result {as 0.44 ad 0.44 ps 2.84 pd 2.84}

test finger-forms {the averaged form has the drain capacitance of the fingers as extracted} -body {
    set folder [file join $scratch forms]
    talload::device::prepare $folder ihp-sg13g2
    set values [dict create]
    dict for {key value} [talload::finger::diffusion 5.0 16] {
        dict set values finger_$key [format %.10g $value]
    }
    set deck [file join $folder finger_forms.sp]
    set out [open $deck w]
    puts -nonewline $out [talload::device::render [file join $root tests cases switch finger_forms.sp] $values]
    close $out
    set log [talload::device::simulate $folder $deck ihp-sg13g2]
    set in [open $log]
    set ratios [regexp -all -inline -line {^ratio = (\S+)$} [read $in]]
    close $in
    if {[llength $ratios] != 6} {
        error "expected three ratios in $log, found [expr {[llength $ratios] / 2}]"
    }
    set worst 0.0
    foreach {line ratio} $ratios {
        set worst [expr {max($worst, abs($ratio - 1.0))}]
    }
    expr {$worst < 1e-4}
} -result 1

cleanupTests
