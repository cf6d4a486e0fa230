# Waveform measurement tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl waveform.tcl]

# Write samples in ngspice's wrdata layout
proc wrdata {name rows} {
    set lines {}
    foreach row $rows {
        set time [lindex $row 0]
        set line {}
        foreach value [lrange $row 1 end] {
            append line [format " % .8e  % .8e " $time $value]
        }
        lappend lines $line
    }
    return [makeFile [join $lines \n] $name]
}

# Compare times to within a femtosecond
proc near {a b {tolerance 1e-15}} {
    expr {abs($a - $b) <= $tolerance}
}

# A 100 ps ramp from 0 to 1.2 V that starts at 1 ns, and its falling mirror
set rampTimes {0 1e-9 1.1e-9 2e-9}
set rampRise {0 0 1.2 1.2}
set rampFall {1.2 1.2 0 0}

test wave-read-1 {read names the columns as the caller asks} -body {
    set file [wrdata order.dat {{0 0 1.2} {1e-9 0.6 0.3} {2e-9 1.2 0}}]
    set wave [::tewa::waveform::read $file {a y}]
    list [dict keys $wave] [dict get $wave time] [dict get $wave a] [dict get $wave y]
} -result {{time a y} {0.0 1e-9 2e-9} {0.0 0.6 1.2} {1.2 0.3 0.0}}

test wave-read-2 {unequal output delays keep their names in both column orders} -body {
    set rows {}
    foreach time {0 1e-9 1.1e-9 1.2e-9 1.3e-9 1.5e-9 1.6e-9 3e-9} \
            a {0 0 1.2 1.2 1.2 1.2 1.2 1.2} \
            fast {0 0 0 0 1.2 1.2 1.2 1.2} \
            slow {0 0 0 0 0 0 1.2 1.2} {
        lappend rows [list $time $a $fast $slow]
    }
    set file [wrdata two.dat $rows]
    set result {}
    foreach names {{a fast slow} {a slow fast}} {
        set wave [::tewa::waveform::read $file $names]
        set times [dict get $wave time]
        foreach output {fast slow} {
            lappend result $output [format %.4g [::tewa::waveform::delay \
                $times [dict get $wave a] $times [dict get $wave $output] \
                0.6 rise 0.6 rise]]
        }
    }
    set result
} -result {fast 2e-10 slow 5e-10 fast 5e-10 slow 2e-10}

test wave-read-3 {a missing file is an error} -body {
    ::tewa::waveform::read [file join [temporaryDirectory] nothing.dat] {a}
} -returnCodes error -match glob -result {*nothing.dat does not exist}

test wave-read-4 {an empty file is an error} -body {
    ::tewa::waveform::read [makeFile {} empty.dat] {a}
} -returnCodes error -match glob -result {*empty.dat has no samples}

test wave-read-5 {a garbled number is an error naming the line} -body {
    set file [makeFile " 0.0e+00 0.0e+00\n 1.0e-09 0.6x\n" garbled.dat]
    ::tewa::waveform::read $file {a}
} -returnCodes error -match glob -result {*garbled.dat line 2 has "0.6x"*}

test wave-read-6 {a line with a missing column is an error} -body {
    set file [makeFile " 0 0 0 0\n 1e-9 0.6 1e-9\n" short.dat]
    ::tewa::waveform::read $file {a y}
} -returnCodes error -match glob -result {*short.dat line 2 has 3 columns, expected 4*}

test wave-read-7 {a time that does not increase is an error} -body {
    set file [wrdata repeat.dat {{0 0} {1e-9 0.6} {1e-9 0.7}}]
    ::tewa::waveform::read $file {a}
} -returnCodes error -match glob -result {*repeat.dat line 3 has time*does not increase*}

test wave-read-8 {columns with different times are an error} -body {
    set file [makeFile " 0 0 0 0\n 1e-9 0.6 2e-9 0.3\n" skew.dat]
    ::tewa::waveform::read $file {a y}
} -returnCodes error -match glob -result {*skew.dat line 2 has time 2e-9 in column 3*}

test wave-read-9 {a value that is not finite is an error} -body {
    set file [makeFile " 0 0\n 1e-9 nan\n" nan.dat]
    ::tewa::waveform::read $file {a}
} -returnCodes error -match glob -result {*nan.dat line 2 has "nan"*}

test wave-read-10 {a value that overflows is an error} -body {
    set file [makeFile " 0 0\n 1e-9 1e400\n" overflow.dat]
    ::tewa::waveform::read $file {a}
} -returnCodes error -match glob -result {*overflow.dat line 2 has "1e400"*}

test wave-cross-1 {a sample exactly on the level is the crossing} -body {
    ::tewa::waveform::cross {0 1e-9 2e-9 3e-9} {0 0.3 0.6 0.9} 0.6 rise
} -result 2e-9

test wave-cross-2 {a rising crossing is interpolated} -body {
    near [::tewa::waveform::cross {0 1e-9 2e-9} {0 0.4 0.8} 0.6 rise] 1.5e-9
} -result 1

test wave-cross-3 {a falling crossing is interpolated} -body {
    near [::tewa::waveform::cross {0 1e-9 2e-9} {1.2 0.8 0.4} 0.6 fall] 1.5e-9
} -result 1

test wave-cross-4 {the wrong direction finds nothing} -body {
    ::tewa::waveform::cross {0 1e-9 2e-9} {0 0.4 0.8} 0.6 fall 1e-9
} -returnCodes error -result {no falling crossing of 0.6 after 1e-9}

