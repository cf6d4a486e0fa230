# Step delay tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform step liberty} {
    source [file join $::tewa::root tcl $part.tcl]
}
set stepScratch [file join $::tewa::root build tests step]
file delete -force $stepScratch
file mkdir $stepScratch

# Write the outputs of the bench, each passing 0.6 V at its time (ns) on its edge,
# or staying at its start level where the time is {}. A falling output mirrors a
# rising one about VDD/2. EDGES gives each column's edge, rise by default.
proc stepFile {name arrivals {start 0.0} {edges {}}} {
    set file [file join $::stepScratch $name]
    set handle [open $file w]
    for {set step 0} {$step <= 900} {incr step} {
        set t [expr {$step * 0.01}]
        set row {}
        foreach arrival $arrivals edge [lrange $edges 0 [llength $arrivals]-1] {
            if {$arrival eq {}} {
                set value $start
            } else {
                set value [expr {min(1.2, max($start, 0.6 + 12.0 * ($t - $arrival)))}]
            }
            if {$edge eq "fall"} {
                set value [expr {1.2 - $value}]
            }
            lappend row [format "%.6e %.6f" [expr {$t * 1e-9}] $value]
        }
        puts $handle [join $row " "]
    }
    close $handle
    return $file
}

# Edges of the bench's own node table
proc stepEdges {} {
    lmap node $::tewa::step::nodes {expr {[lindex $node 3] eq "fall" ? "fall" : "rise"}}
}

# Arrivals of a good run: steps of 200, 250, 150, 100 and 300 ps
set stepGood {2.5 3.3 3.5 2.55 3.55 3.8 2.52 3.12 3.3 2.4 2.8 2.9 2.6 3.8 4.1}

proc stepFigures {file} {
    set figures [::tewa::step::figures $file 1.2]
    dict map {name value} $figures {format %.3f $value}
}

test step-1 {steps are a quarter of the time from cell 2 to cell 6} -body {
    stepFigures [stepFile good.dat $stepGood 0.0 [stepEdges]]
} -result {cardinal_ps 200.000 dir_ps 250.000 x2_ps 150.000 checker_ps 100.000 kit_ps 300.000 ratio 0.667 dir_ratio 0.833 x2_ratio 0.500 checker_ratio 0.333 reached 1.000}

test step-2 {the ratio follows the lines, in both orders of speed} -body {
    stepFigures [stepFile swapped.dat {2.6 3.8 4.1 2.55 3.55 3.8 2.52 3.12 3.3 2.4 2.8 2.9 2.5 3.3 3.5} 0.0 [stepEdges]]
} -result {cardinal_ps 300.000 dir_ps 250.000 x2_ps 150.000 checker_ps 100.000 kit_ps 200.000 ratio 1.500 dir_ratio 1.250 x2_ratio 0.750 checker_ratio 0.500 reached 1.000}

test step-3 {a last cell that never fires reads as not reached} -body {
    stepFigures [stepFile stopped.dat [lreplace $stepGood 11 11 {}] 0.0 [stepEdges]]
} -result {cardinal_ps 200.000 dir_ps 250.000 x2_ps 150.000 checker_ps 100.000 kit_ps 300.000 ratio 0.667 dir_ratio 0.833 x2_ratio 0.500 checker_ratio 0.333 reached 0.000}

test step-4 {a line that stops before cell 6 has no step and is not reached} -body {
    stepFigures [stepFile short.dat [lreplace $stepGood 13 14 {} {}] 0.0 [stepEdges]]
} -result {cardinal_ps 200.000 dir_ps 250.000 x2_ps 150.000 checker_ps 100.000 reached 0.000}

test step-12 {the checkerboard line is timed on the fall of its n-type cells and the rise of its last cell} -body {
    set arrivals [lreplace $stepGood 9 11 2.3 2.9 3.0]
    dict get [stepFigures [stepFile checker.dat $arrivals 0.0 [stepEdges]]] checker_ps
} -result 150.000

test step-13 {a checkerboard output that rises where its cell fires by falling is refused} -body {
    stepFigures [stepFile rising.dat $stepGood 0.0 [lrepeat 15 rise]]
} -returnCodes error -result {step: c2 is at 0 V when the marker rises, so the line fired early}

