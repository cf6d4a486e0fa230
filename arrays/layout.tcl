# Compact array layouts

# Units are 10 nm, the grid of the cell's .mag. Every row of a plan is one of
#   rect LAYER X1 Y1 X2 Y2 NET
#   via LAYER X Y NET             (a 0.20 um square contact, whose 0.19 um cut lies in its centre)
#   cell ROW COL X Y ORIENTATION  (ORIENTATION 0 or 180, placed in the box X Y X+W Y+H)
#   port NAME LAYER X1 Y1 X2 Y2   (labelled port on metal)

namespace eval ::tewa::arraylayout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell acla_dyn_x1
    variable width 672
    variable height 378
    variable pins {U M YN YE YW YS DIS PRE_N Y}

    # Metal3 tracks of a row, from its own bottom edge: jogs at the edges, five lines between
    variable tracks {low 25 t1 73 t2 120 t3 167 t4 214 t5 261 t6 308 high 353}

    # Link columns of the track plan in the specification, in the unturned cell
    variable columns {YN 264 YS 408 Y 624}

    # Side straps on Metal2, from the array's edge
    variable straps
    array set straps {VSS 60 DIS 120 PRE_N 180 VDD 120}
}
source [file join $::tewa::arraylayout::root arrays verilog.tcl]
source [file join $::tewa::arraylayout::root arrays schematic.tcl]

# Read the cell's size and the rectangle of each pin from its LEF, in 10 nm units
proc ::tewa::arraylayout::read_pins {file} {
    variable cell
    variable width
    variable height
    variable pins
    if {![file isfile $file]} {
        return -code error "arrays: no LEF $file of $cell (run tewa build $cell)"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle

    set inside 0
    set size {}
    set pin {}
    set rects [dict create]
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set inside [expr {[lindex $words 1] eq $cell}]
            }
            SIZE {
                if {$inside} {
                    if {![regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$} $line -> w h]} {
                        return -code error "arrays: $file:$number: cannot read the SIZE line"
                    }
                    set size [list [Units $w] [Units $h]]
                }
            }
            PIN {
                if {$inside} {
                    set pin [lindex $words 1]
                }
            }
            END {
                if {$inside && $pin ne {} && [lindex $words 1] eq $pin} {
                    set pin {}
                }
            }
            RECT {
                if {$inside && $pin ne {} && $pin in $pins} {
                    if {![regexp {^\s*RECT\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*;\s*$} \
                            $line -> x1 y1 x2 y2]} {
                        return -code error "arrays: $file:$number: cannot read the RECT line of pin $pin"
                    }
                    if {[dict exists $rects $pin]} {
                        return -code error "arrays: $file:$number: pin $pin has more than one shape,\
                            and the array lands one via on each pin"
                    }
                    dict set rects $pin [lmap value [list $x1 $y1 $x2 $y2] {Units $value}]
                }
            }
        }
    }
    if {$size eq {}} {
        return -code error "arrays: $file has no MACRO $cell with a SIZE"
    }
    if {$size ne [list $width $height]} {
        return -code error "arrays: $cell in $file is [Microns [lindex $size 0]] by [Microns [lindex $size 1]] um,\
            not the W_A of [Microns $width] by [Microns $height] um that the track plan is drawn for"
    }
    foreach name $pins {
        if {![dict exists $rects $name]} {
            return -code error "arrays: $file has no Metal1 shape for pin $name of $cell"
        }
    }
    return $rects
}

proc ::tewa::arraylayout::Units {value} {
    if {![string is double -strict $value]} {
        return -code error "arrays: '$value' is not a number"
    }
    set units [expr {$value * 100.0}]
    if {abs($units - round($units)) > 1e-6} {
        return -code error "arrays: $value um is off the 10 nm grid"
    }
    return [expr {int(round($units))}]
}

proc ::tewa::arraylayout::Microns {units} {
    return [format %.2f [expr {$units / 100.0}]]
}

