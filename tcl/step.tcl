# Step delay of a fired line

namespace eval ::tewa::step {
    # The markers rise from 2 ns
    variable marker 2e-9

    # Outputs of the bench, in the column order of its wrdata line: line, cell index,
    # signal and the edge of a firing cell, rise where it is left out. The n-type
    # cells of the checkerboard line fire with a falling output.
    variable nodes {
        {cell 2 y2} {cell 6 y6} {cell 7 y7}
        {dir 2 r2} {dir 6 r6} {dir 7 r7}
        {x2 2 d2} {x2 6 d6} {x2 7 d7}
        {checker 2 c2 fall} {checker 6 c6 fall} {checker 7 c7 rise}
        {kit 2 k2} {kit 6 k6} {kit 7 k7}
    }

    # Lines and the names of their step figures
    variable lines {cell cardinal_ps dir dir_ps x2 x2_ps checker checker_ps kit kit_ps}

    # Step figures and the names of their ratios to the kit line's
    variable ratios {cardinal_ps ratio dir_ps dir_ratio x2_ps x2_ratio checker_ps checker_ratio}
}

# Arrival of each output at VDD/2 after the marker, or {} where it never fires
proc ::tewa::step::arrivals {file vdd {nodes {}}} {
    variable marker
    if {$nodes eq {}} {
        set nodes $::tewa::step::nodes
    }
    if {![string is double -strict $vdd] || !($vdd > 0) || $vdd == Inf} {
        return -code error "step: supply '$vdd' is not a positive number of volts"
    }
    foreach node $nodes {
        if {[llength $node] ni {3 4} || [lindex $node 3] ni {{} rise fall}} {
            return -code error "step: node '$node' must be a line, a cell index, a signal and rise or fall"
        }
    }
    set signals [lmap node $nodes {lindex $node 2}]
    set data [::tewa::waveform::read $file $signals]
    set times [dict get $data time]
    set half [expr {$vdd / 2.0}]
    set result [dict create]
    foreach node $nodes {
        lassign $node line index signal edge
        if {$edge eq {}} {
            set edge rise
        }
        set values [dict get $data $signal]

        # Refuse an output that has already fired when the marker rises
        if {[catch {::tewa::waveform::settle $times $values $marker} level]} {
            return -code error "step: $signal: $level"
        }
        if {($edge eq "rise" && !($level < $half)) || ($edge eq "fall" && !($level > $half))} {
            return -code error [format "step: %s is at %.4g V when the marker rises, so the line fired early" $signal $level]
        }
        if {[catch {::tewa::waveform::cross $times $values $half $edge $marker} when]} {
            if {![string match {no * crossing of *} $when]} {
                return -code error "step: $signal: $when"
            }
            set when {}
        }
        dict set result $line $index $when
    }
    return $result
}

# Figures of the bench: each line's step in ps from cell 2 to cell 6, each
# cell's ratio to the kit line, and whether every wave reached its last cell,
# which is the third of each line's nodes
proc ::tewa::step::figures {file vdd {nodes {}} {lines {}}} {
    if {$nodes eq {}} {
        set nodes $::tewa::step::nodes
    }
    if {$lines eq {}} {
        set lines $::tewa::step::lines
    }
    set arrivals [arrivals $file $vdd $nodes]
    set reached 1
    set figures [dict create]
    foreach {line name} $lines {
        set indices [lmap node $nodes {expr {[lindex $node 0] eq $line ? [lindex $node 1] : [continue]}}]
        if {[lrange $indices 0 1] ne {2 6} || [llength $indices] != 3} {
            return -code error "step: the $line line must give cells 2, 6 and its last cell, not [join $indices {, }]"
        }
        lassign [lmap index $indices {dict get $arrivals $line $index}] second sixth last
        if {$last eq {}} {
            set reached 0
        }
        if {$second eq {} || $sixth eq {}} {
            continue
        }
        if {!($sixth > $second)} {
            return -code error [format "step: the %s line reached cell 6 at %.4g s, not after cell 2 at %.4g s" \
                $line $sixth $second]
        }
        dict set figures $name [expr {($sixth - $second) / 4.0 * 1e12}]
    }
    if {[dict exists $figures kit_ps]} {
        foreach {name ratio} $::tewa::step::ratios {
            if {[dict exists $figures $name]} {
                dict set figures $ratio [expr {[dict get $figures $name] / [dict get $figures kit_ps]}]
            }
        }
    }
    dict set figures reached $reached
    return $figures
}
