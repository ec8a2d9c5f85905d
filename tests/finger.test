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

# largest ratio error of a forms deck, per finger as extracted against the averaged form
proc forms {template name finger_w group_fingers} {
    global scratch
    set folder [file join $scratch $name]
    talload::device::prepare $folder ihp-sg13g2
    set values [dict create]
    dict for {key value} [talload::finger::diffusion $finger_w $group_fingers] {
        dict set values finger_$key [format %.10g $value]
    }
    set deck [file join $folder [file tail $template]]
    set out [open $deck w]
    puts -nonewline $out [talload::device::render $template $values]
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
    return $worst
}

test finger-forms {the averaged form has the drain capacitance of the fingers as extracted} -body {
    expr {[forms [file join $root tests cases switch finger_forms.sp] forms 5.0 16] < 1e-4}
} -result 1

# thin-oxide fingers take the same columns, so 2 um fingers give drains
# 2 x 2 x 0.34 + 7 x 2 x 0.76 = 6.68 um2 and sources 8 x 2 x 0.38 x 2 = 6.08 um2 per group
test finger-lv-group-16 {per-finger diffusion of a 16-finger group of 2 um} -body {
    rounded [talload::finger::diffusion 2.0 16]
} -result {as 0.38 ad 0.4175 ps 2.38 pd 2.6675}

test finger-lv-forms {the averaged thin-oxide form has the drain capacitance of the fingers as extracted} -body {
    expr {[forms [file join $root tests cases device lv_finger_forms.sp] lv_forms 2.0 16] < 1e-4}
} -result 1

# spine to first gate (8 - 0.6) / 2 + 0.6 + 1.0 + 0.6 + 2 x 0.15 = 6.2 um, then one pitch of
# L + 0.38 um a finger: 0.83 um at 0.45 um and 0.51 um at 0.13 um
test finger-tie-limit {the tie distance limits a group to 16 fingers at 0.45 um and 27 at 0.13 um} -body {
    list [talload::finger::group_fingers_max 0.45] [format %.2f [talload::finger::tie_distance 0.45 16]] \
        [talload::finger::group_fingers_max 0.13] [format %.2f [talload::finger::tie_distance 0.13 27]] \
        [format %.2f [talload::finger::tie_distance 0.13 28]]
} -result {16 19.48 27 19.97 20.48}

cleanupTests
