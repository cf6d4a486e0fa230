# Energy bench tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform image arraysim energy} {
    source [file join $::tewa::root tcl $part.tcl]
}
set energyCases [file join $::tewa::root tests cases]
set energyScratch [file join $::tewa::root build tests energy]
file delete -force $energyScratch
file mkdir $energyScratch

proc energyCase {name} {
    return [file join $::energyCases $name]
}

proc energyError {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [regsub -all {(^|[ '])/[^ :']*/} $message {\1}]
}

proc femto {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

# Ramp a hand deck around node n in its own folder and return the capacitance and charges
proc energyRamp {name circuit} {
    set folder [file join $::energyScratch $name]
    file mkdir $folder
    set lines [list ".option $::tewa::arraysim::options abstol=1.2e-9" {*}$circuit]
    set result [::tewa::energy::ramps $folder "hand deck $name" $lines {VN {n 0}} {node VN} 1.2 VN $name]
    return [dict merge [dict get $result ramps node VN] [dict create ac [dict get $result ac]]]
}

# Two-ramp capacitance

test energy-ramp-1 {a 10 fF capacitor alone reads 10 fF within 1 %} -body {
    set figures [energyRamp alone {"C1 n 0 10f"}]
    set c [dict get $figures c]
    list [expr {abs($c / 10e-15 - 1) < 0.01}] [femto $c]
} -match glob -output * -result {1 10.0*}

# A ramp of T = 0.1 ns to 1.2 V, held for T, has 0.06 + 0.12 V ns under it, so through 10 kOhm to
# ground it takes 18 fC more than C V = 12 fC, and towards the 1.2 V rail it gives back 6 fC
test energy-ramp-2 {a resistor across the capacitor to either rail leaves C unchanged within 1 %} -body {
    set alone [dict get [energyRamp alone2 {"C1 n 0 10f"}] c]
    set report {}
    foreach {name rail} {ground 0 supply 1.2} {
        set figures [energyRamp $name [list "C1 n 0 10f" "R1 n rail 10k" "VRAIL rail 0 $rail"]]
        set single [expr {[dict get $figures short] / 1.2}]
        lappend report $name [expr {abs([dict get $figures c] / $alone - 1) < 0.01}] \
            [expr {abs($single / $alone - 1) > 0.1}]
    }
    set report
} -match glob -output * -result {ground 1 1 supply 1 1}

test energy-ramp-3 {the AC capacitance of the hand deck is 10 fF at every bias and over the swing} -body {
    set acs [dict get [energyRamp ac {"C1 n 0 10f" "R1 n 0 10k"}] ac]
    list [lmap {bias value} $acs {femto $value}] [femto [::tewa::energy::mean_ac $acs 1.2]]
} -match glob -output * -result {{10.000 10.000 10.000 10.000 10.000} 10.000}

test energy-ramp-4 {a missing waveform file of a ramp fails and names the file} -body {
    set plan [dict create acs {} count 2 runs [list \
        [dict create name node multiple 1 file [file join $energyScratch none_1.dat] sources VN from 0.1 to 0.3] \
        [dict create name node multiple 2 file [file join $energyScratch none_2.dat] sources VN from 0.1 to 0.5]]]
    energyError {::tewa::energy::ramp_results $energyScratch $plan 1.2}
} -match glob -result {energy: no waveform file *none_1.dat}

test energy-ramp-5 {a garbled waveform file of a ramp fails and names the line} -body {
    set file [file join $energyScratch garbled_1.dat]
    file copy -force [energyCase energy_ramp_garbled.dat] $file
    set plan [dict create acs {} count 1 runs [list \
        [dict create name node multiple 1 file $file sources VN from 0.1 to 0.3]]]
    energyError {::tewa::energy::ramp_results $energyScratch $plan 1.2}
} -match glob -result {energy: *garbled_1.dat:4: '-6.0000000000e-O5' in column 2 is not a finite number}

test energy-ramp-6 {AC biases that do not span the swing are refused} -body {
    energyError {::tewa::energy::mean_ac {0 1e-14 0.6 1e-14} 1.2}
} -result {energy: the AC biases 0, 0.6 do not span 0 to 1.2 V}

# Every node reads 1 fF from its ramps; Y_0 and Y_2 ramp together and share 0.5 fF of wiring,
# which is added back to both, while the 0.25 fF between Y_0 and Y_1 (another class) is not
test energy-group-1 {wiring between nodes that ramp together is added back to each} -body {
    set configurations [::tewa::energy::cap_configurations 50]
    set results [dict create]
    foreach {name list} $configurations {
        foreach source $list {
            dict set results $name $source c 1e-15
        }
    }
    set couplings [dict create Y_0 [dict create Y_2 0.5e-15 Y_1 0.25e-15] Y_2 [dict create Y_0 0.5e-15] \
        Y_1 [dict create Y_0 0.25e-15]]
    set caps [::tewa::energy::node_caps $results $configurations $couplings]
    list [lmap value [lrange [dict get $caps y] 0 3] {femto $value}] [femto [dict get $caps dis]] \
        [llength [dict get $caps x]]
} -result {{1.500 1.000 1.500 1.000} 1.000 64}

# Y with Mxn on took 70 and 134 fC over ramps of 1 and 2 ns: 2 * 70 - 134 = 6 fC, 5 fF at 1.2 V.
# x with the keeper on took -17 and -36 fC: 2 * -17 + 36 = 2 fC, 1.667 fF.
test energy-cap-1 {2 Q(T) - Q(2T) over VDD, with conduction into and out of the node} -body {
    list [femto [::tewa::energy::capacitance 70e-15 134e-15 1.2]] \
        [femto [::tewa::energy::capacitance -17e-15 -36e-15 1.2]]
} -result {5.000 1.667}

test energy-cap-2 {a charge just past the limit is refused and one just inside is kept} -body {
    list [energyError {::tewa::energy::capacitance 67e-15 134e-15 1.2}] \
        [format %.3f [expr {[::tewa::energy::capacitance 67.0012e-15 134e-15 1.2] * 1e18}]]
} -result {{energy: 2 Q(T) - Q(2T) = 0 fC from Q(T) = 67 fC and Q(2T) = 134 fC, which is no capacitance} 2.000}

test energy-cap-3 {a garbled or missing charge is refused} -body {
    list [energyError {::tewa::energy::capacitance 70e-15 nan 1.2}] \
        [energyError {::tewa::energy::capacitance {} 134e-15 1.2}] \
        [energyError {::tewa::energy::capacitance 70e-15 134e-15 0}]
} -result {{energy: Q(2T) 'nan' is not a number} {energy: Q(T) '' is not a number} {energy: bad supply '0' (a positive number of volts)}}

# V times I

# The trapezoid of energy_source.dat rises to 1.2 V in 1 ns, holds for 2 ns and falls in 1 ns,
# with 10 uA out of the source: the area under V is 0.6 + 2.4 + 0.6 = 3.6 V ns, so 36 fJ and 40 fC
test energy-vi-1 {a trapezoid at 10 uA gives 36 fJ and 40 fC drawn} -body {
    set table [::tewa::energy::read_table [energyCase energy_source.dat] {v(u_0) i(vu_0)}]
    set figures [::tewa::energy::delivered [dict get $table time] [dict get $table v(u_0)] [dict get $table i(vu_0)]]
    lmap key {vi drawn returned net} {femto [dict get $figures $key]}
} -result {36.000 40.000 0.000 40.000}

# From 0.5 to 3.5 ns the area is 0.45 + 2.4 + 0.45 = 3.3 V ns
test energy-vi-2 {a window inside the samples is cut between samples} -body {
    set table [::tewa::energy::read_table [energyCase energy_source.dat] {v(u_0) i(vu_0)}]
    set figures [::tewa::energy::delivered [dict get $table time] [dict get $table v(u_0)] \
        [dict get $table i(vu_0)] 0.5e-9 3.5e-9]
    lmap key {vi drawn net} {femto [dict get $figures $key]}
} -result {33.000 30.000 30.000}

# 30 uA out falling to 10 uA in over 2 ns crosses zero at 1.5 ns: 22.5 fC out and 2.5 fC back.
# At 1 V the integral of V times I is the net charge times 1 V, 20 fJ.
test energy-vi-3 {a current that changes sign is split at its zero, in both orders} -body {
    set forward [::tewa::energy::delivered {0 2e-9} {1 1} {-30e-6 10e-6}]
    set backward [::tewa::energy::delivered {0 2e-9} {1 1} {10e-6 -30e-6}]
    list [lmap key {drawn returned vi} {femto [dict get $forward $key]}] \
        [lmap key {drawn returned vi} {femto [dict get $backward $key]}]
} -result {{22.500 2.500 20.000} {22.500 2.500 20.000}}

# V ramps from 0 to 1.2 V in 1 ns while I ramps from 0 to 12 uA: the product is 14.4 uW t^2 / ns^2,
# whose integral over 1 ns is 4.8 fJ (the trapezoidal rule on the samples would give 7.2 fJ)
test energy-vi-4 {V times I is exact for straight V and I between samples} -body {
    femto [dict get [::tewa::energy::delivered {0 1e-9} {0 1.2} {0 -12e-6}] vi]
} -result 4.800

test energy-vi-5 {a window outside the samples, or unequal lists, are refused} -body {
    list [energyError {::tewa::energy::delivered {0 1e-9} {0 1} {0 0} 0 2e-9}] \
        [energyError {::tewa::energy::delivered {0 1e-9} {0 1} {0}}]
} -result {{energy: the window from 0 to 2e-9 does not lie inside the samples, 0 to 1e-9} {energy: 2 times, 2 voltages and 1 currents}}

# The source of energy_source.dat pulls up until 3 ns: 30 fC then, and 40 fC over the whole trapezoid
test energy-source-1 {a source's supply charge counts only its pull-up windows} -body {
    set table [::tewa::energy::read_table [energyCase energy_source.dat] {v(u_0) i(vu_0)}]
    set figures [::tewa::energy::source [dict get $table time] [dict get $table v(u_0)] \
        [dict get $table i(vu_0)] {{0 3e-9}}]
    list [femto [dict get $figures supply]] [femto [dict get $figures net]]
} -result {30.000 40.000}

# Per-source sum

test energy-sum-1 {the sources of a group add up key by key} -body {
    set a [dict create vi 1e-15 drawn 2e-15 returned 1e-15 net 1e-15 supply 2e-15]
    set b [dict create vi 3e-15 drawn 4e-15 returned 0 net 4e-15 supply 3e-15]
    set sum [::tewa::energy::add $a $b]
    list [lmap key {vi drawn returned net supply} {femto [dict get $sum $key]}] \
        [energyError {::tewa::energy::add [dict remove $a supply]}]
} -result {{4.000 6.000 1.000 5.000 5.000} {energy: a source's figures lack supply}}

# At 1.2 V: 100 + 200 + 10 + 50 + 40 = 400 fC of supply charge is 480 fJ; the integrals add to 350 fJ
test energy-sum-2 {the budget is VDD times each group's supply charge, summed} -body {
    set groups [dict create \
        vdd [dict create vi 120e-15 supply 100e-15] \
        u [dict create vi 150e-15 supply 200e-15] \
        m [dict create vi 5e-15 supply 10e-15] \
        dis [dict create vi 45e-15 supply 50e-15] \
        pre_n [dict create vi 30e-15 supply 40e-15]]
    set budget [::tewa::energy::budget $groups 1.2]
    lmap key {vdd u m dis pre_n total vi} {femto [dict get $budget $key]}
} -result {120.000 240.000 12.000 60.000 48.000 480.000 350.000}

test energy-sum-3 {a missing or unknown group of sources is refused} -body {
    set group [dict create vi 0 supply 0]
    list [energyError {::tewa::energy::budget [dict create vdd $group u $group m $group dis $group] 1.2}] \
        [energyError {::tewa::energy::budget [dict create vdd $group u $group m $group dis $group \
            pre_n $group vss $group] 1.2}]
} -result {{energy: no figures for the pre_n source} {energy: unknown source group 'vss' (groups vdd, u, m, dis, pre_n)}}

# Smallest and largest

test energy-extremes-1 {unequal values give the same extremes in both orders, at their own index} -body {
    list [::tewa::energy::extremes {1.0 3.0 2.0}] [::tewa::energy::extremes {3.0 1.0 2.0}]
} -result {{least 1.0 leastIndex 0 most 3.0 mostIndex 1} {least 1.0 leastIndex 1 most 3.0 mostIndex 0}}

test energy-extremes-2 {equal values take the first, and an empty or garbled list is refused} -body {
    list [::tewa::energy::extremes {2.0 2.0}] [energyError {::tewa::energy::extremes {}}] \
        [energyError {::tewa::energy::extremes {1.0 x}}]
} -result {{least 2.0 leastIndex 0 most 2.0 mostIndex 0} {energy: no values} {energy: 'x' is not a number}}

# Equation (2)

proc energyImage {rows} {
    return [dict create width [llength [lindex $rows 0]] height [llength $rows] rows $rows]
}

test energy-counted-1 {each pixel counts U where U is high, M where it is marked, x and Y where it fires} -body {
    ::tewa::energy::counted [energyImage {{1 1} {0 1}}] [energyImage {{1 0} {1 0}}] [energyImage {{1 1} {0 0}}]
} -result {{u m x y} {u x y} m u}

test energy-counted-2 {a pixel that fires with U low is refused} -body {
    energyError {::tewa::energy::counted [energyImage {{1 0}}] [energyImage {{1 0}}] [energyImage {{1 1}}]}
} -result {energy: pixel 0,1 fires with U low}

# DIS 200 fF and PRE_N 100 fF count whole; U 2 + 2 + 2, M 1, x 3 + 3 and Y 10 + 11 fF: 334 fF at 1 V
test energy-eq2-1 {equation (2) sums the nodes that switch, the DIS and PRE_N nets whole} -body {
    set caps [dict create dis 200e-15 pre_n 100e-15 u {2e-15 2e-15 9e-15 2e-15} m {1e-15 9e-15 9e-15 9e-15} \
        x {3e-15 3e-15 9e-15 9e-15} y {10e-15 11e-15 99e-15 99e-15}]
    set equation [::tewa::energy::equation2 $caps {{u m x y} {u x y} m u} 1.0]
    list [femto [dict get $equation total]] [lmap {kind share} [dict get $equation shares] {string cat $kind " " [femto $share]}]
} -result {343.000 {{dis 200.000} {pre_n 100.000} {u 6.000} {m 10.000} {x 6.000} {y 21.000}}}

test energy-eq2-2 {a kind without capacitance is refused} -body {
    energyError {::tewa::energy::equation2 [dict create dis 1 pre_n 1 u {} m {} x {}] {} 1.2}
} -result {energy: no capacitance of y}

# Netlist capacitors

test energy-netlist-1 {capacitors add up by pair of nets, with or without a scale letter} -body {
    set couplings [::tewa::energy::capacitors [energyCase energy_netlist.spice]]
    list [femto [::tewa::energy::wiring $couplings A]] [femto [::tewa::energy::wiring $couplings B]] \
        [femto [::tewa::energy::wiring $couplings A {B}]] [femto [::tewa::energy::wiring $couplings VSS]]
} -result {3.750 2.750 2.250 2.000}

test energy-netlist-2 {a capacitor value that is not a number is refused with its line} -body {
    energyError {::tewa::energy::capacitors [energyCase energy_badcap.spice]}
} -match glob -result {energy: *energy_badcap.spice:4: capacitor value '1.5x' of C2 is not a number}

# Waveform files

test energy-read-1 {a garbled number fails and names the file, line and column} -body {
    energyError {::tewa::energy::read_table [energyCase energy_garbled.dat] {v(u_0) i(vu_0)}}
} -match glob -result {energy: *energy_garbled.dat:4: '1.2O00000000e+00' in column 2 is not a finite number}

test energy-read-2 {a missing waveform file fails} -body {
    energyError {::tewa::energy::read_table [file join $energyScratch absent.dat] {v(u_0) i(vu_0)}}
} -match glob -result {energy: no waveform file *absent.dat}

test energy-read-3 {a missing column, a short line and a time that goes back fail} -body {
    list [energyError {::tewa::energy::read_table [energyCase energy_nocolumn.dat] {v(u_0) i(vu_0)}}] \
        [energyError {::tewa::energy::read_table [energyCase energy_short.dat] {v(u_0) i(vu_0)}}] \
        [energyError {::tewa::energy::read_table [energyCase energy_backwards.dat] {v(u_0) i(vu_0)}}]
} -match glob -result {{energy: *energy_nocolumn.dat:1: 2 columns, so column 3 (i(vu_0)) is missing} {energy: *energy_short.dat:3: 2 values, expected 3} {energy: *energy_backwards.dat:4: time 1.0000000000e-09 does not increase from 2.0000000000e-09}}

# Cycle checks on a made-up table of the 8 x 8 array: Y and x of every pixel over two cycles,
# with the pixels of the fired map high from 2 ns to 4.1 ns in each cycle
proc energyTable {fired {changes {}}} {
    set times {}
    foreach cycle {0 1} {
        foreach time {0 0.9 1.0 1.9 2.0 4.05 4.1 5.0} {
            lappend times [expr {($cycle * 5.5 + $time) * 1e-9}]
        }
    }
    lappend times 11e-9
    set table [dict create file made-up.dat time $times]
    set bits [concat {*}$fired]
    for {set pixel 0} {$pixel < 64} {incr pixel} {
        set bit [lindex $bits $pixel]
        set y {}
        set x {}
        foreach time $times {
            set local [expr {fmod($time * 1e9, 5.5)}]
            set on [expr {$bit && $local >= 2.0 && $local < 4.1}]
            lappend y [expr {$on ? 1.2 : 0.0}]
            lappend x [expr {$on ? 0.0 : 1.2}]
        }
        dict set table v(y_$pixel) $y
        dict set table v(x1.[::tewa::energy::x_net $pixel]) $x
    }
    foreach {column index value} $changes {
        set values [dict get $table $column]
        lset values $index $value
        dict set table $column $values
    }
    return $table
}

set energyFired [lrepeat 8 {0 0 0 0 0 0 0 0}]
lset energyFired 2 3 1
lset energyFired 5 6 1

test energy-check-1 {a clean cycle passes and reports the highest Y before the markers} -body {
    set table [energyTable $energyFired {v(y_9) 2 0.05 v(y_12) 8 0.07}]
    ::tewa::energy::check_cycle $table 1.2 [energyImage $energyFired]
} -result {highest 0.07 pixel 1,4 cycle 2}

test energy-check-2 {a Y just past a tenth of VDD before the markers fails; just under passes} -body {
    list [energyError {::tewa::energy::check_cycle [energyTable $energyFired {v(y_9) 2 0.121}] 1.2 \
            [energyImage $energyFired]}] \
        [dict get [::tewa::energy::check_cycle [energyTable $energyFired {v(y_9) 2 0.119}] 1.2 \
            [energyImage $energyFired]] highest]
} -result {{energy: made-up.dat: in cycle 1, Y of pixel 1,1 reaches 0.121 V before the markers rise at 1 ns, so the array fires without them} 0.119}

test energy-check-3 {a map unlike the reference, a Y between the rails and an x left low fail} -body {
    set other $energyFired
    lset other 0 0 1
    list [energyError {::tewa::energy::check_cycle [energyTable $energyFired] 1.2 [energyImage $other]}] \
        [energyError {::tewa::energy::check_cycle [energyTable $energyFired {v(y_19) 5 0.6}] 1.2 \
            [energyImage $energyFired]}] \
        [energyError {::tewa::energy::check_cycle [energyTable $energyFired {v(x1.xp2_3_x) 16 0.5}] 1.2 \
            [energyImage $energyFired]}]
} -result {{energy: made-up.dat: pixel 0,0 at 4 ns has Y at 0.000 V, but the reference has it high} {energy: made-up.dat: pixel 2,3 at 4 ns has Y at 0.615 V, between the rails} {energy: made-up.dat: pixel 2,3 ends cycle 2 at 11 ns with Y at 0.000 V and x at 0.500 V, not precharged}}

# Stimulus

test energy-pulse-1 {the sources follow the architecture's order over two cycles} -body {
    lmap kind {dis pre_n u m} {::tewa::energy::Pulse $kind 1 1.2}
} -result {{PWL(0 1.2 0.5n 1.2 0.52n 0 4.3n 0 4.32n 1.2 6n 1.2 6.02n 0 9.8n 0 9.82n 1.2)} {PWL(0 0 0.3n 0 0.32n 1.2 4.6n 1.2 4.62n 0 5.8n 0 5.82n 1.2 10.1n 1.2 10.12n 0)} {PWL(0 0 0.7n 0 0.72n 1.2 4n 1.2 4.02n 0 6.2n 0 6.22n 1.2 9.5n 1.2 9.52n 0)} {PWL(0 0 1n 0 1.02n 1.2 4n 1.2 4.02n 0 6.5n 0 6.52n 1.2 9.5n 1.2 9.52n 0)}}

test energy-pulse-2 {a low input stays at 0 and has no pull-up window} -body {
    list [::tewa::energy::Pulse u 0 1.2] [::tewa::energy::windows u 0 5.5] [::tewa::energy::windows dis 1 5.5]
} -result {0 {} {{5.5 6.0} {9.8 11.0}}}

cleanupTests
