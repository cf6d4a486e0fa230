# Characterisation in one ngspice session

namespace eval ::tewa::char {
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # Phase times (ns) ahead of the measured edge, and the ramp of the phase
    # changes; a cell may set its own
    variable phase_defaults {precharge_end 0.5 side_time 1.0 edge_time 2.0 step 0.02}
    variable precharge_end 0.5
    variable side_time 1.0
    variable edge_time 2.0
    variable step 0.02
}

# Set the phase times of a cell from its set-up over the defaults
proc ::tewa::char::phases {setup} {
    variable phase_defaults
    set phases $phase_defaults
    if {[dict exists $setup phases]} {
        dict for {name value} [dict get $setup phases] {
            if {![dict exists $phase_defaults $name]} {
                return -code error "unknown phase '$name' in the set-up (phases: [join [dict keys $phase_defaults] {, }])"
            }
            if {![string is double -strict $value] || $value <= 0} {
                return -code error "phase $name must be a positive number of ns, not '$value'"
            }
            dict set phases $name $value
        }
    }
    lassign [lmap name {precharge_end side_time edge_time step} {dict get $phases $name}] end side edge ramp
    if {!($end + $ramp < $side && $side + $ramp < $edge)} {
        return -code error "phases must run precharge_end < side_time < edge_time, each a step apart, not $end, $side, $edge with a step of $ramp"
    }
    dict for {name value} $phases {
        variable $name $value
    }
    return $phases
}

proc ::tewa::char::run {args} {
    set usage "usage: tewa char CELL -corner CORNER ?-temp T? ?-out FOLDER?"
    if {[llength $args] < 1} {
        return -code error $usage
    }
    set args [lassign $args cell]
    set options [::tewa::options $usage {-corner {} -temp {} -out build/lib} $args]
    ::tewa::cell_check $cell
    set cornerName [dict get $options -corner]
    if {$cornerName eq {}} {
        return -code error "no corner given; $usage"
    }
    set corner [::tewa::corner $cornerName]
    set temp [dict get $options -temp]
    if {$temp eq {}} {
        set temp [dict get $corner temp]
    }
    if {![string is double -strict $temp] || $temp < -55 || $temp > 175} {
        return -code error "bad temperature '$temp' (a number of degrees C from -55 to 175)"
    }
    set temp [temperature $temp]
    set netlist [::tewa::path build extracted $cell.spice]
    if {![file exists $netlist]} {
        return -code error "no extracted netlist build/extracted/$cell.spice; run tewa build $cell first"
    }
    set setup [setup $cell]
    phases $setup
    set started [::tewa::now_ms]

    # A temperature other than the corner's gets its own folder
    set out [dict get $options -out]
    if {[file pathtype $out] ne "absolute"} {
        set out [::tewa::path $out]
    }
    set place [corner_folder $cornerName $corner $temp]
    set lib [file join $out $place $cell.lib]
    if {$place ne $cornerName} {
        ::tewa::say "$temp C is not the $cornerName corner's [dict get $corner temp] C, so the Liberty goes to [::tewa::shown [file dirname $lib]]"
    }

    # Write and run the deck
    set folder [::tewa::run_folder char-$cell-$place]
    ::tewa::say "characterising $cell at $cornerName, [dict get $corner vdd] V, $temp C in [::tewa::shown $folder]"
    set plan [deck $cell $setup $corner $temp $netlist $folder]
    simulate $folder "$cell at $place"

    # Measure and write Liberty
    if {[catch {measure $cell $setup $corner $temp $plan $folder} library]} {
        return -code error "$library\n(the waveforms and ngspice.log are kept in [::tewa::shown $folder])"
    }
    set name [string map {- m . p} tewa_${cornerName}_[dict get $corner vdd]V_${temp}C_$cell]
    dict set library name $name
    ::tewa::liberty::write [file join $folder $cell.lib] $library
    ::tewa::publish [file join $folder $cell.lib] $lib
    set seconds [expr {([::tewa::now_ms] - $started) / 1000.0}]
    ::tewa::say [format "characterised %s at %s in %.1f s" $cell $place $seconds]
    file delete -force $folder
    return $seconds
}

# Write a temperature without a trailing .0, so that 27 and 27.0 name one folder
proc ::tewa::char::temperature {temp} {
    if {$temp == round($temp)} {
        return [format %d [expr {round($temp)}]]
    }
    return [format %g $temp]
}

