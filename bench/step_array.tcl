# Step delay along a row of the extracted acla_array16

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::tewa::root arrays schematic.tcl]
foreach part {common waveform step arraysim} {
    source [file join $::tewa::root tcl $part.tcl]
}

namespace eval ::tewa::steparray {
    variable size 16

    # An unturned row in the middle, so that the rows above and below load each Y as in a large array
    variable row 8
}

# Node of each array port: the row's U and the first cell's M are driven, every other U and M is low
proc ::tewa::steparray::nodes {} {
    variable size
    variable row
    set nodes {}
    foreach port [::tewa::arrays::spice_ports $size] {
        if {![regexp {^([UMY])_([0-9]+)$} $port -> name pixel]} {
            lappend nodes [dict get {DIS DIS PRE_N PRE_N VDD VDD VSS 0} $port]
            continue
        }
        set inRow [expr {$pixel / $size == $row}]
        switch -- $name {
            U { lappend nodes [expr {$inRow ? "U" : "0"}] }
            M { lappend nodes [expr {$pixel == $row * $size ? "M" : "0"}] }
            Y { lappend nodes [expr {$inRow ? "y[expr {$pixel % $size}]" : "yo$pixel"}] }
        }
    }
    return $nodes
}

# The deck includes signoff's header and netlist. A deck bench would get a line of spare
# parameters from signoff, under which ngspice renames the VDD node inside a subcircuit
# of some 200 ports or more to {vdd}, so the array's pmos bulks float; a command bench's
# header has no such line.
proc ::tewa::steparray::deck {header netlist vdd} {
    variable size
    variable row
    set lines [list \
        "* Step delay along row $row of the extracted acla_array$size" \
        ".include $header" \
        ".include $netlist" \
        "* the options of the array runs of tewa wave, without which a run takes nine minutes" \
        ".option $::tewa::arraysim::options abstol=[expr {1e-9 * $vdd}]" \
        "VVDD VDD 0 {vdd}" {} \
        "* precharge until 1 ns, U of the row at 1.2 ns, the marker of its first cell at 2 ns" \
        "VDIS DIS 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)" \
        "VPRE_N PRE_N 0 PWL(0 0 1n 0 1.05n {vdd})" \
        "VU U 0 PWL(0 0 1.2n 0 1.25n {vdd})" \
        "VM M 0 PWL(0 0 2n 0 2.05n {vdd})" {} \
        "* every other pixel has U low and never fires, and loads the row's Y through its inputs"]
    set line "XA"
    foreach node [nodes] {
        if {[string length $line] + [string length $node] > 100} {
            lappend lines $line
            set line +
        }
        append line " $node"
    }
    lappend lines "$line acla_array$size" {} \
        ".control" \
        "set numdgt=8" \
        "tran 5p 12n 0 20p" \
        "* keep these columns in the order of the step table" \
        "wrdata [file join $::env(SIGNOFF_DIR) step.dat] v(y2) v(y6) v(y15)" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# Write the deck, run it and print the step and whether the wave reached the row's end
proc ::tewa::steparray::run {} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            return -code error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set deck [file join $folder step_array.sp]
    set handle [open $deck w]
    puts -nonewline $handle [deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD)]
    close $handle
    puts stderr "step_array: running row 8 of acla_array16 in ngspice"
    set log [file join $folder step_array.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        return -code error "ngspice failed on $deck (log $log): $message"
    }
    return [::tewa::step::figures [file join $folder step.dat] $::env(SIGNOFF_VDD) \
        {{row 2 y2} {row 6 y6} {row 15 y15}} {row cardinal_ps}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::tewa::steparray::run} figures]} {
        puts stderr "step_array: [regsub {^step: } $figures {}]"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