test step-14 {a node whose edge is neither rise nor fall is refused} -body {
    ::tewa::step::figures [stepFile good.dat $stepGood 0.0 [stepEdges]] 1.2 {{row 2 y2 up} {row 6 y6} {row 15 y7}} {row cardinal_ps}
} -returnCodes error -result {step: node 'row 2 y2 up' must be a line, a cell index, a signal and rise or fall}

test step-5 {cell 6 before cell 2 is refused} -body {
    stepFigures [stepFile backwards.dat [lreplace $stepGood 0 1 3.3 2.5] 0.0 [stepEdges]]
} -returnCodes error -match glob -result {step: the cell line reached cell 6 at 2.5e-09 s, not after cell 2 at 3.3e-09 s}

test step-6 {an output 1 mV below VDD/2 when the marker rises is accepted} -body {
    dict get [stepFigures [stepFile below.dat $stepGood 0.599 [stepEdges]]] cardinal_ps
} -result 200.000

test step-7 {an output 1 mV above VDD/2 when the marker rises is refused} -body {
    stepFigures [stepFile above.dat $stepGood 0.601 [stepEdges]]
} -returnCodes error -result {step: y2 is at 0.601 V when the marker rises, so the line fired early}

test step-8 {a missing column is refused} -body {
    set file [stepFile good.dat $stepGood 0.0 [stepEdges]]
    set handle [open $file]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open [file join $stepScratch cut.dat] w]
    foreach line $lines {
        puts $handle [join [lrange $line 0 end-2] " "]
    }
    close $handle
    stepFigures [file join $stepScratch cut.dat]
} -returnCodes error -match glob -result {*has 28 columns, expected 30*}

test step-9 {a garbled number is refused} -body {
    set file [stepFile good.dat $stepGood 0.0 [stepEdges]]
    set handle [open $file]
    set text [read $handle]
    close $handle
    set handle [open [file join $stepScratch garbled.dat] w]
    puts -nonewline $handle [regsub {0\.600000} $text {0.6OO000}]
    close $handle
    stepFigures [file join $stepScratch garbled.dat]
} -returnCodes error -match glob -result {*not a finite number*}

test step-10 {a missing file is refused} -body {
    stepFigures [file join $stepScratch none.dat]
} -returnCodes error -match glob -result {*none.dat does not exist}

test step-11 {the node table names the columns of the bench's wrdata line, in order} -body {
    set handle [open [file join $::tewa::root bench step_delay.sp]]
    set deck [read $handle]
    close $handle
    regexp -line {^wrdata\s+step\.dat\s+(.*)$} $deck -> columns
    expr {[string trim $columns] eq [join [lmap node $::tewa::step::nodes {format v(%s) [lindex $node 2]}]]}
} -result 1

test step-post-1 {the post script prints the figures of the run folder} -body {
    file copy -force [stepFile good.dat $stepGood 0.0 [stepEdges]] [file join $stepScratch step.dat]
    set env(SIGNOFF_DIR) $stepScratch
    set env(SIGNOFF_VDD) 1.2
    exec tclsh [file join $::tewa::root bench step_delay_post.tcl]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
} -result "cardinal_ps = 200\ndir_ps = 250\nx2_ps = 150\nchecker_ps = 100\nkit_ps = 300\nratio = 0.666667\ndir_ratio = 0.833333\nx2_ratio = 0.5\nchecker_ratio = 0.333333\nreached = 1"

test step-post-2 {the post script fails on a missing waveform} -body {
    set env(SIGNOFF_DIR) [file join $stepScratch nowhere]
    set env(SIGNOFF_VDD) 1.2
    list [catch {exec tclsh [file join $::tewa::root bench step_delay_post.tcl]} message] $message
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
} -match glob -result {1 {step: wave read: *step.dat does not exist}}

