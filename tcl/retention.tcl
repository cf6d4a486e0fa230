# Retention time of a waiting cell

namespace eval ::tewa::retention {
    # End of precharge and the window after it (s)
    variable start 1.05e-9
    variable window 1e-3

    # Waiting nodes of the bench, in the column order of its wrdata line. The
    # checkerboard pair is held as one, under its figure acla_ncb_pcb.
    variable nodes {
        {acla_dyn_x1 xdyn.x fall}
        {acla_dyn_x1 yd rise}
        {acla_dir_x1 xdir.x fall}
        {acla_dir_x1 yr rise}
        {prop_or_kp_x1 xkp.nor fall}
        {prop_or_kp_x1 pk rise}
        {acla_dyn_x2 xdx2.x fall}
        {acla_dyn_x2 yd2 rise}
        {acla_ncb_pcb yn fall}
        {acla_ncb_pcb yp rise}
    }

    # Cells behind a figure that is not named after one cell
    variable members {acla_ncb_pcb {acla_ncb_x1 acla_pcb_x1}}
}

# Library cells that the bench instantiates, in table order
proc ::tewa::retention::library_cells {} {
    variable members
    set result {}
    foreach name [cells] {
        foreach cell [expr {[dict exists $members $name] ? [dict get $members $name] : [list $name]}] {
            lappend result $cell
        }
    }
    return $result
}

# Figures of the node table, one a cell or pair, in table order
proc ::tewa::retention::cells {} {
    variable nodes
    set cells {}
    foreach node $nodes {
        set cell [lindex $node 0]
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
    return $cells
}

# Time from the end of precharge to the first false trigger of each cell, in us.
# NODES is a list of {figure signal edge}: a falling x, NOR or n-type Y, or a
# rising Y or P, past half the supply. A figure that holds through the window
# reports the window, and a pair reports the earlier trigger of its two cells.
proc ::tewa::retention::times {file nodes vdd} {
    variable start
    variable window
    if {![string is double -strict $vdd] || !($vdd > 0) || $vdd == Inf} {
        return -code error "retention: supply '$vdd' is not a positive number of volts"
    }
    foreach node $nodes {
        if {[llength $node] != 3} {
            return -code error "retention: node '$node' is not a list of cell, signal and edge"
        }
        lassign $node cell signal edge
        if {$edge ni {rise fall}} {
            return -code error "retention: edge of $signal must be rise or fall, not '$edge'"
        }
    }
    set signals [lmap node $nodes {lindex $node 1}]
    set data [::tewa::waveform::read $file $signals]
    set times [dict get $data time]
    set last [lindex $times end]
    if {$last < $start + $window} {
        return -code error "retention: $file ends at $last s, before the end of the window ([expr {$start + $window}] s)"
    }
    set half [expr {$vdd / 2.0}]

    # Find each node's first crossing, and whether it began on its precharged side
    set crossings [dict create]
    set unprecharged {}
    foreach node $nodes {
        lassign $node cell signal edge
        set values [dict get $data $signal]
        if {[catch {::tewa::waveform::settle $times $values $start} level]} {
            return -code error "retention: $signal of $cell: $level"
        }
        set side [dict get {fall above rise below} $edge]
        if {($edge eq "fall" && !($level > $half)) || ($edge eq "rise" && !($level < $half))} {
            lappend unprecharged [list $cell $signal $edge $level $side]
            continue
        }

        # Only a missing crossing means the node held; any other error stops the run
        if {[catch {::tewa::waveform::cross $times $values $half $edge $start} when]} {
            if {![string match {no * crossing of *} $when]} {
                return -code error "retention: $signal: $when"
            }
            set when Inf
        }
        dict lappend crossings $cell $when
    }

    # A falling node (x, NOR or the n-type Y of the pair) that never precharged is a
    # trigger at the end of precharge only when a rising node of its figure then
    # crosses; anything else is a broken run, because a missing crossing would read
    # as a held cell
    set triggered {}
    foreach entry $unprecharged {
        lassign $entry cell signal edge level side
        set output [expr {$edge eq "fall" && [dict exists $crossings $cell]
            && [::tcl::mathfunc::min {*}[dict get $crossings $cell]] < Inf}]
        if {!$output} {
            return -code error [format "retention: %s of %s is at %.4g V at the end of precharge (%g s),\
                not %s VDD/2 (%g V), so it never precharged or its edge is not %s" \
                $signal $cell $level $start $side $half $edge]
        }
        lappend triggered $cell
    }

    # Report the earliest trigger of each cell, or the window
    set result [dict create]
    dict for {cell whens} $crossings {
        set when [expr {$cell in $triggered ? $start : [::tcl::mathfunc::min {*}$whens]}]
        dict set result $cell [expr {(min($when, $start + $window) - $start) * 1e6}]
    }
    foreach cell $triggered {
        if {![dict exists $result $cell]} {
            dict set result $cell 0.0
        }
    }
    return $result
}
