# Delay ratio and p-norm tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::tewa::root tcl gamma.tcl]

test gamma-p-1 {gamma 1 is the Manhattan norm, p = 1} -body {
    ::tewa::gamma::p_norm 1.0
} -result 1.0

test gamma-p-2 {gamma = 2^(1/2) is the Euclidean norm, p = 2} -body {
    format %.6f [::tewa::gamma::p_norm [expr {sqrt(2.0)}]]
} -result 2.000000

# log2(1.999) = 1 + ln(0.9995) / ln(2) = 1 - 0.00072153, so p = 1 / 0.00072153
test gamma-p-3 {gamma just under 2 gives a large finite p} -body {
    set p [::tewa::gamma::p_norm 1.999]
    list [expr {$p > 1000 && $p < 1e4}] [format %.1f $p]
} -result {1 1385.9}

test gamma-p-4 {gamma exactly 2 is the chessboard norm} -body {
    ::tewa::gamma::p_norm 2.0
} -result Inf

test gamma-p-5 {gamma just above 2 and just under 1 are refused} -body {
    list [catch {::tewa::gamma::p_norm 2.001} a] $a [catch {::tewa::gamma::p_norm 0.999} b] $b
} -result {1 {gamma: 2.001 lies outside 1 to 2, where equation (4) gives no norm} 1 {gamma: 0.999 lies outside 1 to 2, where equation (4) gives no norm}}

test gamma-p-6 {a garbled gamma is refused} -body {
    ::tewa::gamma::p_norm 1.3x
} -returnCodes error -result {gamma: 1.3x lies outside 1 to 2, where equation (4) gives no norm}

# The switched-RC gate of the second paper: one input 2 ns a step, two inputs 1.5 ns,
# so a staircase step takes 2 + 1.5 ns and gamma = 2 / 1.5
test gamma-ratio-1 {a cardinal step of 2 ns and a staircase step of 3.5 ns give 1.333} -body {
    format %.4f [::tewa::gamma::ratio 2.0 3.5]
} -result 1.3333

test gamma-ratio-2 {the steps given the other way round are refused, not inverted} -body {
    ::tewa::gamma::ratio 3.5 2.0
} -returnCodes error -result {gamma: the staircase step 2.0 is not longer than the cardinal step 3.5}

test gamma-ratio-3 {a missing or garbled step is refused} -body {
    list [catch {::tewa::gamma::ratio {} 3.5} a] $a [catch {::tewa::gamma::ratio 2.0 nan} b] $b
} -result {1 {gamma: the cardinal step '' is not a positive time} 1 {gamma: the staircase step 'nan' is not a positive time}}

# tewa gamma
foreach part {common waveform arraysim rcarray} {
    source [file join $::tewa::root tcl $part.tcl]
}
set gammaScratch [file join $::tewa::root build tests gamma]
file delete -force $gammaScratch
file mkdir $gammaScratch

proc gammaRun {args} {
    catch {::tewa::gamma::run {*}$args} message
    return $message
}

test gamma-run-1 {a missing or unknown reference is refused} -body {
    list [gammaRun -array 33] [gammaRun -ref spice]
} -result [list "-ref is missing; $::tewa::gamma::usage" \
    "unknown reference 'spice' (-ref rc or -ref cell); $::tewa::gamma::usage"]

test gamma-run-2 {array sizes just past the limits and an even one are refused} -body {
    list [gammaRun -ref rc -array 3] [gammaRun -ref rc -array 67] [gammaRun -ref rc -array 32]
} -result {{rcarray: the array size '3' is not an odd number from 5 to 65} {rcarray: the array size '67' is not an odd number from 5 to 65} {rcarray: the array size '32' is not an odd number from 5 to 65}}

test gamma-run-3 {a corner or a temperature is refused for the switched-RC array} -body {
    list [string match "-corner applies to -ref cell only*" [gammaRun -ref rc -corner tt]] \
        [string match "-temp applies to -ref cell only*" [gammaRun -ref rc -temp 27]]
} -result {1 1}

test gamma-run-4 {an unknown corner, a temperature just past 175 C and another array are refused for the cell} -body {
    list [gammaRun -ref cell -corner xx] [gammaRun -ref cell -temp 176] \
        [string match "-array 33: the cell's gamma is measured on the extracted acla_array16 only*" [gammaRun -ref cell -array 33]]
} -result {{unknown corner 'xx' (the specification has tt, ss, ff, sf, fs)} {bad temperature '176' (a number of degrees C from -55 to 175)} 1}

test gamma-run-5 {an unknown option is refused} -body {
    gammaRun -ref rc -size 33
} -result "unknown option '-size'; $::tewa::gamma::usage"

test gamma-cell-1 {-ref cell names the file it needs when the measurement is missing} -body {
    set saved $::tewa::root
    set ::tewa::root $gammaScratch
    catch {::tewa::gamma::Gammacell} message
    set ::tewa::root $saved
    set message
} -result {gamma: -ref cell needs ::tewa::gammacell::measure from tcl/gammacell.tcl, which is not written yet}

proc gammaMaps {value} {
    return [dict create column [list [list 2.0 $value]]]
}

test gamma-agree-1 {maps 0.9 % apart agree and maps 1.1 % apart do not} -body {
    set near [::tewa::gamma::agree [gammaMaps 4.036] [gammaMaps 4.0] 1.3333 1.3333]
    list [format %.4f [dict get $near column relative]] \
        [catch {::tewa::gamma::agree [gammaMaps 4.044] [gammaMaps 4.0] 1.3333 1.3333} message] $message
} -result {0.0090 1 {gamma: in the column run pixel 0,1 arrives at 4.0440 ns in ngspice and at 4.0000 ns in the event model, 1.10 % apart, more than the 1 % allowed}}

test gamma-agree-2 {gammas 1.1 % apart do not agree, in both orders} -body {
    list [catch {::tewa::gamma::agree [gammaMaps 4.0] [gammaMaps 4.0] 1.3480 1.3333} a] $a \
        [catch {::tewa::gamma::agree [gammaMaps 4.0] [gammaMaps 4.0] 1.3333 1.3480} b] $b
} -result {1 {gamma: ngspice gives gamma = 1.3480 and the event model 1.3333, more than 1 % apart} 1 {gamma: ngspice gives gamma = 1.3333 and the event model 1.3480, more than 1 % apart}}

# The whole command on a 5 x 5 array, published under a scratch root
test gamma-rc-1 {tewa gamma -ref rc -array 5 writes a report with gamma 1.3333 and a plot} -body {
    set saved $::tewa::root
    set ::tewa::root $gammaScratch
    set status [catch {::tewa::gamma::run -ref rc -array 5} report]
    set ::tewa::root $saved
    if {$status} {
        return $report
    }
    set text [::tewa::Content $report]
    list [file tail $report] [file exists [file join $gammaScratch build gamma rc5.png]] \
        [regexp -line {^gamma\s+1\.3333\s+1\.333[0-9]$} $text]
} -result {rc5.txt 1 1}

cleanupTests
