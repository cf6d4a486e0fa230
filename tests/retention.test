# Retention and diffusion-area tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common wave retention areas} {
    source [file join $::tewa::root tcl $part.tcl]
}
set retentionScratch [file join $::tewa::root build tests retention]
file mkdir $retentionScratch

# Write a waveform of x and Y: x falls and Y rises through 0.6 V at given times (s)
proc retentionFile {name xCross yCross {stop 1.0011e-3}} {
    set step [expr {min(1e-7, abs($xCross - 1.00000105e-3) / 2 + 1e-12, abs($yCross - 1.00000105e-3) / 2 + 1e-12)}]
    set file [file join $::retentionScratch $name]
    set handle [open $file w]
    set times [lsort -real -unique [list 0 1.05e-9 [expr {$xCross - $step}] [expr {$xCross + $step}] \
        [expr {$yCross - $step}] [expr {$yCross + $step}] $stop]]
    foreach time $times {
        if {$time > $stop} {
            continue
        }
        set x [expr {$time < $xCross - $step ? 1.2 : ($time > $xCross + $step ? 0.0 : 0.6 - 0.3 / $step * ($time - $xCross))}]
        set y [expr {$time < $yCross - $step ? 0.0 : ($time > $yCross + $step ? 1.2 : 0.6 + 0.3 / $step * ($time - $yCross))}]
        puts $handle [format " %.12e %.12e  %.12e %.12e " $time $x $time $y]
    }
    close $handle
    return $file
}

set retentionNodes {{cell x fall} {cell y rise}}

proc retentionTime {file} {
    format %.3f [dict get [::tewa::retention::times $file $::retentionNodes 1.2] cell]
}

test retention-1 {x falling first sets the time} -body {
    retentionTime [retentionFile a 20e-6 50e-6]
} -result 19.999

test retention-2 {Y rising first sets the time} -body {
    retentionTime [retentionFile b 50e-6 20e-6]
} -result 19.999

test retention-3 {a trigger 1 ns inside the window, which ends 1 ms after precharge (1.05 ns), is counted} -body {
    retentionTime [retentionFile c 1.00000005e-3 2]
} -result 999.999

test retention-4 {a trigger 1 ns past the window reports the whole window} -body {
    format %.6f [dict get [::tewa::retention::times [retentionFile d 1.00000205e-3 2 1.0012e-3] $::retentionNodes 1.2] cell]
} -result 1000.000000

test retention-5 {a cell that holds reports the window} -body {
    retentionTime [retentionFile e 2 3]
} -result 1000.000

test retention-edge {a node with an edge that is neither rise nor fall is refused} -body {
    ::tewa::retention::times [retentionFile h 2 3] {{cell x down} {cell y rise}} 1.2
} -returnCodes error -match glob -result {*must be rise or fall*}

test retention-6 {a waveform that ends before the window is refused} -body {
    retentionTime [retentionFile f 2 3 0.5e-3]
} -returnCodes error -match glob -result {*before the end of the window*}

test retention-7 {a garbled ngspice output is refused} -body {
    set file [retentionFile g 20e-6 50e-6]
    set handle [open $file a]
    puts $handle " 1.1e-3 0.5 1.1e-3 *"
    close $handle
    retentionTime $file
} -returnCodes error -match glob -result {*not a finite number*}

test retention-8 {a missing ngspice output is refused} -body {
    retentionTime [file join $retentionScratch none.dat]
} -returnCodes error -match glob -result {*does not exist*}

# Hand calculation from the drawn rectangles of acla_dyn_x1: the Mdis drain
# runs from its gate (x 4.80) to the end of the diffusion (5.25) over 0.72 um
# of height, and the Mx drain from its gate (5.19) to 5.53 over 0.30 um.
test areas-1 {the diffusion on Y of acla_dyn_x1 equals the drawn rectangles} -body {
    set areas [::tewa::areas::measure [file join $::tewa::root build extracted acla_dyn_x1.spice] {Y}]
    list [format %.4f [dict get $areas Y n]] [format %.4f [dict get $areas Y p]]
} -result [list [format %.4f [expr {0.45 * 0.72}]] [format %.4f [expr {0.34 * 0.30}]]]