test wave-cross-5 {a crossing just before the last sample is found} -body {
    near [::tewa::waveform::cross {0 1e-9 2e-9} {0 0 1.2} 1.19 rise] \
        [expr {1e-9 + 1.19 / 1.2 * 1e-9}]
} -result 1

test wave-cross-6 {a level just past the last sample is an error} -body {
    ::tewa::waveform::cross {0 1e-9 2e-9} {0 0 1.2} 1.21 rise
} -returnCodes error -result {no rising crossing of 1.21 after 0}

test wave-cross-7 {a crossing just after the start time is found} -body {
    near [::tewa::waveform::cross {0 1e-9 2e-9} {0 0 1.2} 0.6 rise 1.499e-9] 1.5e-9
} -result 1

test wave-cross-8 {a crossing just before the start time is passed over} -body {
    ::tewa::waveform::cross {0 1e-9 2e-9} {0 0 1.2} 0.6 rise 1.501e-9
} -returnCodes error -result {no rising crossing of 0.6 after 1.501e-9}

test wave-cross-9 {the first of two crossings is taken, the second after it} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set values {0 1.2 0 1.2 1.2}
    set first [::tewa::waveform::cross $times $values 0.6 rise]
    list $first [::tewa::waveform::cross $times $values 0.6 rise $first]
} -result {5e-10 2.5e-9}

test wave-cross-10 {an unknown edge is an error} -body {
    ::tewa::waveform::cross {0 1e-9} {0 1.2} 0.6 up
} -returnCodes error -match glob -result {*edge must be rise or fall*}

test wave-slew-1 {a 100 ps ramp has a 60 ps rising slew} -body {
    near [::tewa::waveform::slew $rampTimes $rampRise 0.24 0.96 rise] 60e-12
} -result 1

test wave-slew-2 {a 100 ps ramp has a 60 ps falling slew} -body {
    near [::tewa::waveform::slew $rampTimes $rampFall 0.24 0.96 fall] 60e-12
} -result 1

test wave-slew-3 {an edge that stops short of the high level is an error} -body {
    ::tewa::waveform::slew {0 1e-9 1.1e-9 2e-9} {0 0 0.9 0.9} 0.24 0.96 rise
} -returnCodes error -match glob -result {no rising crossing of 0.96 after *}

test wave-slew-4 {a slew of the wrong direction is an error} -body {
    ::tewa::waveform::slew $rampTimes $rampRise 0.24 0.96 fall
} -returnCodes error -result {no falling crossing of 0.96 after 0}

test wave-slew-5 {a low level above the high level is an error} -body {
    ::tewa::waveform::slew $rampTimes $rampRise 0.96 0.24 rise
} -returnCodes error -match glob -result {*must be a number below*}

test wave-delay-1 {delay between two ramps} -body {
    # Input 50 % at 1.05 ns, output falls from 1.2 ns over 300 ps, so 50 % at 1.35 ns
    set outTimes {0 1.2e-9 1.5e-9 2e-9}
    set outValues {1.2 1.2 0 0}
    near [::tewa::waveform::delay $rampTimes $rampRise $outTimes $outValues \
        0.6 rise 0.6 fall] 0.3e-9
} -result 1

test wave-delay-2 {an output that moves first gives a negative delay} -body {
    set outTimes {0 0.9e-9 1e-9 2e-9}
    set outValues {1.2 1.2 0 0}
    near [::tewa::waveform::delay $rampTimes $rampRise $outTimes $outValues \
        0.6 rise 0.6 fall] -0.1e-9
} -result 1

test wave-delay-3 {an output edge before the start time is not taken} -body {
    ::tewa::waveform::delay $rampTimes $rampRise {0 0.5e-9 0.6e-9 2e-9} {1.2 1.2 0 0} \
        0.6 rise 0.6 fall 0.8e-9
} -returnCodes error -result {no falling crossing of 0.6 after 0.8e-9}

test wave-settle-1 {a value between samples is interpolated} -body {
    near [::tewa::waveform::settle {0 1e-9 2e-9} {0 0.4 1.2} 1.5e-9] 0.8 1e-12
} -result 1

test wave-settle-2 {the last sample is inside the range} -body {
    ::tewa::waveform::settle {0 1e-9 2e-9} {0 0.4 1.2} 2e-9
} -result 1.2

test wave-settle-3 {a time just past the last sample is an error} -body {
    ::tewa::waveform::settle {0 1e-9 2e-9} {0 0.4 1.2} 2.001e-9
} -returnCodes error -match glob -result {*outside the samples*}

test wave-ngspice-1 {an RC step in ngspice against RC ln 2 and RC ln 4} -body {
    # A 1 kohm and 1 pF low pass driven by a 10 ps step at 1 ns
    set data [file join [file normalize [temporaryDirectory]] rc.dat]
    set deck [makeFile [join [list "* RC step for the wave reader" \
        "v1 a 0 pwl(0 0 1n 0 1.01n 1.2)" "r1 a y 1k" "c1 y 0 1p" \
        ".control" "tran 5p 8n" "wrdata $data v(a) v(y)" ".endc" ".end"] \n] rc.cir]
    exec ngspice -b $deck
    set wave [::tewa::waveform::read $data {a y}]
    set times [dict get $wave time]
    set delay [::tewa::waveform::delay $times [dict get $wave a] $times [dict get $wave y] \
        0.6 rise 0.6 rise]
    set slew [::tewa::waveform::slew $times [dict get $wave y] 0.24 0.96 rise]
    list [expr {abs($delay / (1e-9 * log(2)) - 1) < 0.01}] \
        [expr {abs($slew / (1e-9 * log(4)) - 1) < 0.01}]
} -cleanup {
    file delete $data
} -result {1 1}

cleanupTests
