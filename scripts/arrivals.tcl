# Arrival of the last pixel of one tewa wave table against another

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common image reference wave} {
    source [file join $::tewa::root tcl $part.tcl]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/arrivals.tcl FIRST.arrival.txt SECOND.arrival.txt"
    exit 1
}
if {[catch {::tewa::arrival::compare_tables {*}$argv} result]} {
    puts stderr $result
    exit 1
}
dict with result {
    puts [format "arrivals: pixel %d,%d fires last in %s, at %.3f ns, and at %.3f ns in %s (%.2f times)" \
        $row $col [file tail [lindex $argv 0]] $first $second [file tail [lindex $argv 1]] [expr {$first / $second}]]
}
