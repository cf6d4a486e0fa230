# Retention and diffusion-area tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform retention areas} {
    source [file join $::tewa::root tcl $part.tcl]
}
set retentionScratch [file join $::tewa::root build tests retention]
file delete -force $retentionScratch
file mkdir $retentionScratch
set retentionCases [file join $::tewa::root tests cases]

# Stop a test that needs a built view or a tool that is not there
proc retentionNeeds {args} {
    foreach file $args {
        if {![file isfile [file join $::tewa::root $file]]} {
            return -code error "needs $file: run make build"
        }
    }
}

proc retentionNeedsTool {tool} {
    if {[auto_execok $tool] eq {}} {
        return -code error "needs $tool on PATH"
    }
}

proc retentionRead {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

proc retentionWrite {file text} {
    file mkdir [file dirname $file]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

# Write a waveform of x and Y: x falls and Y rises through 0.6 V at given times (s)
proc retentionFile {name xCross yCross {stop 1.0011e-3}} {
    set step [expr {min(1e-7, abs($xCross - 1.00000105e-3) / 2 + 1e-12, abs($yCross - 1.00000105e-3) / 2 + 1e-12)}]
    set file [file join $::retentionScratch $name]
    set handle [open $file w]
    set times [lsort -real -unique [list 0 1.05e-9 [expr {$xCross - $step}] [expr {$xCross + $step}] \
        [expr {$yCross - $step}] [expr {$yCross + $step}] $stop]]
    foreach time $times {
        if {$time > $stop} {
            continue
        }
        set x [expr {$time < $xCross - $step ? 1.2 : ($time > $xCross + $step ? 0.0 : 0.6 - 0.3 / $step * ($time - $xCross))}]
        set y [expr {$time < $yCross - $step ? 0.0 : ($time > $yCross + $step ? 1.2 : 0.6 + 0.3 / $step * ($time - $yCross))}]
        puts $handle [format " %.12e %.12e  %.12e %.12e " $time $x $time $y]
    }
    close $handle
    return $file
}

# Write x and Y held at fixed levels (V) through the whole run
proc retentionFlat {name x y} {
    set lines {}
    foreach time {0 1.05e-9 1e-6 1.0011e-3} {
        lappend lines [format " %.12e %.12e  %.12e %.12e " $time $x $time $y]
    }
    retentionWrite [file join $::retentionScratch $name] [join $lines \n]\n
}

set retentionNodes {{cell x fall} {cell y rise}}

proc retentionTime {file {nodes {}}} {
    if {$nodes eq {}} {
        set nodes $::retentionNodes
    }
    format %.3f [dict get [::tewa::retention::times $file $nodes 1.2] cell]
}

test retention-1 {x falling first sets the time} -body {
    retentionTime [retentionFile a 20e-6 50e-6]
} -result 19.999

test retention-2 {Y rising first sets the time} -body {
    retentionTime [retentionFile b 50e-6 20e-6]
} -result 19.999

test retention-3 {a trigger 1 ns inside the window, which ends 1 ms after precharge (1.05 ns), is counted} -body {
    retentionTime [retentionFile c 1.00000005e-3 2]
} -result 999.999

test retention-4 {a trigger 1 ns past the window reports the whole window} -body {
    format %.6f [dict get [::tewa::retention::times [retentionFile d 1.00000205e-3 2 1.0012e-3] $::retentionNodes 1.2] cell]
} -result 1000.000000

test retention-5 {a cell that holds reports the window} -body {
    retentionTime [retentionFile e 2 3]
} -result 1000.000

test retention-edge {a node with an edge that is neither rise nor fall is refused} -body {
    ::tewa::retention::times [retentionFile h 2 3] {{cell x down} {cell y rise}} 1.2
} -returnCodes error -match glob -result {*must be rise or fall*}

test retention-6 {a waveform that ends before the window is refused} -body {
    retentionTime [retentionFile f 2 3 0.5e-3]
} -returnCodes error -match glob -result {*before the end of the window*}

test retention-7 {a garbled ngspice output is refused} -body {
    set file [retentionFile g 20e-6 50e-6]
    set handle [open $file a]
    puts $handle " 1.1e-3 0.5 1.1e-3 *"
    close $handle
    retentionTime $file
} -returnCodes error -match glob -result {*not a finite number*}

test retention-8 {a missing ngspice output is refused} -body {
    retentionTime [file join $retentionScratch none.dat]
} -returnCodes error -match glob -result {*does not exist*}

test retention-9 {x and Y both at 0 V for the whole window are refused, naming x} -body {
    retentionTime [retentionFlat zero 0 0]
} -returnCodes error -result {retention: x of cell is at 0 V at the end of precharge (1.05e-09 s), not above VDD/2 (0.6 V), so it never precharged or its edge is not fall}

test retention-10 {an x that falls at 20 us, asked as a rising edge, is refused} -body {
    retentionTime [retentionFile sense 20e-6 50e-6] {{cell x rise} {cell y rise}}
} -returnCodes error -match glob -result {retention: x of cell is at 1.2 V at the end of precharge *, not below VDD/2 (0.6 V), so it never precharged or its edge is not rise}

test retention-11 {an x 1 mV above VDD/2 at the end of precharge counts as precharged} -body {
    retentionTime [retentionFlat xabove 0.601 0]
} -result 1000.000

test retention-12 {an x 1 mV below VDD/2 at the end of precharge is refused} -body {
    retentionTime [retentionFlat xbelow 0.599 0]
} -returnCodes error -match glob -result {retention: x of cell is at 0.599 V *not above VDD/2*}

test retention-13 {a Y 1 mV below VDD/2 at the end of precharge counts as precharged} -body {
    retentionTime [retentionFlat ybelow 1.2 0.599]
} -result 1000.000

test retention-14 {a Y 1 mV above VDD/2 at the end of precharge is refused} -body {
    retentionTime [retentionFlat yabove 1.2 0.601]
} -returnCodes error -match glob -result {retention: y of cell is at 0.601 V *not below VDD/2*}

# An x that never precharged, with Y rising after 5 us, is a trigger at once
proc retentionUnprecharged {name x} {
    set lines {}
    foreach {time y} {0 0 1.05e-9 0 5e-6 0 5.002e-6 1.2 1.0011e-3 1.2} {
        lappend lines [format " %.12e %.12e  %.12e %.12e " $time $x $time $y]
    }
    retentionWrite [file join $::retentionScratch $name] [join $lines \n]\n
}

test retention-16 {an x that never precharged, while Y rises, holds for no time} -body {
    retentionTime [retentionUnprecharged unprecharged 0.1]
} -result 0.000

test retention-17 {an x 1 mV below VDD/2 at the end of precharge, while Y rises, holds for no time} -body {
    retentionTime [retentionUnprecharged justbelow 0.599]
} -result 0.000

test retention-18 {an x 1 mV above VDD/2 at the end of precharge, while Y rises at 5 us, holds until Y rises} -body {
    # Y crosses 0.6 V at 5.001 us, 4.99995 us after precharge ends at 1.05 ns
    retentionTime [retentionUnprecharged justabove 0.601]
} -result 5.000

test retention-15 {a supply that is not a positive number is refused} -body {
    list [catch {::tewa::retention::times [retentionFile vdd 20e-6 50e-6] $::retentionNodes 1,2} message] $message \
        [catch {::tewa::retention::times [retentionFile vdd 20e-6 50e-6] $::retentionNodes 0} message] $message
} -result {1 {retention: supply '1,2' is not a positive number of volts} 1 {retention: supply '0' is not a positive number of volts}}

# Node table against the bench
test retention-table-1 {the node table names the columns of the bench's wrdata line, in order} -body {
    set deck [retentionRead [file join $::tewa::root bench retention.sp]]
    set lines [regexp -all -inline -line {^wrdata\s+retention\.dat\s+(.*)$} $deck]
    if {[llength $lines] != 2} {
        error "bench/retention.sp has [expr {[llength $lines] / 2}] wrdata lines for retention.dat, not one"
    }
    set columns [lmap vector [lindex $lines 1] {
        if {![regexp {^v\(([^()]+)\)$} $vector -> name]} {
            error "wrdata column '$vector' is not a node voltage"
        }
        set name
    }]
    expr {$columns eq [lmap node $::tewa::retention::nodes {lindex $node 1}] ? "match" : "bench $columns"}
} -result match

test retention-table-2 {every cell of the table has one falling and one rising node} -body {
    lmap cell [::tewa::retention::cells] {
        list $cell [lsort [lmap node $::tewa::retention::nodes {
            expr {[lindex $node 0] eq $cell ? [lindex $node 2] : [continue]}
        }]]
    }
} -result {{acla_dyn_x1 {fall rise}} {acla_dir_x1 {fall rise}} {prop_or_kp_x1 {fall rise}} {acla_dyn_x2 {fall rise}} {acla_ncb_pcb {fall rise}}}

test retention-table-3 {the bench instantiates exactly the library cells of the table, in order} -body {
    set deck [retentionRead [file join $::tewa::root bench retention.sp]]
    set instances [lmap {line cell} [regexp -all -inline -line {^X\S+\s.*\s(\S+)\s*$} $deck] {set cell}]
    expr {$instances eq [::tewa::retention::library_cells] ? "match" : "bench $instances"}
} -result match

test retention-cells-1 {the pair's figure stands for both its cells, and every other figure for its own cell} -body {
    list [::tewa::retention::cells] [::tewa::retention::library_cells]
} -result {{acla_dyn_x1 acla_dir_x1 prop_or_kp_x1 acla_dyn_x2 acla_ncb_pcb} {acla_dyn_x1 acla_dir_x1 prop_or_kp_x1 acla_dyn_x2 acla_ncb_x1 acla_pcb_x1}}

test retention-cells-2 {the pair's cells take the place of its figure, and table order is kept} -setup {
    set savedNodes $::tewa::retention::nodes
    set ::tewa::retention::nodes {{acla_dyn_x2 xdx2.x fall} {acla_ncb_pcb yn fall} {acla_dyn_x1 yd rise}
        {acla_ncb_pcb yp rise} {acla_dyn_x2 yd2 rise} {acla_dyn_x1 xdyn.x fall}}
} -body {
    list [::tewa::retention::cells] [::tewa::retention::library_cells]
} -cleanup {
    set ::tewa::retention::nodes $savedNodes
} -result {{acla_dyn_x2 acla_ncb_pcb acla_dyn_x1} {acla_dyn_x2 acla_ncb_x1 acla_pcb_x1 acla_dyn_x1}}

# Write the bench's columns: every falling node crosses 0.6 V downward and
# every rising node upward at its time (s), in the order of the node table
proc retentionBench {folder crossings} {
    set step 1e-7
    set times {0 1.05e-9 1.0011e-3}
    foreach cross $crossings {
        lappend times [expr {$cross - $step}] [expr {$cross + $step}]
    }
    set lines {}
    foreach time [lsort -real -unique $times] {
        set fields {}
        foreach node $::tewa::retention::nodes cross $crossings {
            set rise [expr {$time < $cross - $step ? 0.0 : ($time > $cross + $step ? 1.2 : 0.6 + 0.3 / $step * ($time - $cross))}]
            set value [expr {[lindex $node 2] eq "rise" ? $rise : 1.2 - $rise}]
            lappend fields [format "%.12e %.12e" $time $value]
        }
        lappend lines " [join $fields {  }] "
    }
    retentionWrite [file join $folder retention.dat] [join $lines \n]\n
}

# Run the post script as signoff does; give its exit status and output
proc retentionPost {folder {vdd 1.2}} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_DIR) $folder
    if {$vdd ne {}} {
        set ::env(SIGNOFF_VDD) $vdd
    }
    set status [catch {exec [info nameofexecutable] [file join $::tewa::root bench retention_post.tcl] 2>@1} output details]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set code 0
    if {$status} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set code [lindex $code 2]
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

set retentionCrossings {20e-6 30e-6 40e-6 50e-6 60e-6 70e-6 80e-6 90e-6 100e-6 110e-6}

test retention-post-1 {the post script prints the figure of every cell} -body {
    set folder [file join $retentionScratch post-1]
    retentionBench $folder $retentionCrossings
    retentionPost $folder
} -result {0 {acla_dyn_x1_us = 20
acla_dir_x1_us = 40
prop_or_kp_x1_us = 60
acla_dyn_x2_us = 80
acla_ncb_pcb_us = 100}}

# Give the pair's figure from the post script, with yn and yp crossing at given times (s)
proc retentionPair {name yn yp} {
    set folder [file join $::retentionScratch $name]
    retentionBench $folder [lreplace $::retentionCrossings end-1 end $yn $yp]
    lassign [retentionPost $folder] code output
    if {$code != 0 || ![regexp -line {^acla_ncb_pcb_us = (.*)$} $output -> figure]} {
        error "post script gave no figure for the pair: $output"
    }
    return $figure
}

test retention-pair-1 {yn of the n-type cell falling before yp rises sets the pair's figure} -body {
    retentionPair pair-1 30e-6 80e-6
} -result 30

test retention-pair-2 {yp of the p-type cell rising before yn falls sets the pair's figure} -body {
    retentionPair pair-2 90e-6 45e-6
} -result 45

test retention-post-2 {the post script fails on a waveform with a column missing} -body {
    set folder [file join $retentionScratch post-2]
    retentionBench $folder $retentionCrossings
    set lines [lmap line [split [string trim [retentionRead [file join $folder retention.dat]]] \n] {
        join [lrange $line 0 end-2]
    }]
    retentionWrite [file join $folder retention.dat] [join $lines \n]\n
    retentionPost $folder
} -match glob -result {1 {retention: wave read: */post-2/retention.dat line 1 has 18 columns, expected 20 for signals xdyn.x yd xdir.x yr xkp.nor pk xdx2.x yd2 yn yp}}

test retention-post-3 {the post script fails when x and Y of acla_dyn_x1 are exchanged, naming x} -body {
    set folder [file join $retentionScratch post-3]
    retentionBench $folder $retentionCrossings
    set lines [lmap line [split [string trim [retentionRead [file join $folder retention.dat]]] \n] {
        join [lreplace $line 1 3 [lindex $line 3] [lindex $line 2] [lindex $line 1]]
    }]
    retentionWrite [file join $folder retention.dat] [join $lines \n]\n
    retentionPost $folder
} -match glob -result {1 {retention: xdyn.x of acla_dyn_x1 is at 0 V at the end of precharge *, not above VDD/2 (0.6 V), so it never precharged or its edge is not fall}}

test retention-post-4 {the post script fails on a garbled number} -body {
    set folder [file join $retentionScratch post-4]
    retentionBench $folder $retentionCrossings
    set text [retentionRead [file join $folder retention.dat]]
    retentionWrite [file join $folder retention.dat] [regsub {1\.200000000000e\+00} $text {1.2000x0000000e+00}]
    retentionPost $folder
} -match glob -result {1 {retention: wave read: *line 1 has "1.2000x0000000e+00", which is not a finite number}}

test retention-post-5 {the post script fails without SIGNOFF_VDD} -body {
    set folder [file join $retentionScratch post-1]
    retentionPost $folder {}
} -result {1 {retention: SIGNOFF_VDD is not set}}

# Resistor of each stand-in node, in the order of the node table
set retentionResistors {r_dyn_x r_dyn_y r_dir_x r_dir_y r_kp_x r_kp_y r_dx2_x r_dx2_y r_ncb_y r_pcb_y}

# Run the bench on stand-in cells whose nodes cross VDD/2 at R C ln 2, and
# compare the post script and ngspice's own measure with that hand value.
# FALLS and RISES give the time of each figure's falling and rising node.
proc retentionStandIn {name falls rises} {
    set folder [file join $::retentionScratch $name]
    file mkdir $folder
    retentionWrite [file join $folder .spiceinit] "set num_threads=1\n"
    set capacitance 100e-12

    # Set each node's resistor for its crossing time
    if {[llength $::retentionResistors] != [llength $::tewa::retention::nodes]} {
        error "[llength $::retentionResistors] stand-in resistors for [llength $::tewa::retention::nodes] nodes"
    }
    set cells [::tewa::retention::cells]
    set parameters {}
    set hand {}
    foreach node $::tewa::retention::nodes resistor $::retentionResistors {
        lassign $node cell signal edge
        set time [lindex [expr {$edge eq "fall" ? $falls : $rises}] [lsearch -exact $cells $cell]]
        set resistance [format %.6g [expr {$time / ($capacitance * log(2))}]]
        lappend parameters $resistor=$resistance
        lappend hand [expr {$resistance * $capacitance * log(2)}]
    }

    # Make the deck from the bench, with a measure of every node after its tran line
    set bench [split [string trimright [retentionRead [file join $::tewa::root bench retention.sp]]] \n]
    set lines [list "* retention bench on stand-in cells" ".param vdd=1.2" ".param [join $parameters]" \
        ".include [file join $::retentionCases retention_standin.sp]"]
    set index 0
    set trans 0
    foreach line [lrange $bench 1 end] {
        lappend lines $line
        if {[string match {tran *} $line]} {
            incr trans
            foreach node $::tewa::retention::nodes {
                lassign $node cell signal edge
                lappend lines "meas tran node$index when v($signal)=0.6 $edge=1"
                incr index
            }
        }
    }
    if {$trans != 1} {
        error "bench/retention.sp has $trans tran lines, not one"
    }
    retentionWrite [file join $folder deck.sp] [join $lines \n]\n

    # Run ngspice in the run folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& ngspice.log} message]
    cd $here
    set log [retentionRead [file join $folder ngspice.log]]
    if {$status} {
        error "ngspice failed on $folder/deck.sp: $message"
    }
    set measured {}
    for {set index 0} {$index < [llength $::tewa::retention::nodes]} {incr index} {
        if {![regexp -line "^node$index\\s+=\\s+(\\S+)" $log -> time] || ![string is double -strict $time]} {
            error "ngspice printed no measure node$index (log $folder/ngspice.log)"
        }
        lappend measured [expr {$time - $::tewa::retention::start}]
    }
    lassign [retentionPost $folder] code output
    if {$code != 0} {
        error "post script failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+)_us = (\S+)$} $line -> cell value]} {
            error "post script printed '$line'"
        }
        dict set figures $cell [expr {$value * 1e-6}]
    }
    return [list $hand $measured $figures]
}

