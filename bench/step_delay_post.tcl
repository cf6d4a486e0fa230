# Step delay figures from the bench's waveforms

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {waveform step} {
    source [file join $::tewa::root tcl $part.tcl]
}

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set figures [::tewa::step::figures [file join $::env(SIGNOFF_DIR) step.dat] $::env(SIGNOFF_VDD)]
} message]} {
    puts stderr "step: [regsub {^step: } $message {}]"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