test areas-2 {node names match whatever their case} -body {
    set netlist [file join $retentionScratch case.spice]
    set handle [open $netlist w]
    puts $handle "X0 NOR A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=1u w=0.15u l=0.13u"
    puts $handle "X1 VDD P nor VDD sg13_lv_pmos ad=30f pd=1u as=40f ps=1u w=0.15u l=0.13u"
    close $handle
    set areas [::tewa::areas::measure $netlist {nor}]
    list [format %.3f [dict get $areas nor n]] [format %.3f [dict get $areas nor p]]
} -result {0.100 0.040}

test areas-3 {a node with no diffusion is refused} -body {
    ::tewa::areas::measure [file join $retentionScratch case.spice] {Q}
} -returnCodes error -match glob -result {*no device drain or source on node Q*}

test areas-4 {a garbled area is refused} -body {
    set netlist [file join $retentionScratch bad.spice]
    set handle [open $netlist w]
    puts $handle "X0 NOR A VSS VSS sg13_lv_nmos ad=0.1q pd=1u as=0.2p ps=1u w=0.15u l=0.13u"
    close $handle
    ::tewa::areas::measure $netlist {NOR}
} -returnCodes error -match glob -result {*not a SPICE number*}

test areas-5 {a missing netlist is refused} -body {
    ::tewa::areas::measure [file join $retentionScratch none.spice] {x}
} -returnCodes error -match glob -result {*cannot read*}

# Ports of an instance line of the retention bench, by the cell's port order
proc retentionPorts {cell} {
    set handle [open [file join $::tewa::root bench retention.sp]]
    set text [read $handle]
    close $handle
    set handle [open [file join $::tewa::root build xschem $cell.spice]]
    set netlist [read $handle]
    close $handle
    regexp -line "^\\.subckt $cell (.*)$" $netlist -> names
    regexp -line "^X\\S+ (.*) $cell$" $text -> nets
    set ports [dict create]
    foreach name $names net $nets {
        dict set ports $name $net
    }
    return $ports
}

test retention-state-1 {acla_dyn_x1 waits with every neighbour input on its own Y, not at 0 V} -body {
    set ports [retentionPorts acla_dyn_x1]
    list [lsort -unique [lmap name {YN YE YW YS Y} {dict get $ports $name}]] [dict get $ports M] [dict get $ports U]
} -result {YD 0 U}

test retention-state-2 {acla_dir_x1 waits with its enables on and its neighbour inputs on its own Y} -body {
    set ports [retentionPorts acla_dir_x1]
    list [lsort -unique [lmap name {YN YE YW YS Y} {dict get $ports $name}]] \
        [lsort -unique [lmap name {CN CE CW CS} {dict get $ports $name}]] [dict get $ports M]
} -result {YR VDD 0}

test retention-state-3 {prop_or_kp_x1 waits with every neighbour input on its own P} -body {
    set ports [retentionPorts prop_or_kp_x1]
    list [lsort -unique [lmap name {PN PE PW PS P} {dict get $ports $name}]] [dict get $ports M]
} -result {PK 0}

source [file join $::tewa::root tcl retain.tcl]

test retain-1 {the figures of every drawn cell are read from the bench output} -body {
    set file [file join $retentionScratch post.log]
    set handle [open $file w]
    puts $handle "acla_dyn_x1_us = 0.5264\nacla_dir_x1_us = 0.2727\nprop_or_kp_x1_us = 1000"
    close $handle
    ::tewa::retain::figures $file
} -result {acla_dyn_x1 0.5264 acla_dir_x1 0.2727 prop_or_kp_x1 1000}

test retain-2 {a bench output without a cell's figure is refused} -body {
    set file [file join $retentionScratch short.log]
    set handle [open $file w]
    puts $handle "acla_dyn_x1_us = 0.5264\nprop_or_kp_x1_us = 1000"
    close $handle
    ::tewa::retain::figures $file
} -returnCodes error -match glob -result {*no figure for acla_dir_x1}

test retain-3 {a run folder named with a decimal temperature is found, and a missing one refused} -body {
    file mkdir [file join $retentionScratch runs tt_temp_-40.0] [file join $retentionScratch runs tt_temp_27.0]
    list [file tail [::tewa::retain::run_folder [file join $retentionScratch runs] tt -40]] \
        [catch {::tewa::retain::run_folder [file join $retentionScratch runs] tt 125}]
} -result {tt_temp_-40.0 1}

file delete -force $retentionScratch
cleanupTests
