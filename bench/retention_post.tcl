# Retention figures from the bench's waveforms

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {waveform retention} {
    source [file join $::tewa::root tcl $part.tcl]
}

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set file [file join $::env(SIGNOFF_DIR) retention.dat]
    set times [::tewa::retention::times $file $::tewa::retention::nodes $::env(SIGNOFF_VDD)]
} message]} {
    puts stderr "retention: [regsub {^retention: } $message {}]"
    exit 1
}
dict for {cell held} $times {
    puts [format "%s_us = %.4g" $cell $held]
}