# List every node whose measure or post-script figure is more than 2 % from the hand value
proc retentionAgree {hand measured figures {nodes {}}} {
    set misses {}
    foreach node $::tewa::retention::nodes expected $hand time $measured {
        lassign $node cell signal
        if {abs($time - $expected) > 0.02 * $expected} {
            lappend misses "$signal meas $time s, hand $expected s"
        }
        if {$signal in $nodes && abs([dict get $figures $cell] - $expected) > 0.02 * $expected} {
            lappend misses "$signal post [dict get $figures $cell] s, hand $expected s"
        }
    }
    return $misses
}

test retention-standin-1 {on stand-in cells, post script, ngspice measure and R C ln 2 agree within 2 % on every node} -body {
    retentionNeedsTool ngspice
    set early {50e-6 150e-6 250e-6 100e-6 200e-6}
    set late {400e-6 550e-6 700e-6 475e-6 625e-6}
    set misses {}

    # Check the falling nodes through the post script, and then the rising ones
    lassign [retentionStandIn standin-x $early $late] hand measured figures
    lappend misses {*}[retentionAgree $hand $measured $figures {xdyn.x xdir.x xkp.nor xdx2.x yn}]
    lassign [retentionStandIn standin-y $late $early] hand measured figures
    lappend misses {*}[retentionAgree $hand $measured $figures {yd yr pk yd2 yp}]
    set misses
} -result {}

