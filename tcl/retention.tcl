# Retention time of a waiting cell

namespace eval ::tewa::retention {
    # End of precharge and the window after it (s)
    variable start 1.05e-9
    variable window 1e-3
}

# Time from the end of precharge to the first false trigger of each cell, in us.
# NODES is a list of {cell signal edge}: a falling x or NOR, or a rising Y or P,
# past half the supply. A cell that holds through the window reports the window.
proc ::tewa::retention::times {file nodes vdd} {
    variable start
    variable window
    set signals [lmap node $nodes {lindex $node 1}]
    set data [::tewa::wave::read $file $signals]
    set times [dict get $data time]
    set last [lindex $times end]
    if {$last < $start + $window} {
        return -code error "retention: $file ends at $last s, before the end of the window ([expr {$start + $window}] s)"
    }
    set half [expr {$vdd / 2.0}]
    set result [dict create]
    foreach node $nodes {
        lassign $node cell signal edge
        if {$edge ni {rise fall}} {
            return -code error "retention: edge of $signal must be rise or fall, not '$edge'"
        }
        # Only a missing crossing means the cell held; any other error stops the run
        if {[catch {::tewa::wave::cross $times [dict get $data $signal] $half $edge $start} when]} {
            if {![string match {no * crossing of *} $when]} {
                return -code error "retention: $signal: $when"
            }
            set when Inf
        }
        set held [expr {min($when, $start + $window) - $start}]
        if {![dict exists $result $cell] || $held < [dict get $result $cell] * 1e-6} {
            dict set result $cell [expr {$held * 1e6}]
        }
    }
    return $result
}
