# TEWA command

namespace eval ::tewa {}
set ::tewa::root [file dirname [file normalize [info script]]]

foreach part {common waveform liberty areas retention build char verilog retain image reference wave arraysim gamma gammacell rcarray} {
    source [file join $::tewa::root tcl $part.tcl]
}
unset part
source [file join $::tewa::root arrays layout.tcl]

proc tewa {args} {
    set commands {build char verilog array wave gamma retain reference die}
    if {[llength $args] == 0} {
        return -code error "usage: tewa COMMAND ARGS (commands: [join $commands {, }])"
    }
    set args [lassign $args command]
    switch -- $command {
        build   { return [::tewa::build::run {*}$args] }
        char    { return [::tewa::char::run {*}$args] }
        verilog { return [::tewa::verilog::run {*}$args] }
        array   { return [::tewa::arraylayout::run {*}$args] }
        retain  { return [::tewa::retain::run {*}$args] }
        reference { return [::tewa::reference::run {*}$args] }
        wave    { return [::tewa::arrival::run {*}$args] }
        gamma   { return [::tewa::gamma::run {*}$args] }
        die {
            return -code error "tewa $command is not built yet (pending row command:tewa_$command)"
        }
        default {
            return -code error "unknown command '$command' (commands: [join $commands {, }])"
        }
    }
}
