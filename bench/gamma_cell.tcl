# Delay ratio of acla_dyn_x1 on the extracted acla_array16

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform arraysim gamma gammacell} {
    source [file join $::tewa::root tcl $part.tcl]
}

namespace eval ::tewa::gammabench {
    variable usage "usage: tclsh bench/gamma_cell.tcl ?-netlist FILE -corner CORNER ?-temp T??\
        (without options it runs under signoff)"
}

proc ::tewa::gammabench::main {arguments} {
    variable usage
    set started [::tewa::now_ms]

    # Under signoff, take its header, netlist, supply and folder
    if {[llength $arguments] == 0} {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP} {
            if {![info exists ::env($name)]} {
                return -code error "gamma_cell: $name is not set, so this is not a signoff run; $usage"
            }
        }
        set folder $::env(SIGNOFF_DIR)
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
        set vdd $::env(SIGNOFF_VDD)
        set label "gamma_cell $::env(SIGNOFF_CORNER) $::env(SIGNOFF_TEMP) C"
        set own 0
    } else {
        set options [::tewa::options $usage {-netlist {} -corner {} -temp {}} $arguments]
        foreach key {-netlist -corner} {
            if {[dict get $options $key] eq {}} {
                return -code error "gamma_cell: $key is missing; $usage"
            }
        }
        set netlist [file normalize [dict get $options -netlist]]
        ::tewa::arraysim::check_netlist $netlist $::tewa::gammacell::size
        set cornerName [dict get $options -corner]
        set temp [dict get $options -temp]
        if {$temp eq {}} {
            set temp [dict get [::tewa::corner $cornerName] temp]
        }
        set folder [::tewa::run_folder gamma_cell]
        set written [::tewa::arraysim::header [file join $folder header.spice] $cornerName $temp]
        set header [dict get $written file]
        set vdd [dict get $written vdd]
        set label "gamma_cell $cornerName $temp C"
        set own 1
    }

    puts "$label: line and staircase on acla_array16 from [::tewa::shown $netlist] in [::tewa::shown $folder]"
    flush stdout
    set figures [::tewa::gammacell::measure $folder $netlist $header $vdd $label]
    foreach name {gamma p_norm cardinal_ps staircase_ps} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
    puts [format "%s: done in %.1f s" $label [expr {([::tewa::now_ms] - $started) / 1000.0}]]
    if {$own} {
        file delete -force $folder
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::tewa::gammabench::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