# Via positions on each pin of an unturned cell: the column is the pin's centre, and
# the cut row is the pin's centre rounded down to the grid
proc ::tewa::arraylayout::landings {rects} {
    variable columns
    set landings [dict create]
    dict for {pin rect} $rects {
        lassign $rect x1 y1 x2 y2
        if {($x1 + $x2) % 2} {
            return -code error "arrays: pin $pin runs from [Microns $x1] to [Microns $x2] um,\
                so its centre is off the 10 nm grid"
        }
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]

        # A cut of 0.19 um needs 0.05 um of Metal1 on two opposite sides and 0.01 um on the others
        set xMargin [expr {min($x - $x1, $x2 - $x) - 10}]
        set yMargin [expr {min($y - $y1, $y2 - $y) - 10}]
        if {!(($xMargin >= 5 && $yMargin >= 1) || ($yMargin >= 5 && $xMargin >= 1))} {
            return -code error "arrays: pin $pin ([Microns [expr {$x2 - $x1}]] by [Microns [expr {$y2 - $y1}]] um)\
                cannot enclose a Via1 cut"
        }
        dict set landings $pin [list $x $y]
    }
    dict for {pin x} $columns {
        if {[lindex [dict get $landings $pin] 0] != $x} {
            return -code error "arrays: pin $pin is centred at [Microns [lindex [dict get $landings $pin] 0]] um,\
                not in its link column at [Microns $x] um"
        }
    }
    return $landings
}

# Position of a pin landing in the array, for the cell at ROW, COL
proc ::tewa::arraylayout::at {size landings pin row col} {
    variable width
    variable height
    lassign [dict get $landings $pin] x y
    set left [expr {$col * $width}]
    set bottom [expr {($size - 1 - $row) * $height}]
    if {[::tewa::arrays::rotated $row]} {
        return [list [expr {$left + $width - $x}] [expr {$bottom + $height - $y}]]
    }
    return [list [expr {$left + $x}] [expr {$bottom + $y}]]
}

# Height of a track in the row, from the array's bottom
proc ::tewa::arraylayout::track {size row name} {
    variable tracks
    variable height
    return [expr {($size - 1 - $row) * $height + [dict get $tracks $name]}]
}

