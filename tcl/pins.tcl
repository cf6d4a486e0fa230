# Array pin positions against the specification

namespace eval ::tewa::pins {
    # Largest difference between a LEF pin centre and the table (um)
    variable tolerance 0.005

    # Least distance between two link columns: a Via1 landing on Metal2 is 0.29 um
    # wide and Metal2 needs 0.21 um of space, so two vias side by side need 0.50 um
    variable column_pitch 0.50
}

# Read the pin table of one cell from the specification: a dict of pin to x
proc ::tewa::pins::table {spec cell} {
    if {![file readable $spec]} {
        return -code error "pins: cannot read $spec"
    }
    set handle [open $spec]
    set lines [split [read $handle] \n]
    close $handle

    # Find the table's title line
    set title ".. list-table:: Array pin positions of $cell"
    set start [lsearch -exact [lmap line $lines {string trimright $line}] $title]
    if {$start < 0} {
        return -code error "pins: $spec has no table \"Array pin positions of $cell\""
    }

    # Collect its rows, three fields each, up to the next unindented line
    set rows {}
    set row {}
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set number [expr {$index + 1}]
        if {[string trim $line] eq {}} {
            continue
        }
        if {![string match {   *} $line]} {
            break
        }
        set text [string trim $line]
        if {[string match :* $text]} {
            continue
        }
        if {[regexp {^\* - (.*)$} $text -> field]} {
            if {$row ne {}} {
                lappend rows $row
            }
            set row [list [list $number $field]]
        } elseif {[regexp {^- (.*)$} $text -> field] && $row ne {}} {
            lappend row [list $number $field]
        } else {
            return -code error "pins: $spec:$number: cannot read '$text' in the table of $cell"
        }
    }
    if {$row ne {}} {
        lappend rows $row
    }

    # Read pin, x and mirror image from each row after the header
    set result [dict create]
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != 3} {
            return -code error "pins: $spec:[lindex $row 0 0]: a row of the table of $cell has [llength $row] fields, not 3"
        }
        lassign $row pin x mirror
        lassign $pin number name
        foreach field [list $x $mirror] {
            if {![string is double -strict [lindex $field 1]]} {
                return -code error "pins: $spec:[lindex $field 0]: '[lindex $field 1]' is not a position in um"
            }
        }
        if {[dict exists $result $name]} {
            return -code error "pins: $spec:$number: pin $name appears twice in the table of $cell"
        }
        dict set result $name [dict create x [lindex $x 1] mirror [lindex $mirror 1] line $number]
    }
    if {[dict size $result] == 0} {
        return -code error "pins: the table of $cell in $spec has no rows"
    }
    return $result
}

# Read a LEF macro's width and the Metal1 box of each pin
proc ::tewa::pins::lef {file} {
    if {![file readable $file]} {
        return -code error "pins: cannot read $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle

    set width {}
    set pins [dict create]
    set pin {}
    set layer {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $text -> width height]} {
            if {![string is double -strict $width]} {
                return -code error "pins: $file:$number: bad SIZE '$text'"
            }
        } elseif {[regexp {^PIN\s+(\S+)$} $text -> pin]} {
            set layer {}
        } elseif {[regexp {^END\s+(\S+)$} $text -> name] && $name eq $pin} {
            set pin {}
        } elseif {$pin ne {} && [regexp {^LAYER\s+(\S+)\s*;$} $text -> layer]} {
        } elseif {$pin ne {} && [string match RECT* $text]} {
            if {![regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$} $text -> x1 y1 x2 y2]
                    || ![string is double -strict $x1] || ![string is double -strict $x2]
                    || ![string is double -strict $y1] || ![string is double -strict $y2]} {
                return -code error "pins: $file:$number: cannot read '$text'"
            }
            if {$layer ne "Metal1"} {
                continue
            }
            if {[dict exists $pins $pin]} {
                lassign [dict get $pins $pin] left right
                dict set pins $pin [list [expr {min($left, $x1)}] [expr {max($right, $x2)}]]
            } else {
                dict set pins $pin [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
            }
        }
    }
    if {$width eq {}} {
        return -code error "pins: $file has no SIZE line"
    }
    return [dict create width $width pins $pins]
}

# Compare the table with the LEF; returns the list of differences, empty when they agree
proc ::tewa::pins::compare {spec cell lefFile} {
    variable tolerance
    variable column_pitch
    set table [table $spec $cell]
    set abstract [lef $lefFile]
    set width [dict get $abstract width]
    set differences {}
    dict for {pin row} $table {
        set x [dict get $row x]
        set mirror [dict get $row mirror]

        # Check the table's own mirror column
        if {abs($width - $x - $mirror) > $tolerance} {
            lappend differences "$pin: the mirror image is $mirror um, but the cell width less x is [format %.3f [expr {$width - $x}]] um"
        }
        if {![dict exists $abstract pins $pin]} {
            lappend differences "$pin: [file tail $lefFile] has no Metal1 shape of this pin"
            continue
        }
        lassign [dict get $abstract pins $pin] left right
        set centre [expr {($left + $right) / 2.0}]
        if {abs($centre - $x) > $tolerance} {
            lappend differences "$pin: the LEF pin is centred at [format %.3f $centre] um, the specification says $x um"
        }
    }

    # Keep the link columns YN, YS, Y and Y's mirror a via pitch apart
    set columns {}
    foreach {pin key} {YN x YS x Y x Y mirror} {
        if {[dict exists $table $pin]} {
            lappend columns [list "$pin [expr {$key eq {x} ? {} : {mirrored}}]" [dict get $table $pin $key]]
        }
    }
    for {set i 0} {$i < [llength $columns]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $columns]} {incr j} {
            lassign [lindex $columns $i] first a
            lassign [lindex $columns $j] second b
            if {abs($a - $b) < $column_pitch - $tolerance} {
                lappend differences "[string trim $first] at $a um and [string trim $second] at $b um are closer than $column_pitch um"
            }
        }
    }
    return $differences
}