# Second simulation: the step of the extracted line against the typical Liberty's
# YW to Y delay at the line's own input slew and load. The load is the input pins
# that each Y drives (YW and YE of its neighbours, YS and YN of the idle cells) and
# the bench's 2.5 fF of wiring.
test step-liberty-1 {the extracted line's step agrees with the Liberty arc within 25 %} -body {
    foreach file [list build/extracted/acla_dyn_x1.spice lib/tt/acla_dyn_x1.lib] {
        if {![file exists [file join $::tewa::root $file]]} {
            error "needs $file: run make build and make views"
        }
    }
    set runs [file join $::tewa::root build signoff tewa.sim.step_delay spec step_delay]
    file delete -force $runs
    if {[catch {exec signoff sim [file join $::tewa::root signoff tewa.toml] step_delay --corner tt --at temp=27 2>@1} output]} {
        if {![regexp -line {^step_delay tt} $output]} {
            error "signoff sim of step_delay failed:\n$output"
        }
    }
    set folder [lindex [glob -directory $runs -type d tt*] 0]
    set data [::tewa::waveform::read [file join $folder step.dat] [lmap node $::tewa::step::nodes {lindex $node 2}]]
    set times [dict get $data time]
    set figures [::tewa::step::figures [file join $folder step.dat] 1.2]

    # Slew of a line cell's Y, 20 % to 80 %
    set slew [expr {[::tewa::waveform::slew $times [dict get $data y2] 0.24 0.96 rise 2e-9] * 1e9}]

    # Load from the Liberty pin capacitances
    set library [::tewa::liberty::read [file join $::tewa::root lib tt acla_dyn_x1.lib] acla_dyn_x1]
    set pins [dict get [lindex [dict get $library cells] 0] pins]
    set load 0.0025
    foreach pin $pins {
        if {[dict get $pin name] in {YN YE YW YS}} {
            set load [expr {$load + [dict get $pin capacitance]}]
        }
    }
    set arc [::tewa::liberty::arc $library acla_dyn_x1 Y YW]
    set table [expr {[::tewa::liberty::specify_delay $arc cell_rise $slew $load] * 1e3}]
    set step [dict get $figures cardinal_ps]
    if {abs($step / $table - 1.0) > 0.25} {
        error [format "the line steps in %.1f ps, the Liberty gives %.1f ps at %.4f ns and %.5f pF" $step $table $slew $load]
    }
    puts [format "step %.1f ps, Liberty YW to Y %.1f ps at %.4f ns and %.5f pF" $step $table $slew $load]
    return ok
} -result ok

# Row of the extracted array

source [file join $::tewa::root bench step_array.tcl]

test step-array-1 {the row bench drives U of row 8 and M of its first cell only, and reads the row's Y} -body {
    set nodes [::tewa::steparray::nodes]
    set ports [::tewa::arrays::spice_ports 16]
    set driven {}
    foreach port $ports node $nodes {
        if {$node in {U M} || [string match {y[0-9]*} $node]} {
            lappend driven $port=$node
        }
    }
    list [llength $nodes] [lrange $driven 0 1] [lsearch -all -inline $driven M_*] [lrange $driven end-1 end] \
        [lrange $nodes end-3 end]
} -result {772 {U_128=U U_129=U} M_128=M {Y_142=y14 Y_143=y15} {DIS PRE_N VDD 0}}

test step-array-2 {the row's step is a quarter of the time from cell 2 to cell 6, (3.1 - 2.5) / 4 ns} -body {
    set file [stepFile row.dat {2.5 3.1 4.9}]
    set early [::tewa::step::figures $file 1.2 {{row 2 y2} {row 6 y6} {row 15 y15}} {row cardinal_ps}]
    list [format %.1f [dict get $early cardinal_ps]] [dict get $early reached]
} -result {150.0 1}

test step-array-5 {a row that fires cell 6 before cell 2 is refused} -body {
    set file [stepFile rowback.dat {3.1 2.5 4.9}]
    ::tewa::step::figures $file 1.2 {{row 2 y2} {row 6 y6} {row 15 y15}} {row cardinal_ps}
} -returnCodes error -match glob -result {step: the row line reached cell 6 at 2.5e-09 s, not after cell 2 at 3.1e-09 s}

test step-array-3 {a row whose last cell never fires has reached 0} -body {
    set file [stepFile rowshort.dat {2.5 3.1 {}}]
    dict get [::tewa::step::figures $file 1.2 {{row 2 y2} {row 6 y6} {row 15 y15}} {row cardinal_ps}] reached
} -result 0

test step-array-4 {a line that does not give cells 2 and 6 is refused} -body {
    set file [stepFile rowodd.dat {2.5 3.1 4.9}]
    ::tewa::step::figures $file 1.2 {{row 1 y2} {row 6 y6} {row 15 y15}} {row cardinal_ps}
} -returnCodes error -result {step: the row line must give cells 2, 6 and its last cell, not 1, 6, 15}

cleanupTests