# Plan every shape of the array of SIZE
proc ::tewa::arraylayout::plan {size landings} {
    variable width
    variable height
    variable straps
    if {$size ni $::tewa::arrays::sizes} {
        return -code error "arrays: no array of size '$size' (sizes: [join $::tewa::arrays::sizes {, }])"
    }
    set right [expr {$size * $width}]
    set top [expr {$size * $height}]
    set rows {}
    set columns [dict create]

    # Place the cells, odd rows turned by 180 degrees
    for {set row 0} {$row < $size} {incr row} {
        for {set col 0} {$col < $size} {incr col} {
            lappend rows [list cell $row $col [expr {$col * $width}] [expr {($size - 1 - $row) * $height}] \
                [expr {[::tewa::arrays::rotated $row] ? 180 : 0}]]
        }
    }

    # Link each input to its source, or tie an edge input to VSS
    set lines {}
    set vias {}
    for {set row 0} {$row < $size} {incr row} {
        set turned [::tewa::arrays::rotated $row]
        for {set col 0} {$col < $size} {incr col} {
            set pixel [expr {$row * $size + $col}]
            lassign [at $size $landings Y $row $col] x y
            lappend vias [list via1 $x $y Y_$pixel]
            dict lappend columns $x [list $y $y Y_$pixel]

            set sources [::tewa::arrays::sources $size $row $col]
            foreach pin {YN YE YW YS} {
                set source [dict get $sources $pin]
                set net [expr {$source eq {} ? "VSS" : "Y_$source"}]
                lassign [at $size $landings $pin $row $col] x y
                lappend vias [list via1 $x $y $net]
                set facing [Facing $turned $pin]

                # Across a row edge the jog lies in the upper row's lowest track when the input is in
                # an unturned row, and in the lower row's highest track when it is in a turned row
                if {$facing in {north south}} {
                    set above [expr {$facing eq "north" ? $row - 1 : $row}]
                    set jog [expr {$turned ? [track $size [expr {$above + 1}] high] : [track $size $above low]}]
                    dict lappend columns $x [list $y $jog $net [expr {$source eq {} ? $row : {}}]]
                    lappend vias [list via2 $x $jog $net]
                    if {$source ne {}} {
                        lassign [at $size $landings Y [expr {$source / $size}] [expr {$source % $size}]] sx sy
                        dict lappend columns $sx [list $sy $jog $net]
                        lappend vias [list via2 $sx $jog $net]
                        lappend lines [list $jog [expr {min($x, $sx)}] [expr {max($x, $sx)}] $net]
                    }
                    continue
                }

                # Along a row the short links share one track and the long ones take two by parity
                set sourceCol [expr {$source eq {} ? ($facing eq "west" ? -1 : $size) : $source % $size}]
                set ty [track $size $row [Track $turned $facing $sourceCol]]
                dict lappend columns $x [list $y $ty $net [expr {$source eq {} ? $row : {}}]]
                lappend vias [list via2 $x $ty $net]
                if {$source eq {}} {
                    set sx [expr {$facing eq "west" ? -$straps(VSS) : $right + $straps(VSS)}]
                } else {
                    lassign [at $size $landings Y $row $sourceCol] sx sy
                    dict lappend columns $sx [list $sy $ty $net]
                }
                lappend vias [list via2 $sx $ty $net]
                lappend lines [list $ty [expr {min($x, $sx)}] [expr {max($x, $sx)}] $net]
            }

            # Take DIS and PRE_N up to their lines along the row
            foreach pin {DIS PRE_N} {
                lassign [at $size $landings $pin $row $col] x y
                set ty [track $size $row [Track $turned $pin {}]]
                lappend vias [list via1 $x $y $pin] [list via2 $x $ty $pin]
                dict lappend columns $x [list $y $ty $pin $row]
            }

            # Land the U and M ports on Metal1 of the top cell
            foreach pin {U M} {
                lassign [at $size $landings $pin $row $col] x y
                lappend vias [list metal1 $x $y ${pin}_$pixel]
            }
        }
        foreach pin {DIS PRE_N} {
            set ty [track $size $row [Track $turned $pin {}]]
            lassign [at $size $landings $pin $row [expr {$size - 1}]] last
            lassign [at $size $landings $pin $row 0] first
            lappend lines [list $ty -$straps($pin) [expr {max($first, $last)}] $pin]
            lappend vias [list via2 -$straps($pin) $ty $pin]
        }
    }

    # Tie lines along the top and bottom edges, from one VSS strap to the other
    foreach y [list [track $size -1 low] [track $size $size high]] {
        lappend lines [list $y -$straps(VSS) [expr {$right + $straps(VSS)}] VSS]
        lappend vias [list via2 -$straps(VSS) $y VSS] [list via2 [expr {$right + $straps(VSS)}] $y VSS]
    }

    # Metal2 columns: one segment for each net in a column, and for a net shared by rows one a row
    set shapes {}
    set spans [dict create]
    dict for {x list} $columns {
        foreach entry $list {
            lassign $entry y1 y2 net row
            set low [expr {min($y1, $y2) - 15}]
            set high [expr {max($y1, $y2) + 15}]
            set key [list $x $net $row]
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] oldLow oldHigh
                set low [expr {min($low, $oldLow)}]
                set high [expr {max($high, $oldHigh)}]
            }
            dict set spans $key [list $low $high]
        }
    }
    dict for {key span} $spans {
        lassign $key x net
        lassign [Lengthen $span] low high
        lappend shapes [list rect metal2 [expr {$x - 10}] $low [expr {$x + 10}] $high $net]
    }
    foreach line $lines {
        lassign $line y x1 x2 net
        lappend shapes [list rect metal3 [expr {$x1 - 15}] [expr {$y - 10}] [expr {$x2 + 15}] [expr {$y + 10}] $net]
    }

    # Supplies: rails out to the straps, and the straps over the whole height
    set bottomStrap [expr {[track $size $size high] - 15}]
    set topStrap [expr {[track $size -1 low] + 15}]
    for {set edge 0} {$edge <= $size} {incr edge} {
        set y [expr {$edge * $height}]
        set supply [expr {$edge % 2 == $size % 2 ? "VDD" : "VSS"}]
        if {$supply eq "VSS"} {
            lappend shapes [list rect metal1 [expr {-$straps(VSS) - 20}] [expr {$y - 22}] 0 [expr {$y + 22}] VSS]
            lappend shapes [list rect metal1 $right [expr {$y - 22}] [expr {$right + $straps(VSS) + 20}] [expr {$y + 22}] VSS]
            lappend vias [list via1 -$straps(VSS) $y VSS] [list via1 [expr {$right + $straps(VSS)}] $y VSS]
        } else {
            set x [expr {$right + $straps(VSS) + $straps(VDD)}]
            lappend shapes [list rect metal1 $right [expr {$y - 22}] [expr {$x + 20}] [expr {$y + 22}] VDD]
            lappend vias [list via1 $x $y VDD]
        }
    }
    foreach {name x} [list VSS -$straps(VSS) DIS -$straps(DIS) PRE_N -$straps(PRE_N) \
            VSS [expr {$right + $straps(VSS)}] VDD [expr {$right + $straps(VSS) + $straps(VDD)}]] {
        lappend shapes [list rect metal2 [expr {$x - 10}] $bottomStrap [expr {$x + 10}] $topStrap $name]
    }

    # Ports: each pixel's U, M and Y on its pin, and the straps
    set ports {}
    for {set row 0} {$row < $size} {incr row} {
        for {set col 0} {$col < $size} {incr col} {
            set pixel [expr {$row * $size + $col}]
            foreach pin {U M Y} {
                lassign [at $size $landings $pin $row $col] x y
                lappend ports [list port ${pin}_$pixel metal1 [expr {$x - 10}] [expr {$y - 10}] \
                    [expr {$x + 10}] [expr {$y + 10}]]
            }
        }
    }
    foreach {name x} [list DIS -$straps(DIS) PRE_N -$straps(PRE_N) VDD [expr {$right + $straps(VSS) + $straps(VDD)}] \
            VSS -$straps(VSS)] {
        lappend ports [list port $name metal2 [expr {$x - 10}] [expr {$bottomStrap + 10}] \
            [expr {$x + 10}] [expr {$bottomStrap + 30}]]
    }
    set order [::tewa::arrays::spice_ports $size]
    set ports [lsort -command [list ::tewa::arraylayout::ByOrder $order] $ports]

    return [concat $rows $shapes [lmap via $vias {linsert $via 0 via}] $ports]
}