test retention-standin-2 {the stand-in cells have the ports of the schematic netlists} -body {
    set cells [::tewa::retention::library_cells]
    retentionNeeds {*}[lmap cell $cells {set cell build/xschem/$cell.spice}]
    set standIn [retentionRead [file join $retentionCases retention_standin.sp]]
    lmap cell $cells {
        regexp -line "^\\.subckt $cell (.*)$" [retentionRead [file join $::tewa::root build xschem $cell.spice]] -> drawn
        regexp -line "^\\.subckt $cell (.*)$" $standIn -> stand
        expr {[string trim $drawn] eq [string trim $stand] ? "$cell ok" : "$cell differs: $stand"}
    }
} -result {{acla_dyn_x1 ok} {acla_dir_x1 ok} {prop_or_kp_x1 ok} {acla_dyn_x2 ok} {acla_ncb_x1 ok} {acla_pcb_x1 ok}}

# Read one node's n and p diffusion from a built area report, to 4 places
proc retentionAreas {cell node} {
    retentionNeeds build/areas/$cell.areas
    foreach row [split [string trim [retentionRead [file join $::tewa::root build areas $cell.areas]]] \n] {
        if {[lindex $row 1] eq $node} {
            return [list [format %.4f [lindex $row 2]] [format %.4f [lindex $row 3]]]
        }
    }
    error "build/areas/$cell.areas has no node $node"
}