# Folder of a corner's Liberty: the corner's name at its own temperature, else NAME_TC
proc ::tewa::char::corner_folder {cornerName corner temp} {
    if {$temp == [dict get $corner temp]} {
        return $cornerName
    }
    return ${cornerName}_[temperature $temp]C
}

# Read the cell's characterisation set-up
proc ::tewa::char::setup {cell} {
    set file [::tewa::path cells $cell char.tcl]
    if {![file exists $file]} {
        return -code error "cell $cell has no characterisation set-up cells/$cell/char.tcl"
    }
    set setup [uplevel #0 [list source $file]]
    foreach key {inputs output function precharge evaluate arcs leakage} {
        if {![dict exists $setup $key]} {
            return -code error "cells/$cell/char.tcl has no '$key'"
        }
    }
    return $setup
}

# Levels of the other inputs while PIN ramps for its capacitance: the set-up's
# capacitance entry for PIN, or the waiting state
proc ::tewa::char::capacitance_side {setup pin} {
    if {![dict exists $setup capacitance $pin]} {
        return {}
    }
    set side [dict get $setup capacitance $pin]
    if {[catch {dict size $side}]} {
        return -code error "the capacitance state of $pin must pair inputs with 0 or 1, not '$side'"
    }
    dict for {name level} $side {
        if {$name ni [dict get $setup inputs] || $name eq $pin || $level ni {0 1}} {
            return -code error "the capacitance state of $pin must pair other inputs with 0 or 1, not '$name $level'"
        }
    }
    return $side
}

# Output of an arc: its own, or the cell's only output
proc ::tewa::char::arc_output {setup arc} {
    set outputs [dict get $setup output]
    if {[dict exists $arc to]} {
        set output [dict get $arc to]
        if {$output ni $outputs} {
            return -code error "arc from [dict get $arc pin] goes to $output, which is not an output"
        }
        return $output
    }
    if {[llength $outputs] != 1} {
        return -code error "arc from [dict get $arc pin] must name its output ('to'), as the cell has several"
    }
    return [lindex $outputs 0]
}

# Net that charges an output's load: VDD unless the set-up names an input
proc ::tewa::char::load_supply {setup output} {
    if {[dict exists $setup load_supply $output]} {
        return [dict get $setup load_supply $output]
    }
    return VDD
}

# Function of an output: the single function, or its entry in a dict by output
proc ::tewa::char::output_function {setup output} {
    set function [dict get $setup function]
    if {[llength [dict get $setup output]] == 1} {
        return $function
    }
    if {![dict exists $function $output]} {
        return -code error "no function for output $output"
    }
    return [dict get $function $output]
}

# Input level of one pin in each phase of a run
proc ::tewa::char::levels {setup pin side switching {start evaluate}} {
    set pre [expr {[dict exists $setup precharge $pin] ? [dict get $setup precharge $pin] : 0}]
    set eval [expr {[dict exists $setup evaluate $pin] ? [dict get $setup evaluate $pin] : 0}]

    # An arc out of precharge holds the precharge until its own edge
    if {$start eq "precharge" && [dict exists $setup precharge $pin]} {
        set eval $pre
    }
    set held [expr {[dict exists $side $pin] ? [dict get $side $pin] : $eval}]
    set final [expr {$pin in $switching ? !$held : $held}]
    return [list $pre $eval $held $final]
}

proc ::tewa::char::pwl {levels vdd ramp {edge_time {}}} {
    variable precharge_end
    variable side_time
    variable step
    if {$edge_time eq {}} {
        set edge_time $::tewa::char::edge_time
    }
    lassign $levels pre eval held final
    set points [list 0 [expr {$pre * $vdd}] \
        ${precharge_end}n [expr {$pre * $vdd}] [expr {$precharge_end + $step}]n [expr {$eval * $vdd}] \
        ${side_time}n [expr {$eval * $vdd}] [expr {$side_time + $step}]n [expr {$held * $vdd}] \
        ${edge_time}n [expr {$held * $vdd}] [expr {$edge_time + $ramp}]n [expr {$final * $vdd}]]
    return $points
}

# Write the deck: every arc, slew and load, then capacitance and leakage runs
proc ::tewa::char::deck {cell setup corner temp netlist folder} {
    variable slews
    variable loads
    variable edge_time
    set vdd [dict get $corner vdd]
    set inputs [dict get $setup inputs]
    set outputs [dict get $setup output]
    set kit [file join [::tewa::pdk_root] ihp-sg13g2 libs.tech ngspice]
    set models [file join $kit models]

    # Load the models and set the options as signoff's arcs decks do
    set handle [open [file join $folder .spiceinit] w]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi '[file join $kit osdi $model.osdi]'"
    }
    puts $handle "set num_threads=1"
    close $handle

    set lines [list "* $cell characterisation, [dict get $corner name] corner, $temp C" \
        ".lib \"[file join $models cornerMOSlv.lib]\" mos_[dict get $corner process]" \
        ".include \"$netlist\"" \
        ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=[expr {1e-9 * $vdd}]" \
        ".temp $temp" \
        "VVDD VDD 0 $vdd" \
        "VVSS VSS 0 0"]
    foreach pin $inputs {
        lappend lines "V$pin $pin 0 PWL([pwl [levels $setup $pin {} {}] $vdd 0.1])"
    }
    foreach name $outputs {
        lappend lines "CL$name $name 0 1f"
    }
    lappend lines "X1 [join $inputs] [join $outputs] VDD VSS $cell"

    # Start every operating point with the cell's held nodes at their waiting level,
    # so that a state that holds either way settles where a precharge leaves it
    if {[dict exists $setup nodeset]} {
        dict for {node level} [dict get $setup nodeset] {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $node] || $level ni {0 1}} {
                return -code error "nodeset of $cell must pair inner nodes with 0 or 1, not '$node $level'"
            }
            lappend lines ".nodeset v(X1.$node)=[expr {$level * $vdd}]"
        }
    }
    lappend lines ".control" "set numdgt=12"

    # Timing runs
    variable side_time
    set plan {}
    set arcNumber 0
    foreach arc [dict get $setup arcs] {
        set pin [dict get $arc pin]
        set output [arc_output $setup $arc]
        set switching [concat $pin [expr {[dict exists $arc with] ? [dict get $arc with] : {}}]]
        set start [expr {[dict exists $arc start] ? [dict get $arc start] : "evaluate"}]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set ramp [expr {[lindex $slews $i] / 0.6}]
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set load [lindex $loads $j]

                # Give the side inputs time to settle the output into its load, where they move it:
                # a falling output must first rise, and so must a pin that is set before it switches
                set settle [expr {1.0 + 50.0 * $load}]
                set moved [expr {[dict get $arc edge] eq "fall" || [dict exists $arc side $pin]}]
                set edge [expr {$side_time + ($moved ? $settle : 0.3)}]
                set stop [expr {$edge + $ramp + $settle}]
                # Cap the step near what the fastest output edge needs at this load
                set maximum [expr {min(($stop - $edge) / 50.0, 0.02 + 0.1 * $load)}]
                set file a${arcNumber}_${i}_$j

                foreach name $inputs {
                    lappend lines "alter @V$name\[pwl\] = \[ [pwl [levels $setup $name [dict get $arc side] $switching $start] $vdd $ramp $edge] \]"
                }
                foreach name $outputs {
                    lappend lines "alter CL$name = [expr {$name eq $output ? "${load}p" : "1a"}]"
                }
                lappend lines \
                    "tran ${maximum}n ${stop}n 0 ${maximum}n" \
                    "wrdata $file v($pin) v($output) i(VVDD)"
                dict set plan timing $arcNumber $i $j [dict create file $file stop $stop edge $edge load $load]
            }
        }

        # Static supply current of the arc's final state, an operating point
        lappend lines "reset"
        foreach name $inputs {
            set level [levels $setup $name [dict get $arc side] $switching $start]
            lappend lines "alter @V$name\[pwl\] = \[ [pwl [lrepeat 4 [lindex $level 3]] $vdd 0.1] \]"
        }
        lappend lines "op" "wrdata s_$arcNumber v(VDD) i(VVDD)"
        dict set plan static $arcNumber s_$arcNumber
        incr arcNumber

        # Report progress on the output that Tcl reads
        lappend lines "echo @tewa arc $arcNumber of [llength [dict get $setup arcs]] done"
    }

    # Input capacitance runs, one ramp of each pin in the waiting state, or with
    # the other pins that the set-up gives for it
    lappend lines "reset"
    foreach name $outputs {
        lappend lines "alter CL$name = 1f"
    }
    foreach pin $inputs {
        set side [capacitance_side $setup $pin]
        foreach name $inputs {
            lappend lines "alter @V$name\[pwl\] = \[ [pwl [levels $setup $name $side $pin] $vdd [expr {0.1 / 0.6}]] \]"
        }
        lappend lines "tran 0.5p [expr {$edge_time + 1.0}]n 0 5p" "wrdata c_$pin v($pin) i(V$pin)"
        dict set plan capacitance $pin c_$pin
    }
    lappend lines "echo @tewa input capacitance done"

    # Leakage runs: an operating point with every input at its level in the state, so
    # that nodes between two off devices settle as they would after microseconds
    set stateNumber 0
    foreach state [dict get $setup leakage] {
        set side [dict get $state set]
        foreach name $inputs {
            set level [levels $setup $name $side {}]
            if {[dict get $state phase] eq "precharge" && [dict exists $setup precharge $name]} {
                set value [lindex $level 0]
            } else {
                set value [lindex $level 2]
            }
            lappend lines "alter @V$name\[pwl\] = \[ [pwl [lrepeat 4 $value] $vdd 0.1] \]"
        }
        set probes [list v(VDD) i(VVDD)]
        foreach name $inputs {
            lappend probes v($name) i(V$name)
        }
        lappend lines "op" "wrdata l_$stateNumber [join $probes]"
        dict set plan leakage $stateNumber l_$stateNumber
        incr stateNumber
    }
    lappend lines "quit" ".endc" ".end"

    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $lines \n]
    close $handle
    return $plan
}

