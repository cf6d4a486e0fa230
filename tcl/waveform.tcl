# Waveform measurements

namespace eval ::tewa::waveform {
    namespace export read cross slew delay settle
}

# Explain why a line of samples was refused
proc ::tewa::waveform::Diagnose {file lineNumber line columns signals} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $columns} {
        return -code error -level 2 "wave read: $file line $lineNumber has\
            [llength $fields] columns, expected $columns for signals $signals"
    }
    foreach field $fields {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]
                || abs($field) == Inf} {
            return -code error -level 2 "wave read: $file line $lineNumber has\
                \"$field\", which is not a finite number"
        }
    }
    return -code error -level 2 "wave read: $file line $lineNumber cannot be read"
}

proc ::tewa::waveform::read {file signals} {
    if {[llength $signals] == 0} {
        return -code error "wave read: no signal names given for $file"
    }
    if {![file isfile $file]} {
        return -code error "wave read: $file does not exist"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set columns [expr {2 * [llength $signals]}]
    set times {}
    foreach name $signals {
        set series($name) {}
    }
    set lineNumber 0
    set previous {}
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }

        # Check the shape and the numbers of one sample
        if {![regexp {^[-+0-9.eE \t\r]*$} $line] || [llength $line] != $columns} {
            Diagnose $file $lineNumber $line $columns $signals
        }
        set values {}
        foreach field $line {
            if {![string is double -strict $field]
                    || abs([set value [expr {double($field)}]]) == Inf} {
                Diagnose $file $lineNumber $line $columns $signals
            }
            lappend values $value
        }
        set fields $line

        # Check that every signal shares one increasing time
        set time [lindex $values 0]
        for {set column 2} {$column < $columns} {incr column 2} {
            if {[lindex $values $column] != $time} {
                return -code error "wave read: $file line $lineNumber has\
                    time [lindex $fields $column] in column [expr {$column + 1}],\
                    but [lindex $fields 0] in column 1"
            }
        }
        if {$previous ne "" && $time <= $previous} {
            return -code error "wave read: $file line $lineNumber has time\
                [lindex $fields 0], which does not increase from $previous"
        }
        set previous $time

        lappend times $time
        set column 1
        foreach name $signals {
            lappend series($name) [lindex $values $column]
            incr column 2
        }
    }
    if {[llength $times] == 0} {
        return -code error "wave read: $file has no samples"
    }

    set result [dict create time $times]
    foreach name $signals {
        dict set result $name $series($name)
    }
    return $result
}

# Check a pair of sample lists
proc ::tewa::waveform::CheckSamples {command times values} {
    if {[llength $times] != [llength $values]} {
        return -code error "wave $command: [llength $times] times but\
            [llength $values] values"
    }
    if {[llength $times] < 2} {
        return -code error "wave $command: needs at least two samples,\
            got [llength $times]"
    }
}

# Find the last sample at or before a time
proc ::tewa::waveform::Index {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0]} {
        return -1
    }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc ::tewa::waveform::cross {times values level edge {after {}}} {
    CheckSamples cross $times $values
    if {$edge ni {rise fall}} {
        return -code error "wave cross: edge must be rise or fall, not \"$edge\""
    }
    if {![string is double -strict $level]} {
        return -code error "wave cross: level \"$level\" is not a number"
    }
    if {$after eq ""} {
        set after [lindex $times 0]
    } elseif {![string is double -strict $after]} {
        return -code error "wave cross: start time \"$after\" is not a number"
    }

    # Scan the intervals that end after the start time
    set first [Index $times $after]
    if {$first < 0} {
        set first 0
    }
    set count [llength $times]
    for {set index $first} {$index < $count - 1} {incr index} {
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$hit} {
            continue
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]

        # Take the sample itself when it sits on the level, so no rounding creeps in
        if {$v1 == $level} {
            set time $t1
        } else {
            set time [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        if {$time > $after} {
            return $time
        }
    }
    set direction [dict get {rise rising fall falling} $edge]
    return -code error "no $direction crossing of $level after $after"
}

proc ::tewa::waveform::slew {times values low high edge {after {}}} {
    if {![string is double -strict $low] || ![string is double -strict $high]
            || $low >= $high} {
        return -code error "wave slew: low \"$low\" must be a number below\
            high \"$high\""
    }
    if {$edge eq "rise"} {
        set start [cross $times $values $low rise $after]
        set end [cross $times $values $high rise $start]
    } elseif {$edge eq "fall"} {
        set start [cross $times $values $high fall $after]
        set end [cross $times $values $low fall $start]
    } else {
        return -code error "wave slew: edge must be rise or fall, not \"$edge\""
    }
    return [expr {$end - $start}]
}

# Search both crossings from the same start time. An output that moves before
# the input then gives a negative delay instead of a later, unrelated edge.
proc ::tewa::waveform::delay {timesIn valuesIn timesOut valuesOut levelIn edgeIn
        levelOut edgeOut {after {}}} {
    set start [cross $timesIn $valuesIn $levelIn $edgeIn $after]
    if {$after eq ""} {
        set after [lindex $timesOut 0]
    }
    set end [cross $timesOut $valuesOut $levelOut $edgeOut $after]
    return [expr {$end - $start}]
}

proc ::tewa::waveform::settle {times values time} {
    CheckSamples settle $times $values
    if {![string is double -strict $time]} {
        return -code error "wave settle: time \"$time\" is not a number"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        return -code error "wave settle: time $time is outside the samples,\
            $first to $last"
    }
    set index [Index $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    set fraction [expr {($time - $t0) / ($t1 - $t0)}]
    return [expr {(1.0 - $fraction) * $v0 + $fraction * $v1}]
}

package provide tewa::waveform 1.0