# Hand calculation from the drawn rectangles of acla_dyn_x1 (um). The n diffusion
# of Y lies between the gates of Mdis and Mxn and holds the contact of the second
# Mdis finger: x 5.42 to 5.65 over y 0.48 to 1.44, x 5.65 to 5.79 over 1.14 to 1.44,
# x 5.79 to 6.09 over 1.29 to 1.44 and x 5.65 to 5.72 over 0.48 to 0.72. Its p
# diffusion is three pieces of the strip at y 2.54 to 2.69, each with a finger at
# 2.39 to 2.54: x 4.01 to 4.38 with 4.01 to 4.31, x 5.08 to 5.52 with 5.15 to 5.45,
# and x 6.22 to 6.59 with 6.29 to 6.59.
test areas-1 {the n and p diffusion on Y of acla_dyn_x1 equal the drawn rectangles} -body {
    retentionAreas acla_dyn_x1 Y
} -result [list [format %.4f [expr {0.23 * 0.96 + 0.14 * 0.30 + 0.30 * 0.15 + 0.07 * 0.24}]] \
    [format %.4f [expr {(0.37 + 0.30) * 0.15 + (0.44 + 0.30) * 0.15 + (0.37 + 0.30) * 0.15}]]]

# The n diffusion of x is three pieces of the strip at y 1.29 to 1.44, each with a
# finger at 1.14 to 1.29: x 1.50 to 1.87 with 1.50 to 1.80, x 2.57 to 3.01 with
# 2.64 to 2.94, and x 3.71 to 4.15 with 3.78 to 4.08. Its p diffusion is the block
# at x 1.38 to 2.05 over y 2.39 to 2.69 with x 2.05 to 2.42 over 2.54 to 2.69 and
# 2.05 to 2.35 over 2.39 to 2.54, and x 3.43 to 3.80 over 2.54 to 2.69 with 3.50
# to 3.80 over 2.39 to 2.54.
test areas-2 {the n and p diffusion on x of acla_dyn_x1 equal the drawn rectangles} -body {
    retentionAreas acla_dyn_x1 x
} -result [list [format %.4f [expr {(0.37 + 0.30) * 0.15 + (0.44 + 0.30) * 0.15 + (0.44 + 0.30) * 0.15}]] \
    [format %.4f [expr {0.67 * 0.30 + (0.37 + 0.30) * 0.15 + (0.37 + 0.30) * 0.15}]]]

# Ports of an instance line of the retention bench, by the cell's port order
proc retentionPorts {cell} {
    retentionNeeds build/xschem/$cell.spice
    set text [retentionRead [file join $::tewa::root bench retention.sp]]
    set netlist [retentionRead [file join $::tewa::root build xschem $cell.spice]]
    if {![regexp -line "^\\.subckt $cell (.*)$" $netlist -> names]} {
        error "build/xschem/$cell.spice has no .subckt line for $cell"
    }
    if {![regexp -line "^X\\S+ (.*) $cell$" $text -> nets]} {
        error "bench/retention.sp has no instance of $cell"
    }
    set ports [dict create]
    foreach name $names net $nets {
        dict set ports $name $net
    }
    return $ports
}

test retention-state-1 {acla_dyn_x1 waits with every neighbour input on its own Y, not at 0 V} -body {
    set ports [retentionPorts acla_dyn_x1]
    list [lsort -unique [lmap name {YN YE YW YS Y} {dict get $ports $name}]] [dict get $ports M] [dict get $ports U]
} -result {YD 0 U}

test retention-state-2 {acla_dir_x1 waits with its enables on and its neighbour inputs on its own Y} -body {
    set ports [retentionPorts acla_dir_x1]
    list [lsort -unique [lmap name {YN YE YW YS Y} {dict get $ports $name}]] \
        [lsort -unique [lmap name {CN CE CW CS} {dict get $ports $name}]] [dict get $ports M]
} -result {YR VDD 0}

