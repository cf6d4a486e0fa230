# Array runs in ngspice

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform image reference wave arraysim} {
    source [file join $::tewa::root tcl $part.tcl]
}
source [file join $::tewa::root bench wave8.tcl]
set arraysimScratch [file join $::tewa::root build tests arraysim]
file delete -force $arraysimScratch
file mkdir $arraysimScratch
set arraysimCases [file join $::tewa::root tests cases]

proc arraysimWrite {name text} {
    set file [file join $::arraysimScratch $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

proc arraysimImage {rows} {
    return [dict create width [llength [lindex $rows 0]] height [llength $rows] rows $rows]
}

# Read a 2 x 2 case and measure it over the window from 1 to 3 ns at 1.2 V
proc arraysimMeasure {name} {
    set wave [::tewa::arraysim::read_wave [file join $::arraysimCases $name] 2]
    return [::tewa::arraysim::measure $wave 2 1.2 1.0 3.0]
}

proc arraysimArrivals {result} {
    return [lmap row [dict get $result arrival] {lmap time $row {expr {$time eq {} ? "none" : [format %.1f $time]}}}]
}

proc arraysimError {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [regsub -all {(^|[ '])/[^ :']*/} $message {\1}]
}

# Arrivals and the final map

test arraysim-measure-1 {a rise just inside the window is reached, one just after it is not, and none is not zero} -body {
    set result [arraysimMeasure arraysim_window.dat]
    list [dict get $result y rows] [arraysimArrivals $result]
} -result {{{1 0} {0 1}} {{1990.0 none} {none 500.0}}}

test arraysim-measure-2 {the first and last arrival are found with unequal times in both orders} -body {
    set report {}
    foreach name {arraysim_window.dat arraysim_order.dat} {
        set extremes [::tewa::arrival::extremes [dict get [arraysimMeasure $name] arrival]]
        lappend report [dict get $extremes count] \
            [format %.1f [dict get $extremes first]] [dict get $extremes firstPixel] \
            [format %.1f [dict get $extremes last]] [dict get $extremes lastPixel]
    }
    set report
} -result {2 500.0 {1 1} 1990.0 {0 0} 2 500.0 {0 0} 1990.0 {1 1}}

test arraysim-measure-3 {a level between the rails at the end of the window is still moving, an error} -body {
    arraysimError {arraysimMeasure arraysim_moving.dat}
} -result {arraysim: arraysim_moving.dat: Y of pixel 1,0 is 0.600 V at the end of the window (3.0 ns), between the rails, so it is still moving}

test arraysim-measure-4 {a Y that is high when the evaluation starts is an error} -body {
    set text [string map {" 1.000000000e-09  0.000000000e+00" " 1.000000000e-09  1.200000000e+00"} \
        [::tewa::Content [file join $::arraysimCases arraysim_window.dat]]]
    set wave [::tewa::arraysim::read_wave [arraysimWrite high.dat $text] 2]
    arraysimError {::tewa::arraysim::measure $wave 2 1.2 1.0 3.0}
} -result {arraysim: high.dat: Y of pixel 0,0 is 1.200 V at the start of the evaluation, not low after the precharge}

test arraysim-measure-5 {samples that stop before the end of the window are an error} -body {
    set wave [::tewa::arraysim::read_wave [file join $::arraysimCases arraysim_window.dat] 2]
    arraysimError {::tewa::arraysim::measure $wave 2 1.2 1.0 5.5}
} -result {arraysim: arraysim_window.dat runs from 0.000 to 5.000 ns, which does not cover the window from 1.0 to 5.5 ns}

test arraysim-compare-1 {one pixel wrong in each direction is found and described} -body {
    set simulated [arraysimImage {{1 0} {0 1}}]
    set reference [arraysimImage {{1 1} {0 0}}]
    set found [::tewa::arraysim::differences $simulated $reference]
    list $found [::tewa::arraysim::describe $found] [::tewa::arraysim::differences $simulated $simulated]
} -result {{{0 1 0 1} {1 1 1 0}} {0,1 (Y low, reference high), 1,1 (Y high, reference low)} {}}

test arraysim-compare-2 {maps of two sizes cannot be compared} -body {
    arraysimError {::tewa::arraysim::differences [arraysimImage {{1 0} {0 1}}] [::tewa::image::blank 8 8]}
} -result {arraysim: the simulated map is 2 x 2, the reference 8 x 8}

test arraysim-judge-1 {the bench counts matches and lists every mismatch with its pixels} -body {
    set u [arraysimImage {{1 1} {0 1}}]
    set m [arraysimImage {{1 0} {0 0}}]
    set images [list [dict create name good u $u m $m] [dict create name bad u $u m $m]]
    set results [list [dict create y [arraysimImage {{1 1} {0 1}}] arrival {{60 130} {{} 200}}] \
        [dict create y [arraysimImage {{1 1} {1 0}}] arrival {{60 130} {90 {}}}]]
    ::tewa::wave8::judge $images $results
} -result 1 -output {wave8: good           match,  3 pixels high, last arrival 0.200 ns
wave8: bad            MISMATCH in 2 pixels, last arrival 0.130 ns
wave8: bad differs from the reference at 1,0 (Y high, reference low), 1,1 (Y low, reference high)
matches = 1
}

test arraysim-judge-2 {the bench takes the twenty 8 x 8 images of the index} -body {
    set images [::tewa::wave8::images $::tewa::root]
    list [llength $images] [lsort -unique [lmap image $images {dict get $image u width}]] \
        [lindex [lmap image $images {dict get $image name}] 0]
} -result {20 8 blob8}

# Waveform files

test arraysim-read-1 {a garbled number fails with its file and line} -body {
    arraysimError {::tewa::arraysim::read_wave [file join $::arraysimCases arraysim_garbled.dat] 2}
} -result {arraysim: arraysim_garbled.dat:5: '0.6x' in column 5 is not a finite number}

test arraysim-read-2 {a missing file, a missing column, a short line and too few samples fail} -body {
    set report {}
    lappend report [arraysimError {::tewa::arraysim::read_wave [file join $::arraysimScratch nothing.dat] 2}]
    lappend report [arraysimError {::tewa::arraysim::read_wave [file join $::arraysimCases arraysim_nocolumn.dat] 2}]
    set text [::tewa::Content [file join $::arraysimCases arraysim_window.dat]]
    set short [arraysimWrite short_line.dat [regsub {  1.200000000e\+00\n 3.500} $text "\n 3.500"]]
    lappend report [arraysimError {::tewa::arraysim::read_wave $short 2}]
    lappend report [arraysimError {::tewa::arraysim::read_wave [file join $::arraysimCases arraysim_short.dat] 2}]
    set back [arraysimWrite back.dat [string map {" 3.500000000e-09" " 2.500000000e-09"} $text]]
    lappend report [arraysimError {::tewa::arraysim::read_wave $back 2}]
    join $report \n
} -result {arraysim: no waveform file nothing.dat
arraysim: arraysim_nocolumn.dat:1: 4 columns, so column 5 (v(y_3)) is missing
arraysim: short_line.dat:8: 4 values, expected 5
arraysim: arraysim_short.dat has 3 samples, fewer than 10
arraysim: back.dat:9: time 2.500000000e-09 does not increase from 3.020000000e-09}

# Netlists, corners and the deck

test arraysim-netlist-1 {a missing netlist, one without the array and one with ports out of order fail} -body {
    set ports [::tewa::arraysim::ports 8]
    set swapped [lreplace $ports 64 65 M_1 M_0]
    set report {}
    lappend report [arraysimError {::tewa::arraysim::check_netlist [file join $::arraysimScratch nothing.spice] 8}]
    set other [arraysimWrite other.spice ".subckt acla_array16 [join [::tewa::arraysim::ports 16]]\n.ends\n"]
    lappend report [arraysimError {::tewa::arraysim::check_netlist $other 16}]
    lappend report [arraysimError {::tewa::arraysim::check_netlist $other 8}]
    set lines [list "* array" ".subckt acla_array8 [join [lrange $swapped 0 99]]" "+ [join [lrange $swapped 100 end]]" ".ends"]
    lappend report [arraysimError {::tewa::arraysim::check_netlist [arraysimWrite swapped.spice [join $lines \n]] 8}]
    join $report \n
} -result {arraysim: no netlist nothing.spice of acla_array8
no error
arraysim: other.spice has no .subckt acla_array8
arraysim: swapped.spice:2: port 65 of acla_array8 is 'M_1', expected 'M_0'}

test arraysim-wave-1 {tewa wave -sim spice without the extracted netlist names make arrays, and checks its corner} -body {
    set image [::tewa::image::write [file join $::arraysimScratch small8.pbm] [::tewa::image::blank 8 8 1]]
    set saved $::tewa::arrival::extracted
    set ::tewa::arrival::extracted [list build tests arraysim none]
    set report {}
    foreach arguments [list [list -image $image -marker 0,0] \
            [list -image $image -marker 0,0 -sim spice -corner nokit] \
            [list -image $image -marker 0,0 -sim spice -temp hot] \
            [list -image $image -marker 0,0 -sim icarus -corner ss]] {
        lappend report [arraysimError {::tewa::arrival::run {*}$arguments}]
    }
    set ::tewa::arrival::extracted $saved
    join $report \n
} -match glob -result {wave: -sim spice needs the extracted netlist build/tests/arraysim/none/acla_array8.spice, which is missing; run make arrays to build it (-sim icarus runs the Verilog models)
unknown corner 'nokit' (the specification has tt, ss, ff, sf, fs)
bad temperature 'hot' (a number of degrees C from -55 to 175)
-corner sets up ngspice, so it applies to -sim spice only; usage: tewa wave *}

test arraysim-deck-1 {a cycle precharges, releases PRE_N, then DIS, then raises U and M, and every cycle runs with the tolerances} -body {
    set folder [file join $::arraysimScratch deck]
    file mkdir $folder
    set u [::tewa::image::blank 8 8 1]
    set m [::tewa::image::blank 8 8 0]
    dict set m rows [lreplace [dict get $m rows] 0 0 {1 0 0 0 0 0 0 0}]
    set images [list [dict create name first u $u m $m] [dict create name second u $m m $m]]
    set plan [::tewa::arraysim::deck $folder 8 net.spice head.spice 1.2 $images "test deck"]
    set text [::tewa::Content [file join $folder deck.sp]]
    regexp -line {^VPRE_N PRE_N 0 PWL\((.*)\)$} $text -> pre
    regexp -line {^VDIS DIS 0 PWL\((.*)\)$} $text -> dis
    set alters [regexp -all -inline -line {^alter @VU_1\[pwl\] = \[ (.*) \]$} $text]
    list $pre $dis [lindex $alters 1] [lindex $alters 3] [regexp -all -line {^tran } $text] \
        [lmap entry $plan {file tail [dict get $entry file]}] [regexp -line {^X1 .* SUPPLY 0 acla_array8$} $text] \
        [regexp -inline -line {^\.option .*$} $text]
} -result {{0 0 0.4n 0 0.42n 1.2} {0 1.2 0.6n 1.2 0.62n 0} {0 0 0.8n 0 0.82n 1.2} {0 0 0.8n 0 0.82n 0} 2 {first.dat second.dat} 1 {{.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1.2e-9}}}

test arraysim-window-1 {the window gives each pixel 0.5 ns, and arrivals count from the middle of the U and M ramp} -body {
    list [::tewa::arraysim::window 8] [::tewa::arraysim::window 16] [::tewa::arraysim::cycle 8] \
        [arraysimError {::tewa::arraysim::window 4}]
} -result {32.0 128.0 {start 0.81 stop 32.81} {arraysim: no array of size 4 (sizes 8, 16)}}

# One short run of the 8 x 8 schematic

test arraysim-run-1 {the 8 x 8 schematic fires a marked path in order and leaves an unmarked pixel low} -body {
    source [file join $::tewa::root arrays schematic.tcl]
    set folder [file join $::arraysimScratch run]
    file mkdir $folder
    ::tewa::arrays::write_schematics [file join $::tewa::root build xschem acla_dyn_x1.spice] $folder
    set u [::tewa::image::blank 8 8 0]
    set rows [dict get $u rows]
    foreach {row col} {0 0 0 1 1 1 5 5} {
        lset rows $row $col 1
    }
    dict set u rows $rows
    set m [::tewa::image::blank 8 8 0]
    dict set m rows [lreplace [dict get $m rows] 0 0 {1 0 0 0 0 0 0 0}]
    set header [::tewa::arraysim::header [file join $folder header.spice] tt 27]
    set result [lindex [::tewa::arraysim::run $folder 8 [file join $folder acla_array8.spice] \
        [dict get $header file] [dict get $header vdd] [list [dict create name path u $u m $m]] run] 0]
    set reference [::tewa::reference::iterate $u $m]
    set arrival [dict get $result arrival]
    lassign [list [lindex $arrival 0 0] [lindex $arrival 0 1] [lindex $arrival 1 1]] first second third
    list [::tewa::arraysim::differences [dict get $result y] [dict get $reference y]] \
        [expr {$first > 20 && $first < 200}] [expr {$second > $first && $third > $second}] [lindex $arrival 5 5]
} -result {{} 1 1 {}}

cleanupTests
