# Retention figures from the bench's waveforms

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {wave retention} {
    source [file join $::tewa::root tcl $part.tcl]
}

set nodes {
    {acla_dyn_x1 xdyn.x fall} {acla_dyn_x1 yd rise}
    {acla_dir_x1 xdir.x fall} {acla_dir_x1 yr rise}
    {prop_or_kp_x1 xkp.nor fall} {prop_or_kp_x1 pk rise}
}
if {[catch {
    set vdd $::env(SIGNOFF_VDD)
    set file [file join $::env(SIGNOFF_DIR) retention.dat]
    set times [::tewa::retention::times $file $nodes $vdd]
} message]} {
    puts stderr "retention: $message"
    exit 1
}
dict for {cell held} $times {
    puts [format "%s_us = %.4g" $cell $held]
}