proc ::tewa::arraylayout::ByOrder {order a b} {
    return [expr {[lsearch -exact $order [lindex $a 1]] - [lsearch -exact $order [lindex $b 1]]}]
}

# Lengthen a Metal2 segment to 0.75 um, for the 0.144 um2 least area of Metal2
proc ::tewa::arraylayout::Lengthen {span} {
    lassign $span low high
    if {$high - $low < 75} {
        set middle [expr {($low + $high) / 2}]
        return [list [expr {$middle - 38}] [expr {$middle + 38}]]
    }
    return $span
}

# The side of the array that an input faces, in the turned row or not
proc ::tewa::arraylayout::Facing {turned pin} {
    set sides [dict create YN north YS south YE east YW west]
    set facing [dict get $sides $pin]
    if {$turned} {
        set facing [dict get {north south south north east west west east} $facing]
    }
    return $facing
}

# The Metal3 track of a link into an input facing FACING from column SOURCE, or of DIS and PRE_N
proc ::tewa::arraylayout::Track {turned facing source} {
    if {$turned} {
        switch -- $facing {
            east    { return t6 }
            west    { return [expr {$source % 2 ? "t4" : "t5"}] }
            DIS     { return t3 }
            PRE_N   { return t1 }
        }
    } else {
        switch -- $facing {
            west    { return t1 }
            east    { return [expr {$source % 2 ? "t3" : "t2"}] }
            DIS     { return t4 }
            PRE_N   { return t6 }
        }
    }
    return -code error "arrays: no track for '$facing'"
}

