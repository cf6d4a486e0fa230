# Verilog model tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common wave liberty verilog} {
    source [file join $::tewa::root tcl $part.tcl]
}
set verilogLib [file join $::tewa::root lib tt acla_dyn_x1.lib]
set verilogModel [file join $::tewa::root cells acla_dyn_x1 model.v]
set verilogScratch [file join $::tewa::root build tests verilog]
file mkdir $verilogScratch

proc verilogFile {name text} {
    set file [file join $::verilogScratch $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

test verilog-specify-1 {each specify delay is the typical table entry at 0.0966 ns and 0.0234 pF} -body {
    set text [::tewa::verilog::write acla_dyn_x1 $verilogModel $verilogLib]
    set library [::tewa::liberty::read $verilogLib acla_dyn_x1]
    set pins [dict get [lindex [dict get $library cells] 0] pins]
    set wrong {}
    foreach pin $pins {
        if {![dict exists $pin timing]} {
            continue
        }
        foreach arc [dict get $pin timing] {
            set related [dict get $arc related_pin]
            set kind [expr {[dict exists $arc cell_rise] ? "cell_rise" : "cell_fall"}]

            # Grid point (1, 1) of the kit's index is exactly this slew and load
            set expected [format %.4f [lindex [dict get $arc $kind] 1 1]]
            if {![regexp "\\($related \[+-\]=> Y\\) = \\($expected, " $text]} {
                lappend wrong $related
            }
        }
    }
    set wrong
} -result {}

test verilog-specify-2 {the sense of DIS is negative and that of M positive} -body {
    set text [::tewa::verilog::write acla_dyn_x1 $verilogModel $verilogLib]
    list [regexp {\(DIS -=> Y\)} $text] [regexp {\(M \+=> Y\)} $text]
} -result {1 1}

test verilog-specify-3 {a model without its specify marker is refused} -body {
    set model [verilogFile nomarker.v "module acla_dyn_x1 (Y);\nendmodule\n"]
    ::tewa::verilog::write acla_dyn_x1 $model $verilogLib
} -returnCodes error -match glob -result {*must hold exactly one //@specify line}

test verilog-specify-4 {a missing Liberty file is refused} -body {
    ::tewa::verilog::run acla_dyn_x1 -lib [file join $::verilogScratch none.lib]
} -returnCodes error -match glob -result {cannot write the Verilog model*does not exist}

test verilog-specify-5 {a Liberty file without the cell is refused} -body {
    set lib [verilogFile empty.lib "library (x) \{\n  nom_voltage : 1.2;\n  nom_temperature : 27;\n\}\n"]
    ::tewa::verilog::write acla_dyn_x1 $verilogModel $lib
} -returnCodes error -match glob -result {*acla_dyn_x1*}

file delete -force $verilogScratch
cleanupTests