# Run the deck, logging all that ngspice prints and showing its progress lines
proc ::tewa::char::simulate {folder {label {}}} {
    set log [file join $folder ngspice.log]
    set here [pwd]
    cd $folder
    set status [catch {open "|ngspice -b deck.sp 2>@1" r} pipe]
    cd $here
    if {$status} {
        return -code error "cannot start ngspice: $pipe"
    }

    # Magic has no event loop in batch, so read with blocking gets until ngspice ends
    set handle [open $log w]
    while {[gets $pipe line] >= 0} {
        puts $handle $line
        if {[regexp {^@tewa (.*)$} $line -> progress]} {
            ::tewa::say [expr {$label eq {} ? $progress : "$label: $progress"}]
        }
    }
    close $handle
    set status [catch {close $pipe}]

    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status || [regexp -line {^\s*(Error|ERROR)\M.*$} $text line]} {
        return -code error "ngspice failed (log [::tewa::shown $log]):\n[::tewa::tail_of $log 15]"
    }
    # A run that its stop condition ended reports a pause, which is expected
    set text [regsub -all -line {^doAnalyses: pause requested$} $text {}]
    if {[regexp -nocase -line {(doAnalyses|timestep too small|singular matrix).*$} $text line]} {
        return -code error "ngspice could not finish a run (log [::tewa::shown $log]): $line"
    }
}

