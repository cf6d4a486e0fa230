# Checkerboard pair models

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set checkerScratch [file join $root build tests checker]
file delete -force $checkerScratch
file mkdir $checkerScratch

# Compile the bench with the two models once, and return the rows that one phase printed
proc checkerPhase {phase} {
    global checkerLines
    if {![info exists checkerLines]} {
        set compiled [file join $::checkerScratch checker.vvp]
        exec iverilog -g2005 -o $compiled [file join $::root tests cases checker_tb.v] \
            [file join $::root cells acla_ncb_x1 model.v] [file join $::root cells acla_pcb_x1 model.v]
        set checkerLines [split [string trim [exec vvp -n $compiled]] \n]
    }
    lmap line $checkerLines {
        if {[lindex $line 0] ne $phase} continue
        lindex $line 2
    }
}

test checker-1 {a wave from 0,0 fires the L-shaped object only, and the cells hold it after U falls} -body {
    lmap phase {precharge waiting fired held restored} {join [checkerPhase $phase] /}
} -result {00000/00000/00000/00000 00000/00000/00000/00000 11100/10000/10000/00000 11100/10000/10000/00000 00000/00000/00000/00000}

test checker-2 {no output is unknown until a precharge meets a firing cell} -body {
    set before [concat {*}[lmap phase {precharge waiting fired held restored} {checkerPhase $phase}]]
    list [llength $before] [regexp {x} $before] [checkerPhase clash]
} -result {20 0 {xx000 00000 00000 00000}}

cleanupTests
