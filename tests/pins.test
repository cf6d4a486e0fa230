# Array pin position tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common pins} {
    source [file join $::tewa::root tcl $part.tcl]
}
set pinsScratch [file join $::tewa::root build tests pins]
file mkdir $pinsScratch
set pinsSpec [file join $::tewa::root doc spec.rst]

proc pinsFile {name text} {
    set file [file join $::pinsScratch $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

# Write a table in the specification's form from rows of pin, x and mirror
proc pinsSpecFile {name rows} {
    set lines [list "Array cells" "-----------" "" ".. list-table:: Array pin positions of demo_x1" \
        "   :header-rows: 1" "" "   * - Pin" "     - x (µm)" "     - Mirror image, W_A − x (µm)"]
    foreach row $rows {
        lassign $row pin x mirror
        lappend lines "   * - $pin" "     - $x" "     - $mirror"
    }
    lappend lines "" "Next section"
    pinsFile $name [join $lines \n]\n
}

# Write a LEF macro 5.76 um wide with one Metal1 box 0.30 um wide around each centre
proc pinsLefFile {name centres} {
    set lines [list "MACRO demo_x1" "  SIZE 5.760 BY 3.780 ;"]
    foreach {pin centre} $centres {
        lappend lines "  PIN $pin" "    PORT" "      LAYER Metal1 ;" \
            [format "        RECT %.3f 1.280 %.3f 1.580 ;" [expr {$centre - 0.15}] [expr {$centre + 0.15}]] \
            "    END" "  END $pin"
    }
    lappend lines "END demo_x1"
    pinsFile $name [join $lines \n]\n
}

# Pins of a good cell, and a LEF that agrees
set pinsRows {{YN 2.47 3.29} {YS 3.29 2.47} {Y 5.38 0.38} {YW 1.73 4.03} {YE 3.95 1.81}}
set pinsCentres {YN 2.47 YS 3.29 Y 5.38 YW 1.73 YE 3.95}

test pins-1 {a LEF that matches the table gives no difference} -body {
    ::tewa::pins::compare [pinsSpecFile good.rst $pinsRows] demo_x1 [pinsLefFile good.lef $pinsCentres]
} -result {}

test pins-2 {a pin 0.004 um off its position passes} -body {
    ::tewa::pins::compare [pinsSpecFile good.rst $pinsRows] demo_x1 \
        [pinsLefFile near.lef [dict replace $pinsCentres YW 1.734]]
} -result {}

test pins-3 {a pin 0.006 um off its position is reported} -body {
    ::tewa::pins::compare [pinsSpecFile good.rst $pinsRows] demo_x1 \
        [pinsLefFile off.lef [dict replace $pinsCentres YW 1.736]]
} -result {{YW: the LEF pin is centred at 1.736 um, the specification says 1.73 um}}

test pins-4 {a mirror column that is not the width less x is reported} -body {
    ::tewa::pins::compare [pinsSpecFile mirror.rst [lreplace $pinsRows 4 4 {YE 3.95 1.80}]] demo_x1 \
        [pinsLefFile good.lef $pinsCentres]
} -result {{YE: the mirror image is 1.80 um, but the cell width less x is 1.810 um}}

test pins-5 {a pin that the LEF lacks is reported} -body {
    ::tewa::pins::compare [pinsSpecFile good.rst $pinsRows] demo_x1 \
        [pinsLefFile short.lef [dict remove $pinsCentres YE]]
} -result {{YE: short.lef has no Metal1 shape of this pin}}

test pins-6 {link columns 0.49 um apart are reported, in either order of the table} -body {
    set rows {{YN 2.47 3.29} {YS 3.29 2.47} {Y 1.98 3.78}}
    set centres {YN 2.47 YS 3.29 Y 1.98}
    list [::tewa::pins::compare [pinsSpecFile close1.rst $rows] demo_x1 [pinsLefFile close.lef $centres]] \
        [::tewa::pins::compare [pinsSpecFile close2.rst [lreverse $rows]] demo_x1 [pinsLefFile close.lef $centres]]
} -result [lrepeat 2 {{YN at 2.47 um and Y at 1.98 um are closer than 0.50 um} {YS at 3.29 um and Y mirrored at 3.78 um are closer than 0.50 um}}]

test pins-7 {link columns 0.50 um apart pass} -body {
    set rows {{YN 2.47 3.29} {YS 3.29 2.47} {Y 1.97 3.79}}
    ::tewa::pins::compare [pinsSpecFile apart.rst $rows] demo_x1 \
        [pinsLefFile apart.lef {YN 2.47 YS 3.29 Y 1.97}]
} -result {}

test pins-8 {a missing table is an error} -body {
    ::tewa::pins::compare [pinsSpecFile good.rst $pinsRows] nokit_x1 [pinsLefFile good.lef $pinsCentres]
} -returnCodes error -match glob -result {*has no table "Array pin positions of nokit_x1"}

test pins-9 {a garbled position is an error naming the line} -body {
    ::tewa::pins::table [pinsSpecFile garbled.rst [lreplace $pinsRows 1 1 {YS 3,29 2.47}]] demo_x1
} -returnCodes error -match glob -result {*garbled.rst:14: '3,29' is not a position in um}

test pins-10 {a row with a missing field is an error} -body {
    set file [pinsSpecFile cut.rst $pinsRows]
    set handle [open $file]
    set text [read $handle]
    close $handle
    set text [string map [list "     - 3.95\n" {}] $text]
    ::tewa::pins::table [pinsFile cut.rst $text] demo_x1
} -returnCodes error -match glob -result {*a row of the table of demo_x1 has 2 fields, not 3}

test pins-11 {a missing LEF is an error} -body {
    ::tewa::pins::compare $pinsSpec acla_dyn_x1 [file join $pinsScratch none.lef]
} -returnCodes error -match glob -result {pins: cannot read *none.lef}

test pins-12 {a garbled LEF rectangle is an error} -body {
    set file [pinsLefFile bad.lef $pinsCentres]
    set handle [open $file]
    set text [read $handle]
    close $handle
    ::tewa::pins::lef [pinsFile bad.lef [string map {"RECT 1.580" "RECT 1.58o"} $text]]
} -returnCodes error -match glob -result {*bad.lef:*: cannot read 'RECT 1.58o*}

# Built cells against the specification
foreach cell {acla_dyn_x1 acla_dir_x1 acla_dyn_x2 acla_ncb_x1 acla_pcb_x1} {
    test pins-built-$cell "the built LEF of $cell has the pin positions of the specification" -body {
        set lef [file join $::tewa::root build lef $cell.lef]
        if {![file exists $lef]} {
            error "needs build/lef/$cell.lef: run make build"
        }
        ::tewa::pins::compare $pinsSpec $cell $lef
    } -result {}
}

file delete -force $pinsScratch
cleanupTests
