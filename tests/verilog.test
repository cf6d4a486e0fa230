# Verilog model tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform liberty verilog} {
    source [file join $::tewa::root tcl $part.tcl]
}
set verilogLib [file join $::tewa::root lib tt acla_dyn_x1.lib]
set verilogModel [file join $::tewa::root cells acla_dyn_x1 model.v]
set verilogScratch [file join $::tewa::root build tests verilog]
file mkdir $verilogScratch

set edgesLib [file join $::tewa::root tests cases verilog_edges.lib]
set edgesModel [file join $::tewa::root tests cases verilog_edges.v]

# Return the specify line of one path in a written model
proc pathLine {text related} {
    foreach line [split $text \n] {
        if {[regexp "^\\s*\\($related \[-+\]?=> " $line]} {
            return [string trim $line]
        }
    }
    return "no path from $related"
}

# Return the arc from one pin in the edge case's library
proc edgesArc {related} {
    set library [::tewa::liberty::read $::edgesLib demo_edges]
    foreach pin [dict get [lindex [dict get $library cells] 0] pins] {
        if {[dict exists $pin timing]} {
            foreach arc [dict get $pin timing] {
                if {[dict get $arc related_pin] eq $related} {
                    return $arc
                }
            }
        }
    }
    return -code error "the edge case has no arc from $related"
}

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

test verilog-specify-6 {U, M and YN to YS of acla_dyn_x1 get a marked zero fall, as Liberty has no fall arc for them} -body {
    set text [::tewa::verilog::write acla_dyn_x1 $verilogModel $verilogLib]
    set result {}
    foreach related {U M YN YE YW YS DIS} {
        lappend result [regsub {^\([A-Z]+ [-+]=> Y\) = \([0-9.]+, } [pathLine $text $related] {}]
    }
    set arc [::tewa::liberty::arc [::tewa::liberty::read $verilogLib acla_dyn_x1] acla_dyn_x1 Y DIS]
    set fall [format %.4f [::tewa::liberty::specify_delay $arc cell_fall 0.0966 0.0234]]
    list [lrange $result 0 5] [expr {[lindex $result 6] eq "$fall);"}]
} -result [list [lrepeat 6 {0);  // no fall arc in Liberty, so zero delay}] 1]

test verilog-edges-1 {a rise-only arc takes its rise from cell_rise and gives fall a marked zero} -body {
    pathLine [::tewa::verilog::write demo_edges $edgesModel $edgesLib] A
} -result {(A +=> Y) = (0.2000, 0);  // no fall arc in Liberty, so zero delay}

test verilog-edges-2 {a fall-only arc takes its fall from cell_fall and gives rise a marked zero} -body {
    pathLine [::tewa::verilog::write demo_edges $edgesModel $edgesLib] B
} -result {(B -=> Y) = (0, 0.3000);  // no rise arc in Liberty, so zero delay}

test verilog-edges-3 {an arc with both edges takes each from its own table} -body {
    pathLine [::tewa::verilog::write demo_edges $edgesModel $edgesLib] C
} -result {(C => Y) = (0.4000, 0.5000);}

test verilog-edges-4 {an arc with neither delay table is refused} -body {
    ::tewa::verilog::Path [dict remove [edgesArc C] cell_rise cell_fall] Y demo_edges
} -returnCodes error -result {cell demo_edges pin Y arc from C has neither cell_rise nor cell_fall}

test verilog-edges-5 {an arc without timing_sense is refused} -body {
    ::tewa::verilog::Path [dict remove [edgesArc A] timing_sense] Y demo_edges
} -returnCodes error -result {cell demo_edges pin Y arc from A has no timing_sense}

test verilog-edges-6 {an arc with an unknown timing_sense is refused} -body {
    ::tewa::verilog::Path [dict replace [edgesArc A] timing_sense positive] Y demo_edges
} -returnCodes error -match glob -result {cell demo_edges pin Y arc from A has timing_sense "positive", which is not*}

file delete -force $verilogScratch
cleanupTests
