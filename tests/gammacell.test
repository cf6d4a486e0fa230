# Line and staircase steps of the cell's delay ratio

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform arraysim gamma gammacell} {
    source [file join $::tewa::root tcl $part.tcl]
}
set gammacellCases [file join $::tewa::root tests cases]

# The cases are 5 x 5 arrays at 1.2 V, written by tests/make_gammacell_cases.tcl. The line
# is row 2 and the staircase the band around the diagonal, and both are read from cell 1
# to cell 3. U starts to rise at 0.1 ns and the marker crosses VDD/2 at 0.51 ns. The
# line's window ends at 2.51 ns, the staircase's at 4.51 ns.
proc gammacellCase {name} {
    return [file join $::gammacellCases gammacell_$name.dat]
}

proc gammacellEvaluate {name kind} {
    set image [lindex [::tewa::gammacell::images 5] [lsearch {line staircase} $kind]]
    return [::tewa::gammacell::evaluate [gammacellCase $name] $image 5 1.2]
}

proc gammacellFigures {line staircase} {
    set figures [::tewa::gammacell::figures [gammacellCase $line] [gammacellCase $staircase] 5 1.2]
    return [lmap name {cardinal_ps staircase_ps gamma p_norm single_ps double_ps} {
        format %.4f [dict get $figures $name]
    }]
}

proc gammacellError {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [regsub -all {(^|[ '])/[^ :']*/} $message {\1}]
}

# Geometry

test gammacell-images-1 {the line is the middle row and the staircase the three-wide band, each read away from its ends} -body {
    lassign [::tewa::gammacell::images 16] line staircase
    list [lindex [dict get $line path] 0] [lindex [dict get $line path] end] \
        [dict get $line first] [dict get $line last] \
        [llength [lsearch -all [concat {*}[dict get $line u rows]] 1]] \
        [llength [lsearch -all [concat {*}[dict get $staircase u rows]] 1]] \
        [lsearch -all [concat {*}[dict get $line m rows]] 1] \
        [lsearch -all [concat {*}[dict get $staircase m rows]] 1] \
        [dict get [::tewa::gammacell::times $staircase] stop]
} -result {{8 0} {8 15} 4 11 16 46 128 0 15.51}

# Steps

test gammacell-step-1 {unequal line steps in both orders give the same mean over the read cells} -body {
    lmap name {line line_reversed} {format %.3f [dict get [gammacellEvaluate $name line] step_ps]}
} -result {200.000 200.000}

# T_C = 200 ps and T_S = 350 ps, so gamma = 200 / 150 and p = 1 / (1 - log2(4/3)) = 1.7095.
# Of the two band cells after (1,1) the east one fires first, after (2,2) the south one;
# the single-input step starts from the earlier one, 200 ps, and the two-input step is 150 ps.
test gammacell-figures-1 {a staircase of 350 ps against a line of 200 ps gives gamma 1.3333, the earlier band cell taken in both orders} -body {
    gammacellFigures line staircase
} -result {200.0000 350.0000 1.3333 1.7095 200.0000 150.0000}

test gammacell-figures-2 {a staircase step shorter than the line step is refused} -body {
    set message [gammacellError {gammacellFigures line staircase_short}]
    foreach number [regexp -all -inline {[0-9]+\.[0-9]+} $message] {
        set message [string map [list $number [format %.2f $number]] $message]
    }
    set message
} -result {gamma: the staircase step 190.00 is not longer than the cardinal step 200.00}

# T_S = 299 ps gives gamma = 200 / 99 = 2.020, and 301 ps gives 200 / 101 = 1.980
test gammacell-figures-3 {a staircase just too fast for a norm is refused, one just slower is measured} -body {
    list [gammacellError {gammacellFigures line staircase_flat}] [lindex [gammacellFigures line staircase_steep] 2]
} -result {{gammacell: T_C 200.00 ps and T_S 299.00 ps give gamma 2.0202, outside 1 to 2, where equation (4) gives no norm} 1.9802}

# Checks

test gammacell-check-1 {a cell that fires 10 ps before the marker is refused, the marker cell 10 ps after it is not} -body {
    list [gammacellError {gammacellEvaluate early line}] [format %.1f [lindex [dict get [gammacellEvaluate line line] arrivals] 0]]
} -result {{gammacell: gammacell_early.dat (line): pixel 2,3 rose past VDD/2 at 0.500 ns, before the marker at 0.510 ns, so cells fire without a marker (is the array powered?)} 420.0}

test gammacell-check-2 {a last cell that fires just after the window is refused, one just inside it is reached} -body {
    list [gammacellError {gammacellEvaluate late line}] \
        [format %.1f [lindex [dict get [gammacellEvaluate intime line] arrivals] end]]
} -result {{gammacell: gammacell_late.dat (line): the wave did not reach pixel 2,4, which is low at the end of the window (2.510 ns)} 2390.0}

test gammacell-check-3 {a cell that fires before the one feeding it is refused} -body {
    gammacellError {gammacellEvaluate order line}
} -result {gammacell: gammacell_order.dat (line): pixel 2,3 fired at 950.0 ps, not after pixel 2,2 at 1050.0 ps}

test gammacell-check-4 {a line file read as a staircase is refused, since the band never fires} -body {
    gammacellError {gammacellEvaluate line staircase}
} -result {gammacell: gammacell_line.dat (staircase): the wave did not reach pixel 0,0, which is low at the end of the window (4.510 ns)}

test gammacell-check-5 {a cell with U low that fires is refused} -body {
    gammacellError {gammacellEvaluate stray line}
} -result {gammacell: gammacell_stray.dat (line): pixel 0,0 has U low but is high at the end of the window}

# Bad files

test gammacell-file-1 {a garbled waveform file is refused, naming its line and column} -body {
    gammacellError {gammacellEvaluate garbled line}
} -result {arraysim: gammacell_garbled.dat:7: '0.0000000x0e+00' in column 4 is not a finite number}

test gammacell-file-2 {a missing waveform file is refused} -body {
    gammacellError {gammacellEvaluate missing line}
} -result {arraysim: no waveform file gammacell_missing.dat}

test gammacell-file-3 {a missing staircase file fails the figures, not only the step} -body {
    gammacellError {gammacellFigures line missing}
} -result {arraysim: no waveform file gammacell_missing.dat}

test gammacell-size-1 {an array too small for a line with read cells is refused} -body {
    ::tewa::gammacell::images 3
} -returnCodes error -result {gammacell: bad array size '3' (a whole number of at least 4)}

test gammacell-cases-1 {the committed cases are what their generator writes} -body {
    set folder [file join $::tewa::root build tests gammacell cases]
    file delete -force $folder
    file mkdir $folder
    exec [info nameofexecutable] [file join $::tewa::root tests make_gammacell_cases.tcl] $folder
    set differ {}
    foreach file [lsort [glob -directory $folder *.dat]] {
        set handle [open $file]
        set fresh [read $handle]
        close $handle
        set handle [open [file join $::gammacellCases [file tail $file]]]
        set committed [read $handle]
        close $handle
        if {$fresh ne $committed} {
            lappend differ [file tail $file]
        }
    }
    list [llength [glob -directory $folder *.dat]] $differ
} -result {12 {}}

cleanupTests