test retention-state-3 {prop_or_kp_x1 waits with every neighbour input on its own P} -body {
    set ports [retentionPorts prop_or_kp_x1]
    list [lsort -unique [lmap name {PN PE PW PS P} {dict get $ports $name}]] [dict get $ports M]
} -result {PK 0}

test retention-state-4 {acla_dyn_x2 waits with every neighbour input on its own Y, not at 0 V} -body {
    set ports [retentionPorts acla_dyn_x2]
    list [lsort -unique [lmap name {YN YE YW YS Y} {dict get $ports $name}]] [dict get $ports M] [dict get $ports U]
} -result {YD2 0 U}

test retention-state-5 {each cell of the pair waits with its neighbour inputs on the other's Y, and U on and M off} -body {
    lmap cell {acla_ncb_x1 acla_pcb_x1} {
        set ports [retentionPorts $cell]
        list [lsort -unique [lmap name {YN YE YW YS} {dict get $ports $name}]] [dict get $ports Y] \
            [dict get $ports M] [dict get $ports U]
    }
} -result {{YP YN 0 U} {YN YP VDD UN}}

source [file join $::tewa::root tcl retain.tcl]

test retain-1 {the figures of every drawn cell are read from the bench output} -body {
    set file [retentionWrite [file join $retentionScratch post.log] \
        "acla_dyn_x1_us = 0.5264\nacla_dir_x1_us = 0.2727\nprop_or_kp_x1_us = 1000\nacla_dyn_x2_us = 0.6012\nacla_ncb_pcb_us = 2.315\n"]
    ::tewa::retain::figures $file
} -result {acla_dyn_x1 0.5264 acla_dir_x1 0.2727 prop_or_kp_x1 1000 acla_dyn_x2 0.6012 acla_ncb_pcb 2.315}

test retain-2 {a bench output without a cell's figure is refused, naming the file} -body {
    set file [retentionWrite [file join $retentionScratch short.log] "acla_dyn_x1_us = 0.5264\nprop_or_kp_x1_us = 1000\nacla_dyn_x2_us = 0.6012\nacla_ncb_pcb_us = 2.315\n"]
    ::tewa::retain::figures $file
} -returnCodes error -match glob -result {retain: */short.log has no figure for acla_dir_x1}

test retain-3 {a run folder named with a decimal temperature is found, and a missing one refused} -body {
    set runs [file join $retentionScratch runs]
    file mkdir [file join $runs tt_temp_-40.0] [file join $runs tt_temp_27.0]
    list [file tail [::tewa::retain::run_folder $runs tt -40]] \
        [catch {::tewa::retain::run_folder $runs tt 125} message] $message
} -result [list tt_temp_-40.0 1 "retain: signoff left no run of tt at 125 C under [file join $retentionScratch runs]"]

test retain-4 {a figure of nan is refused, naming the file} -body {
    set file [retentionWrite [file join $retentionScratch nan.log] \
        "acla_dyn_x1_us = nan\nacla_dir_x1_us = 0.2727\nprop_or_kp_x1_us = 1000\nacla_dyn_x2_us = 0.6012\nacla_ncb_pcb_us = 2.315\n"]
    ::tewa::retain::figures $file
} -returnCodes error -match glob -result {retain: */nan.log has 'nan' for acla_dyn_x1, which is not a retention time in us}

test retain-5 {a figure of inf is refused, naming the file} -body {
    set file [retentionWrite [file join $retentionScratch inf.log] \
        "acla_dyn_x1_us = 0.5264\nacla_dir_x1_us = 0.2727\nprop_or_kp_x1_us = inf\nacla_dyn_x2_us = 0.6012\nacla_ncb_pcb_us = 2.315\n"]
    ::tewa::retain::figures $file
} -returnCodes error -match glob -result {retain: */inf.log has 'inf' for prop_or_kp_x1, which is not a retention time in us}

test retain-6 {a missing bench output is refused, naming the file} -body {
    ::tewa::retain::figures [file join $retentionScratch nowhere post.log]
} -returnCodes error -match glob -result {retain: no bench output */nowhere/post.log}

test retain-7 {a bench output with two figures for one cell is refused} -body {
    set file [retentionWrite [file join $retentionScratch twice.log] \
        "acla_dyn_x1_us = 0.5264\nacla_dir_x1_us = 0.2727\nprop_or_kp_x1_us = 1000\nacla_dyn_x2_us = 0.6012\nacla_ncb_pcb_us = 2.315\nacla_dyn_x1_us = 3\n"]
    ::tewa::retain::figures $file
} -returnCodes error -match glob -result {retain: */twice.log has more than one figure for acla_dyn_x1}

test retain-8 {a bench output with figures of the pair's cells but none of the pair is refused} -body {
    set file [retentionWrite [file join $retentionScratch cells.log] \
        "acla_dyn_x1_us = 0.5264\nacla_dir_x1_us = 0.2727\nprop_or_kp_x1_us = 1000\nacla_dyn_x2_us = 0.6012\nacla_ncb_x1_us = 2.315\nacla_pcb_x1_us = 4.1\n"]
    ::tewa::retain::figures $file
} -returnCodes error -match glob -result {retain: */cells.log has no figure for acla_ncb_pcb}

# Judge a sample of signoff's output; its first line gives the exit status
proc retentionSignoff {name} {
    set text [retentionRead [file join $::retentionCases $name]]
    set lines [split $text \n]
    if {![regexp {exit status ([0-9]+)} [lindex $lines 0] -> code]} {
        error "$name does not give the exit status in its first line"
    }
    ::tewa::retain::signoff_check $code [join [lrange $lines 1 end] \n]
}

test retain-signoff-1 {an exit of 1 for the rows of cells that are not drawn yet is accepted} -body {
    retentionSignoff retention_signoff_undrawn.txt
} -result {}

test retain-signoff-2 {an exit of 1 for a drawn cell that misses its limit is accepted, for the table to judge} -body {
    retentionSignoff retention_signoff_missed.txt
} -result {}

test retain-signoff-3 {a failed post script is refused with signoff's line} -body {
    retentionSignoff retention_signoff_post.txt
} -returnCodes error -result {signoff sim exited with 1: retention tt temp=27.0: the post of bench retention exited with 1: retention: probe failure; see build/signoff/retention_probe.sim.retention/spec/retention/tt_temp_27.0/post.log}

test retain-signoff-4 {an exit of 2 is refused with signoff's error} -body {
    retentionSignoff retention_signoff_error.txt
} -returnCodes error -result {signoff sim exited with 2: SIGNOFF ERROR: there is no corner nokit; there are tt, ss, ff, sf, fs}