# Integral of a sampled curve by the trapezoid rule between two times
proc ::tewa::char::integral {times values from to} {
    set sum 0.0
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set t0 [lindex $times [expr {$k - 1}]]
        set t1 [lindex $times $k]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return $sum
}

proc ::tewa::char::measure {cell setup corner temp plan folder} {
    variable slews
    variable loads
    variable edge_time
    set vdd [dict get $corner vdd]
    set outputs [dict get $setup output]
    set inputs [dict get $setup inputs]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]

    # Leakage states
    set leakage {}
    set stateNumber 0
    set sources [concat VDD $inputs]
    foreach state [dict get $setup leakage] {
        set names {}
        foreach source $sources {
            lappend names v_$source i_$source
        }
        set data [::tewa::waveform::read [file join $folder [dict get $plan leakage $stateNumber]] $names]

        # Sum the power that every source delivers at the end of the hold
        set power 0.0
        foreach source $sources {
            set power [expr {$power - [lindex [dict get $data v_$source] end] * [lindex [dict get $data i_$source] end]}]
        }
        lappend leakage [dict create when [dict get $state when] value [expr {$power * 1e12}]]
        incr stateNumber
    }

    # Timing tables
    set timing {}
    set power {}
    set arcNumber 0
    foreach arc [dict get $setup arcs] {
        set pin [dict get $arc pin]
        set output [arc_output $setup $arc]
        set edge [dict get $arc edge]
        set inEdge [expr {[dict get $arc sense] eq "negative_unate" ? ($edge eq "rise" ? "fall" : "rise") : $edge}]
        set delays {}
        set transitions {}
        set energies {}
        set static [lindex [dict get [::tewa::waveform::read [file join $folder [dict get $plan static $arcNumber]] {vdd supply}] supply] end]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set point [dict get $plan timing $arcNumber $i $j]
                set data [::tewa::waveform::read [file join $folder [dict get $point file]] [list in out supply]]
                set times [dict get $data time]
                set start [expr {[dict get $point edge] * 1e-9}]
                if {[catch {
                    set delay [::tewa::waveform::delay $times [dict get $data in] $times [dict get $data out] \
                        $half $inEdge $half $edge $start]
                    set transition [::tewa::waveform::slew $times [dict get $data out] $low $high $edge $start]
                } message]} {
                    return -code error "$cell arc $pin, slew [lindex $slews $i] ns, load [lindex $loads $j] pF: $message"
                }
                # Count only what the edge draws above the final state's static current
                set supply [dict get $data supply]
                set stop [lindex $times end]
                set charge [integral $times $supply $start $stop]
                set energy [expr {-($charge - $static * ($stop - $start)) * $vdd}]

                # The supply also stores the load's charge when it pulls the output up
                if {$edge eq "rise" && [load_supply $setup $output] eq "VDD"} {
                    set energy [expr {$energy - [lindex $loads $j] * 1e-12 * $vdd * $vdd}]
                }
                dict set delays $i,$j [expr {$delay * 1e9}]
                dict set transitions $i,$j [expr {$transition * 1e9}]
                dict set energies $i,$j [expr {$energy * 1e12}]
            }
        }
        set key $pin/[dict get $arc sense]
        set entry [expr {[dict exists $timing $output $key] ? [dict get $timing $output $key] : [dict create related_pin $pin timing_sense [dict get $arc sense] timing_type combinational]}]
        set delayTable [::tewa::liberty::table $slews $loads $delays signed]
        set transitionTable [::tewa::liberty::table $slews $loads $transitions]
        if {$edge eq "rise"} {
            dict set entry cell_rise $delayTable
            dict set entry rise_transition $transitionTable
        } else {
            dict set entry cell_fall $delayTable
            dict set entry fall_transition $transitionTable
        }
        dict set timing $output $key $entry
        set energyTable [::tewa::liberty::table $slews $loads $energies signed]
        dict set power $output $pin related_pin $pin
        dict set power $output $pin [expr {$edge eq "rise" ? "rise_power" : "fall_power"}] $energyTable
        incr arcNumber
    }

    # Input capacitance, charge over swing
    set pins {}
    foreach pin $inputs {
        set data [::tewa::waveform::read [file join $folder [dict get $plan capacitance $pin]] [list v i]]
        set times [dict get $data time]
        set charge [integral $times [dict get $data i] [expr {($edge_time - 0.05) * 1e-9}] [expr {($edge_time + 1.0) * 1e-9}]]
        set capacitance [expr {abs($charge) / $vdd * 1e12}]
        lappend pins [dict create name $pin direction input capacitance $capacitance]
    }
    foreach output $outputs {
        if {![dict exists $timing $output]} {
            return -code error "$cell output $output has no arc in cells/$cell/char.tcl"
        }
        lappend pins [dict create name $output direction output function [output_function $setup $output] \
            timing [dict values [dict get $timing $output]] internal_power [dict values [dict get $power $output]]]
    }

    set area [area $cell]
    set lib [dict create process [dict get $corner process] voltage $vdd temperature $temp \
        index_slew $slews index_load $loads \
        cells [list [dict create name $cell area $area leakage [lmap state $leakage {list [dict get $state when] [dict get $state value]}] pins $pins]]]
    return $lib
}

# Cell area from the LEF size
proc ::tewa::char::area {cell} {
    set file [::tewa::path build lef $cell.lef]
    if {![file exists $file]} {
        return -code error "no build/lef/$cell.lef; run tewa build $cell first"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        return -code error "build/lef/$cell.lef has no SIZE line"
    }
    return [expr {round($width * $height * 1e4) / 1e4}]
}