# Draw the plan in Magic as the cell NAME
proc ::tewa::arraylayout::draw {name plan} {
    variable cell
    if {[lsearch [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    cellname create $name
    load $name -silent
    set index 0
    foreach row $plan {
        switch -- [lindex $row 0] {
            cell {
                lassign $row - - - x y orientation
                Box $x $y [expr {$x + $::tewa::arraylayout::width}] [expr {$y + $::tewa::arraylayout::height}]
                if {$orientation == 180} {
                    getcell $cell 180
                } else {
                    getcell $cell
                }
            }
            rect {
                lassign $row - layer x1 y1 x2 y2
                Box $x1 $y1 $x2 $y2
                paint $layer
            }
            via {
                lassign $row - layer x y
                Box [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
                paint $layer
            }
            port {
                lassign $row - text layer x1 y1 x2 y2
                Box $x1 $y1 $x2 $y2
                label $text c $layer
                port make [incr index]
                lassign [Kind $text] class use
                port class $class
                port use $use
            }
            default {
                return -code error "arrays: the plan of $name has a row '[lindex $row 0]' that cannot be drawn"
            }
        }
    }
    return $index
}

# Direction and use of an array port
proc ::tewa::arraylayout::Kind {name} {
    switch -glob -- $name {
        Y_*     { return {output signal} }
        VDD     { return {bidirectional power} }
        VSS     { return {bidirectional ground} }
        default { return {input signal} }
    }
}

proc ::tewa::arraylayout::Box {x1 y1 x2 y2} {
    box values [Microns $x1]um [Microns $y1]um [Microns $x2]um [Microns $y2]um
}

# Draw one array, write its GDS, LEF and schematic netlist, extract it and match it with the schematic,
# in a run folder, and move the views into build/arrays and build/extracted
proc ::tewa::arraylayout::run {args} {
    variable cell
    variable root
    if {[llength $args] != 1 || [lindex $args 0] ni $::tewa::arrays::sizes} {
        return -code error "usage: tewa array SIZE (sizes: [join $::tewa::arrays::sizes {, }])"
    }
    set size [lindex $args 0]
    set name acla_array$size
    cd $root
    set folder [::tewa::run_folder array-$name]
    ::tewa::say "drawing $name in [::tewa::shown $folder]"

    # Plan from the built LEF of the cell, and draw from its saved layout
    set landings [landings [read_pins [::tewa::path build lef $cell.lef]]]
    set plan [plan $size $landings]
    set searched [path search]
    path search [concat [::tewa::path cells $cell] $searched]
    if {[lsearch [cellname list allcells] $cell] >= 0} {
        cellname delete $cell
    }
    ::tewa::build::mag_check [::tewa::path cells $cell $cell.mag]
    load $cell -silent
    set ports [draw $name $plan]
    select top cell
    gds write [file join $folder $name.gds]
    lef write [file join $folder $name.raw.lef] -hide
    path search $searched
    ::tewa::say "drew $name: [expr {$size * $size}] cells and $ports ports"

    # Label the LEF as generated
    set handle [open [file join $folder $name.raw.lef]]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder $name.lef] w]
    puts $handle "# Generated by arrays/layout.tcl (tewa array $size) from cells/$cell/$cell.mag; do not edit"
    puts -nonewline $handle $text
    close $handle
    file delete [file join $folder $name.raw.lef]

    # Write the schematic netlist from the cell's
    set handle [open [file join $folder $name.spice] w]
    puts -nonewline $handle [::tewa::arrays::schematic $size [::tewa::path build xschem $cell.spice]]
    close $handle

    # Extract and match with the schematic through a copy of the configuration that points at this run
    extract $name $folder
    set views {}
    foreach extension {gds lef spice} {
        lappend views $name.$extension [::tewa::path build arrays $name.$extension]
    }
    lappend views extracted/$name.spice [::tewa::path build extracted $name.spice]
    ::tewa::publish_views $folder $views "tewa array"
    return $name
}

proc ::tewa::arraylayout::extract {name folder} {
    set text [::tewa::build::config_text]
    set here [::tewa::shown $folder]
    if {[regsub -all "\"build/arrays/$name\\." $text "\"$here/$name." text] < 3} {
        return -code error "signoff/tewa.toml must give the layout, schematic and LEF of $name under build/arrays"
    }
    ::tewa::say "extracting $name and matching it with its schematic"
    ::tewa::build::run_extract $name $folder $text "tewa array" "the views of this run"
}

# Pairs of shapes of different nets on one layer that lie closer than SPACING, as a list of messages;
# the cells' own metal is not in the plan, so this judges the array's wiring only
proc ::tewa::arraylayout::clashes {plan {spacing {metal1 18 metal2 21 metal3 21}}} {
    set shapes {}
    foreach row $plan {
        switch -- [lindex $row 0] {
            rect {
                lassign $row - layer x1 y1 x2 y2 net
                lappend shapes [list $layer $x1 $y1 $x2 $y2 $net]
            }
            via {
                lassign $row - layer x y net
                set box [list [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]]
                foreach layer [dict get {via1 {metal1 metal2} via2 {metal2 metal3} metal1 metal1} $layer] {
                    lappend shapes [list $layer {*}$box $net]
                }
            }
        }
    }
    set messages {}
    dict for {layer gap} $spacing {
        set list [lsort -integer -index 1 [lsearch -all -inline -index 0 $shapes $layer]]
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] - ax1 ay1 ax2 ay2 anet
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] - bx1 by1 bx2 by2 bnet
                if {$bx1 >= $ax2 + $gap} {
                    break
                }
                if {$anet eq $bnet} {
                    continue
                }
                set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
                set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
                if {$dx * $dx + $dy * $dy < $gap * $gap} {
                    lappend messages "$layer: $anet at [Microns $ax1],[Microns $ay1] and $bnet at\
                        [Microns $bx1],[Microns $by1] are [Microns [expr {int(sqrt($dx * $dx + $dy * $dy))}]] um apart"
                }
            }
        }
    }
    return $messages
}