test retain-signoff-5 {an exit of 1 with every row met is refused} -body {
    ::tewa::retain::signoff_check 1 "retention tt temp=27.0: acla_dyn_x1_us=31.44\nrow retention_acla_dyn_x1, met: 31.44 us (at least 10) at tt temp=27.0\n"
} -returnCodes error -result {signoff sim exited with 1, and no row of its output says why}

test retain-signoff-6 {a drawn cell without a value is refused, even where the cause is a missing line} -body {
    set text [retentionRead [file join $retentionCases retention_signoff_undrawn.txt]]
    ::tewa::retain::signoff_check 1 [string map {acla_sync_x1 acla_dyn_x1} [join [lrange [split $text \n] 1 end] \n]]
} -returnCodes error -match glob -result {signoff sim exited with 1: row retention_acla_dyn_x1, not measured: *}

test retain-signoff-8 {the pair's figure without a value is refused, since the bench holds the pair} -body {
    set text [retentionRead [file join $retentionCases retention_signoff_undrawn.txt]]
    ::tewa::retain::signoff_check 1 [string map {acla_sync_x1 acla_ncb_pcb} [join [lrange [split $text \n] 1 end] \n]]
} -returnCodes error -match glob -result {signoff sim exited with 1: row retention_acla_ncb_pcb, not measured: *}

test retain-signoff-7 {an exit of 0 is accepted} -body {
    ::tewa::retain::signoff_check 0 {}
} -result {}

test retain-netlist-1 {a cell without its schematic netlist stops the run before signoff} -body {
    set root [file join $retentionScratch project]
    file mkdir [file join $root build xschem] [file join $root build extracted]
    ::tewa::retain::netlists $root {acla_dyn_x1}
} -returnCodes error -result {no schematic netlist build/xschem/acla_dyn_x1.spice; run tewa build acla_dyn_x1}

test retain-netlist-2 {a cell without its extracted netlist stops the run before signoff} -body {
    set root [file join $retentionScratch project]
    retentionWrite [file join $root build xschem acla_dyn_x1.spice] "* netlist\n"
    ::tewa::retain::netlists $root {acla_dyn_x1}
} -returnCodes error -result {no extracted netlist build/extracted/acla_dyn_x1.spice; run tewa build acla_dyn_x1}

test retain-netlist-3 {a cell with both netlists passes} -body {
    set root [file join $retentionScratch project]
    retentionWrite [file join $root build extracted acla_dyn_x1.spice] "* netlist\n"
    ::tewa::retain::netlists $root {acla_dyn_x1}
} -result {}

test retain-netlist-4 {the run checks both cells of the pair, naming the one without a netlist} -body {
    set root [file join $retentionScratch project-pair]
    foreach cell [::tewa::retention::library_cells] {
        foreach folder {xschem extracted} {
            if {"$folder/$cell" ne "xschem/acla_pcb_x1"} {
                retentionWrite [file join $root build $folder $cell.spice] "* netlist\n"
            }
        }
    }
    ::tewa::retain::netlists $root [::tewa::retention::library_cells]
} -returnCodes error -result {no schematic netlist build/xschem/acla_pcb_x1.spice; run tewa build acla_pcb_x1}

# Limits of the specification
set retentionLimits [file join $retentionCases retention_limits.toml]

test retain-limits-1 {each cell gets the least value of the rows that apply at its temperature} -body {
    set rules [::tewa::retain::limits $retentionLimits]
    list [::tewa::retain::limit $rules acla_dyn_x1 tt 27] [::tewa::retain::limit $rules acla_dyn_x1 ss -40.0] \
        [::tewa::retain::limit $rules acla_dir_x1 tt 125] [::tewa::retain::limit $rules prop_or_kp_x1 ff 125] \
        [::tewa::retain::limit $rules acla_dyn_x2 ss -40] [::tewa::retain::limit $rules acla_ncb_pcb tt 27]
} -result {10 10 10 10 10 15}

test retain-limits-2 {the 150 C row applies at 150 C only} -body {
    set rules [::tewa::retain::limits $retentionLimits]
    list [::tewa::retain::limit $rules acla_dyn_x1 tt 150] [::tewa::retain::limit $rules acla_dyn_x1 tt 125] \
        [::tewa::retain::limit $rules acla_dir_x1 tt 150] [::tewa::retain::limit $rules acla_dyn_x1 tt 100]
} -result {12 10 {} {}}

test retain-limits-3 {a row with corners applies at those corners only, and the stricter row wins there} -body {
    set rules [::tewa::retain::limits $retentionLimits]
    list [::tewa::retain::limit $rules acla_dir_x1 ss 125] [::tewa::retain::limit $rules acla_dir_x1 tt 125]
} -result {20.5 10}

test retain-limits-4 {of two rows with unequal least values, the greater applies, in either order} -body {
    set low [dict create row low cell c min 10 temps {27} corners {}]
    set high [dict create row high cell c min 12.5 temps {27 125} corners {}]
    list [::tewa::retain::limit [list $low $high] c tt 27] [::tewa::retain::limit [list $high $low] c tt 27]
} -result {12.5 12.5}

test retain-limits-5 {a garbled value in a row is refused, naming the file and line} -body {
    set text [retentionRead $retentionLimits]
    set file [retentionWrite [file join $retentionScratch garbled.toml] [regsub {min = 12\n} $text "min = 1O\n"]]
    ::tewa::retain::limits $file
} -returnCodes error -match glob -result {retain: */garbled.toml:22: cannot read the value '1O'}

test retain-limits-6 {a retention row without min is refused} -body {
    set text [retentionRead $retentionLimits]
    set file [retentionWrite [file join $retentionScratch nomin.toml] [regsub {min = 12\n} $text {}]]
    ::tewa::retain::limits $file
} -returnCodes error -match glob -result {retain: */nomin.toml:19: row 'retention_150_acla_dyn_x1' has no min}

test retain-limits-7 {an unterminated array is refused} -body {
    set text [retentionRead $retentionLimits]
    set file [retentionWrite [file join $retentionScratch open.toml] [regsub {\[150\]} $text {[150}]]
    ::tewa::retain::limits $file
} -returnCodes error -match glob -result {retain: */open.toml:24: expected , or ] in an array}

