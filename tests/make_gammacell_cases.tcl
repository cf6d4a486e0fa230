# Waveform cases of tests/gammacell.test

# Each case is a 5 x 5 array at 1.2 V. A pixel that fires rises over 20 ps centred on its
# arrival (ns); every other pixel stays at 0 V. Rows are written at 0, 0.1 and 0.51 ns (U and
# the marker), 10 ps either side of every arrival, and at the end of the run.
set cases {
    early          {10 0.65 11 0.85 12 0.95 13 0.5 14 1.4}
    intime         {10 0.65 11 0.85 12 0.95 13 1.25 14 2.49}
    late           {10 0.65 11 0.85 12 0.95 13 1.25 14 2.52}
    line           {10 0.52 11 0.85 12 0.95 13 1.25 14 1.4}
    line_reversed  {10 0.52 11 0.85 12 1.15 13 1.25 14 1.4}
    order          {10 0.65 11 0.85 12 1.15 13 1.05 14 1.4}
    stray          {0 0.9 10 0.65 11 0.85 12 0.95 13 1.25 14 1.4}
    staircase      {0 0.6 1 0.8 5 0.82 6 1.1 7 1.3 11 1.35 12 1.45 13 1.68 17 1.65 18 1.8 19 2.0 23 2.02 24 2.15}
    staircase_flat {0 0.6 1 0.75 5 0.76 6 0.9 7 1.1 11 1.12 12 1.199 13 1.41 17 1.4 18 1.498 19 1.7 23 1.72 24 1.8}
    staircase_short {0 0.6 1 0.75 5 0.76 6 0.9 7 1.0 11 1.02 12 1.09 13 1.2 17 1.19 18 1.28 19 1.38 23 1.4 24 1.47}
    staircase_steep {0 0.6 1 0.75 5 0.76 6 0.9 7 1.1 11 1.12 12 1.201 13 1.41 17 1.4 18 1.502 19 1.7 23 1.72 24 1.8}
}
set end 4.9
set vdd 1.2
set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname [file normalize [info script]]] cases]}]

# Level of a pixel at a time, on its ramp
proc level {arrival time vdd} {
    if {$arrival eq {}} {
        return 0.0
    }
    return [expr {min($vdd, max(0.0, $vdd / 2.0 + $vdd / 0.02 * ($time - $arrival)))}]
}

proc write_case {file arrivals end vdd {garble {}}} {
    set times [list 0.0 0.1 0.51 $end]
    foreach {pixel arrival} $arrivals {
        lappend times [expr {round(($arrival - 0.01) * 1e6) / 1e6}] [expr {round(($arrival + 0.01) * 1e6) / 1e6}]
    }
    set lines [list [format " %-15s %s" time [join [lmap pixel [lsearch -all [lrepeat 25 x] x] {format %-16s v(Y_$pixel)}] " "]]]
    foreach time [lsort -real -unique $times] {
        set row [format " %.9e" [expr {$time * 1e-9}]]
        for {set pixel 0} {$pixel < 25} {incr pixel} {
            set arrival [expr {[dict exists $arrivals $pixel] ? [dict get $arrivals $pixel] : {}}]
            append row [format "  %.9e" [level $arrival $time $vdd]]
        }
        lappend lines $row
    }

    # Garble one number: LINE and FIELD count from 1, the time being field 1
    if {$garble ne {}} {
        lassign $garble line field text
        set words [regexp -all -inline {\S+} [lindex $lines $line-1]]
        lset words $field-1 $text
        lset lines $line-1 " [join $words {  }]"
    }
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
}

foreach {name arrivals} $cases {
    write_case [file join $folder gammacell_$name.dat] $arrivals $end $vdd
    puts "gammacell cases: wrote gammacell_$name.dat"
}
write_case [file join $folder gammacell_garbled.dat] [dict get $cases line] $end $vdd {7 4 0.0000000x0e+00}
puts "gammacell cases: wrote gammacell_garbled.dat"
