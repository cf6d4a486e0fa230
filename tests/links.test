# Link length and wiring capacitance tests

package require tcltest 2
namespace import ::tcltest::*

set linksRoot [file dirname [file dirname [file normalize [info script]]]]
set argv0 {}
source [file join $linksRoot scripts links.tcl]
set linksScratch [file join $linksRoot build tests links]
file mkdir $linksScratch

proc linksWrite {name text} {
    set file [file join $::linksScratch $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

proc linksRounded {totals} {
    set result {}
    foreach net [lsort [dict keys $totals]] {
        lappend result $net [format %.3f [dict get $totals $net]]
    }
    return $result
}

test links-cap-1 {each capacitor adds to both of its nets, as summed by hand in the case} -body {
    linksRounded [::tewa::links::capacitance [file join $linksRoot tests cases links_small.spice]]
} -result {0 2.500 a 3.500 b 1.500 c 0.500}

test links-cap-2 {a missing netlist is an error that names make arrays} -body {
    ::tewa::links::capacitance [file join $linksScratch none.spice]
} -returnCodes error -match glob -result {links: no extracted netlist *none.spice (run make arrays)}

test links-cap-3 {a capacitor with a garbled value is an error with its line} -body {
    ::tewa::links::capacitance [linksWrite garbled.spice "* title\nC1 a b 1x5f\n"]
} -returnCodes error -match glob -result {links: *garbled.spice:2: cannot read the capacitor 'C1 a b 1x5f'}

test links-cap-4 {a capacitor line with a missing node is an error} -body {
    ::tewa::links::capacitance [linksWrite short.spice "C1 a 1f\n"]
} -returnCodes error -match glob -result {*short.spice:1: cannot read the capacitor 'C1 a 1f'}

test links-cap-5 {a netlist with no capacitor is an error, not zero wiring} -body {
    ::tewa::links::capacitance [linksWrite none2.spice "* title\nX0 a b c 0 sg13_lv_nmos\n"]
} -returnCodes error -match glob -result {links: *none2.spice holds no capacitor}

test links-cap-6 {scale letters are read as SPICE reads them} -body {
    linksRounded [::tewa::links::capacitance [linksWrite scales.spice "C1 a 0 1.2p\nC2 b 0 3e-16\nC3 c 0 40a\nC4 d 0 2fF\n"]]
} -result {0 1202.340 a 1200.000 b 0.300 c 0.040 d 2.000}

test links-length-1 {the lengths of a net come from its Metal2 and Metal3 shapes only} -body {
    ::tewa::links::lengths {{rect metal2 0 0 20 100 Y_3} {rect metal3 0 0 250 20 Y_3} {rect metal2 0 0 20 75 Y_4} {rect metal1 0 0 20 500 Y_3}} 3
} -result {metal2 1.0 metal3 2.5}

test links-length-2 {a net with no wiring in the plan is an error} -body {
    ::tewa::links::lengths {{rect metal2 0 0 20 100 Y_3}} 4
} -returnCodes error -result {links: the plan has no wiring on Y_4}

cleanupTests