test retain-limits-8 {a missing specification is refused} -body {
    ::tewa::retain::limits [file join $retentionScratch none.toml]
} -returnCodes error -match glob -result {retain: cannot read the specification */none.toml}

test retain-limits-9 {a min given as text is refused} -body {
    set text [retentionRead $retentionLimits]
    set file [retentionWrite [file join $retentionScratch text.toml] [regsub {min = 12\n} $text "min = \"12\"\n"]]
    ::tewa::retain::limits $file
} -returnCodes error -match glob -result {retain: */text.toml:19: row retention_150_acla_dyn_x1 has a min that is not a number}

test retain-limits-10 {the specification's own file is read, with a limit for every cell at 27 C} -body {
    set rules [::tewa::retain::limits [file join $::tewa::root signoff tewa.limits.toml]]
    lmap cell [::tewa::retention::cells] {expr {[::tewa::retain::limit $rules $cell tt 27] ne {}}}
} -result {1 1 1 1 1}

test retain-verdict-1 {a figure equal to its limit passes, one just below fails, and one without a limit says so} -body {
    list [::tewa::retain::verdict 10 10] [::tewa::retain::verdict 9.999 10] [::tewa::retain::verdict 10.001 10] \
        [::tewa::retain::verdict 5 {}]
} -result {pass FAIL pass {no limit at this temperature}}

# Plots and the table of kept runs
test retain-plot-1 {the plot covers the data, draws VDD/2 and follows the node table} -body {
    set script [::tewa::retain::plot_script run/tt_27.dat run/retention_tt_27.png tt 27 1.2]
    list [regexp -line {^set yrange} $script] [regexp -line {^set autoscale y$} $script] \
        [regexp -all {'tt_27.dat' using 1:} $script] [regexp {using 1:4 with lines title 'acla_dyn_x1 yd'} $script] \
        [regexp {0.6 with lines dashtype 2 linecolor 'black' title 'VDD/2'} $script] \
        [regexp {using 1:18 with lines title 'acla_ncb_pcb yn', '[^']*' using 1:20 with lines title 'acla_ncb_pcb yp'} $script]
} -result {0 1 10 1 1 1}

# Make a run folder as tewa retain leaves it before finishing
proc retentionRun {folder command runs} {
    file delete -force $folder
    file mkdir [file join $folder figures]
    foreach run $runs {
        lassign $run corner temp dyn dir kp dyn2 pair
        ::tewa::retain::write_figures [file join $folder figures ${corner}_$temp.txt] $corner $temp 1.2 $command \
            [dict create acla_dyn_x1 $dyn acla_dir_x1 $dir prop_or_kp_x1 $kp acla_dyn_x2 $dyn2 acla_ncb_pcb $pair]
        retentionBench [file join $folder ${corner}_$temp] $::retentionCrossings
        file rename [file join $folder ${corner}_$temp retention.dat] [file join $folder ${corner}_$temp.dat]
        file delete -force [file join $folder ${corner}_$temp]
    }
}

# Run with a stand-in gnuplot that writes MARK into the file named by set output,
# or with none at all
proc retentionWithPlotter {plotter script {mark plot}} {
    set ::env(RETENTION_PLOT) $mark
    set bin [file join $::retentionScratch bin-$plotter]
    file mkdir $bin
    if {$plotter eq "stub"} {
        retentionWrite [file join $bin gnuplot] \
            "#!/bin/sh\nout=\$(sed -n \"s/^set output '\\(.*\\)'\$/\\1/p\" \"\$1\")\necho \"\$RETENTION_PLOT\" > \"\$out\"\n"
        file attributes [file join $bin gnuplot] -permissions 0755
    }
    set saved $::env(PATH)
    set ::env(PATH) [expr {$plotter eq "stub" ? "$bin:$saved" : $bin}]
    set status [catch {uplevel 1 $script} result details]
    set ::env(PATH) $saved
    return -options $details $result
}

test retain-finish-1 {a partial run replaces only its own rows and plots} -body {
    set rules [::tewa::retain::limits $retentionLimits]
    set out [file join $retentionScratch retain]
    file delete -force $out
    set work [file join $retentionScratch work]
    retentionRun $work {tewa retain -corners {tt ss}} {{tt 27 31.4 29.7 1000 33.1 48.2} {ss 125 6.36 5.77 1000 5.92 16.4}}
    set first [retentionWithPlotter stub {catch {::tewa::retain::finish $work $out $rules {tewa retain -corners {tt ss}}}} first]
    retentionRun $work {tewa retain -corners tt -temps 27} {{tt 27 35.0 30.1 1000 36.2 50.3}}
    set again [retentionWithPlotter stub {catch {::tewa::retain::finish $work $out $rules {tewa retain -corners tt -temps 27}}} second]
    list $first $again [file exists $work] [lsort [glob -tails -directory $out *]] \
        [string trim [retentionRead [file join $out retention_ss_125.png]]] \
        [string trim [retentionRead [file join $out retention_tt_27.png]]] \
        [join [lrange [split [retentionRead [file join $out retention.md]] \n] 4 end] \n]
} -result {1 1 0 {figures retention.md retention_ss_125.png retention_tt_27.png} first second {Written by `tewa retain -corners tt -temps 27`.

Rows of other corners and temperatures are kept from earlier runs:

- ss at 125 C, by `tewa retain -corners {tt ss}`

| corner | temperature (C) | cell | retention (us) | limit (us) | verdict |
|---|---|---|---|---|---|
| tt | 27 | acla_dyn_x1 | 35.0 | at least 10 | pass |
| tt | 27 | acla_dir_x1 | 30.1 | at least 10 | pass |
| tt | 27 | prop_or_kp_x1 | 1000 | at least 10 | pass |
| tt | 27 | acla_dyn_x2 | 36.2 | at least 10 | pass |
| tt | 27 | acla_ncb_pcb | 50.3 | at least 15 | pass |
| ss | 125 | acla_dyn_x1 | 6.36 | at least 10 | FAIL |
| ss | 125 | acla_dir_x1 | 5.77 | at least 20.5 | FAIL |
| ss | 125 | prop_or_kp_x1 | 1000 | at least 10 | pass |
| ss | 125 | acla_dyn_x2 | 5.92 | at least 10 | FAIL |
| ss | 125 | acla_ncb_pcb | 16.4 | at least 15 | pass |
}}

test retain-finish-2 {every figure that misses its limit is named after the table is written} -body {
    set rules [::tewa::retain::limits $retentionLimits]
    set out [file join $retentionScratch retain-2]
    file delete -force $out
    set work [file join $retentionScratch work]
    retentionRun $work {tewa retain} {{tt 125 0.526 0.273 1000 12.5 3.1} {tt 150 20 30 1000 25 40}}
    list [catch {retentionWithPlotter stub {::tewa::retain::finish $work $out $rules {tewa retain}}} message] $message \
        [llength [regexp -all -inline {no limit at this temperature} [retentionRead [file join $out retention.md]]]]
} -result {1 {retain: retention below the limit: acla_dyn_x1 at tt 125 C (0.526 us, limit 10 us), acla_dir_x1 at tt 125 C (0.273 us, limit 10 us), acla_ncb_pcb at tt 125 C (3.1 us, limit 15 us)} 4}

test retain-finish-3 {a failed plot keeps the table, removes the stale plot of its run and is reported} -body {
    set rules [::tewa::retain::limits $retentionLimits]
    set out [file join $retentionScratch retain-3]
    file delete -force $out
    set work [file join $retentionScratch work]
    retentionRun $work {tewa retain -temps 27} {{tt 27 31.4 29.7 1000 33.1 48.2}}
    retentionWithPlotter stub {::tewa::retain::finish $work $out $rules {tewa retain -temps 27}}
    retentionRun $work {tewa retain -temps 27} {{tt 27 32.0 29.7 1000 33.1 48.2}}
    list [catch {retentionWithPlotter none {::tewa::retain::finish $work $out $rules {tewa retain -temps 27}}} message] \
        [string match {retain: no plot made: gnuplot failed on */retention_tt_27.gp: couldn't execute "gnuplot"*} $message] \
        [lsort [glob -tails -directory $out *]] [regexp {\| tt \| 27 \| acla_dyn_x1 \| 32.0 \|} [retentionRead [file join $out retention.md]]]
} -result {1 1 {figures retention.md} 1}

test retain-finish-4 {a kept figure file that is garbled stops the table, naming the file} -body {
    set rules [::tewa::retain::limits $retentionLimits]
    set out [file join $retentionScratch retain-4]
    file delete -force $out
    retentionWrite [file join $out figures ff_27.txt] "corner = ff\ntemp = 27\nvdd = 1.32\ncommand = tewa retain\nacla_dyn_x1_us = nan\n"
    set work [file join $retentionScratch work]
    retentionRun $work {tewa retain -temps 27} {{tt 27 31.4 29.7 1000 33.1 48.2}}
    retentionWithPlotter stub {::tewa::retain::finish $work $out $rules {tewa retain -temps 27}}
} -returnCodes error -match glob -result {retain: */retain-4/figures/ff_27.txt:5 has 'nan' for acla_dyn_x1, which is not a number}

# Options as Magic's prompt and a shell pass them
proc retentionOptions {args} {
    set options [::tewa::retain::options $args]
    list [dict get $options corners] [dict get $options temps] [dict get $options command]
}

test retain-options-1 {the brace form of Magic's prompt is read} -body {
    retentionOptions -temps {-40 27 125} -corners {tt ss}
} -result {{tt ss} {-40 27 125} {tewa retain -corners {tt ss} -temps {-40 27 125}}}

test retain-options-2 {a shell's braced form is read} -body {
    retentionOptions -temps "{-40 27 125}" -corners "{tt ss}"
} -result {{tt ss} {-40 27 125} {tewa retain -corners {tt ss} -temps {-40 27 125}}}

test retain-options-3 {a shell's quoted form is read} -body {
    retentionOptions -temps "-40 27 125" -corners "tt ss"
} -result {{tt ss} {-40 27 125} {tewa retain -corners {tt ss} -temps {-40 27 125}}}

test retain-options-4 {one temperature and one corner are read, and the defaults apply without options} -body {
    list [retentionOptions -corners tt -temps 27] [retentionOptions]
} -result {{tt 27 {tewa retain -corners tt -temps 27}} {{tt ss ff sf fs} {-40 27 125} {tewa retain}}}

test retain-options-5 {an empty temperature list is refused} -body {
    list [catch {retentionOptions -temps "{}"} first] $first [catch {retentionOptions -temps {}} second] $second
} -match glob -result {1 {no temperature given; usage: *} 1 {no temperature given; usage: *}}

test retain-options-6 {an empty corner list is refused} -body {
    list [catch {retentionOptions -corners "{}"} first] $first [catch {retentionOptions -corners {}} second] $second
} -match glob -result {1 {no corner given; usage: *} 1 {no corner given; usage: *}}

test retain-options-7 {an unquoted temperature list from a shell gets the way to quote it} -body {
    retentionOptions -temps -40 27 125 -corners tt
} -returnCodes error -result {-temps takes one list; from a shell, quote it: -temps '-40 27 125'}

test retain-options-8 {an unquoted corner list from a shell gets the way to quote it} -body {
    retentionOptions -corners tt ss
} -returnCodes error -result {-corners takes one list; from a shell, quote it: -corners 'tt ss'}

test retain-options-9 {a bad temperature, an unknown corner and an unknown option are refused} -body {
    list [catch {retentionOptions -temps {27 hot}} message] $message \
        [catch {retentionOptions -temps 176} message] $message \
        [catch {retentionOptions -corners nokit} message] $message \
        [catch {retentionOptions -temp 27} message] $message
} -match glob -result {1 {bad temperature 'hot' (a number of degrees C from -55 to 175)} 1 {bad temperature '176' *} 1 {unknown corner 'nokit'*} 1 {unknown option '-temp'; usage: *}}

test retain-options-10 {a temperature at each end of its range is read, and one given twice refused} -body {
    list [lindex [retentionOptions -temps {-55 175}] 1] [catch {retentionOptions -temps {-55.5}} message] \
        [catch {retentionOptions -temps {27 27.0}} message] $message
} -result {{-55 175} 1 1 {temperature 27 is given twice}}

test retain-options-11 {an option without its list is refused} -body {
    list [catch {retentionOptions -temps} message] $message [catch {retentionOptions -temps -corners tt} message] $message
} -match glob -result {1 {-temps needs a list; usage: *} 1 {-temps needs a list; usage: *}}

file delete -force $retentionScratch
cleanupTests
