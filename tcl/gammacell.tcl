# Delay ratio of acla_dyn_x1 on the compact array

namespace eval ::tewa::gammacell {
    variable size 16

    # The run starts in evaluation, PRE_N high and DIS low, from the operating point in which
    # every keeper holds x high and Y is low. This spares the two edges of the precharge,
    # which take about 15 % of the run time. U rises at 0.1 ns and the marker
    # 0.4 ns later; a cell that fires in that gap has fired without a marker, which is how
    # an unpowered array shows.
    variable apply 0.1
    variable marker 0.5

    # Neighbour steps allowed after the marker, each of the array runs' bound (0.5 ns)
    variable step_bound 0.5
}

# Line and staircase images: name, U and M maps, the path of the wave and the cells the
# step is read between. The line is the middle row, which is unturned in an array of 16.
proc ::tewa::gammacell::images {size} {
    if {![string is integer -strict $size] || $size < 4} {
        return -code error "gammacell: bad array size '$size' (a whole number of at least 4)"
    }
    set first [expr {$size / 4}]
    set last [expr {$size - 1 - $size / 4}]
    set row [expr {$size / 2}]

    # Cardinal line, marker on its first cell
    set u {}
    set m {}
    for {set r 0} {$r < $size} {incr r} {
        set uRow {}
        set mRow {}
        for {set c 0} {$c < $size} {incr c} {
            lappend uRow [expr {$r == $row}]
            lappend mRow [expr {$r == $row && $c == 0}]
        }
        lappend u $uRow
        lappend m $mRow
    }
    set path {}
    for {set c 0} {$c < $size} {incr c} {
        lappend path [list $row $c]
    }
    set line [dict create name line u [dict create width $size height $size rows $u] \
        m [dict create width $size height $size rows $m] path $path first $first last $last]

    # Three-wide staircase along the main diagonal, marker on the corner cell
    set u {}
    set m {}
    for {set r 0} {$r < $size} {incr r} {
        set uRow {}
        set mRow {}
        for {set c 0} {$c < $size} {incr c} {
            lappend uRow [expr {abs($r - $c) <= 1}]
            lappend mRow [expr {$r == 0 && $c == 0}]
        }
        lappend u $uRow
        lappend m $mRow
    }
    set path {}
    for {set k 0} {$k < $size} {incr k} {
        lappend path [list $k $k]
    }
    set staircase [dict create name staircase u [dict create width $size height $size rows $u] \
        m [dict create width $size height $size rows $m] path $path first $first last $last]

    return [list $line $staircase]
}

# Evaluation start, marker time (at VDD/2) and end of the window of an image (ns). The
# evaluation starts as U begins to rise, so that a Y that follows U counts as an early
# arrival rather than as a failed precharge.
proc ::tewa::gammacell::times {image} {
    variable apply
    variable marker
    variable step_bound
    set ramp $::tewa::arraysim::ramp
    set start $apply
    set middle [expr {$marker + $ramp / 2.0}]
    set path [dict get $image path]
    lassign [lindex $path 0] r0 c0
    lassign [lindex $path end] r1 c1
    set steps [expr {abs($r1 - $r0) + abs($c1 - $c0)}]
    return [dict create start $start marker $middle stop [expr {$middle + $steps * $step_bound}]]
}

proc ::tewa::gammacell::Pwl {at level vdd} {
    set ramp $::tewa::arraysim::ramp
    return [format "0 0 %gn 0 %gn %g" $at [expr {$at + $ramp}] [expr {$level * $vdd}]]
}

# Write a deck that runs one cycle for each image, U first and the marker later
proc ::tewa::gammacell::deck {folder size netlist header vdd images} {
    variable apply
    variable marker
    set count [expr {$size * $size}]

    # Feed the array from SUPPLY, not VDD, for the reason given in arraysim's deck
    set lines [list "* acla_array$size, cardinal line and diagonal staircase, written by tewa gammacell" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".option $::tewa::arraysim::options abstol=[expr {1e-9 * $vdd}]" \
        "VSUPPLY SUPPLY 0 $vdd" \
        "VDIS DIS 0 0" \
        "VPRE_N PRE_N 0 $vdd"]
    for {set pixel 0} {$pixel < $count} {incr pixel} {
        lappend lines "VU_$pixel U_$pixel 0 PWL([Pwl $apply 0 $vdd])"
    }
    for {set pixel 0} {$pixel < $count} {incr pixel} {
        lappend lines "VM_$pixel M_$pixel 0 PWL([Pwl $marker 0 $vdd])"
    }
    lappend lines "X1 [join [lrange [::tewa::arraysim::ports $size] 0 end-2]] SUPPLY 0 acla_array$size"
    set probes {}
    for {set pixel 0} {$pixel < $count} {incr pixel} {
        lappend probes v(Y_$pixel)
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10" "save [join $probes]"

    # Set each image's levels, then run it from the operating point
    set plan {}
    set number 0
    foreach image $images {
        incr number
        set name [dict get $image name]
        foreach map {u m} at [list $apply $marker] {
            set source [string toupper $map]
            set pixel 0
            foreach level [concat {*}[dict get $image $map rows]] {
                lappend lines "alter @V${source}_$pixel\[pwl\] = \[ [Pwl $at $level $vdd] \]"
                incr pixel
            }
        }
        set stop [dict get [times $image] stop]
        lappend lines [format "tran 50p %gn 0 %gn" $stop $::tewa::arraysim::largest_step] \
            "wrdata $name.dat [join $probes]" \
            "destroy all" \
            "echo @arraysim $number $name"
        lappend plan [dict create name $name file [file join $folder $name.dat] image $image]
    }
    lappend lines "quit" ".endc" ".end"
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $lines \n]
    close $handle
    return $plan
}

# Arrivals along the path of one image from its waveform file, after checking that no
# cell fired before the marker, that exactly the cells with U high fired, and that the
# wave moved along the path in order; the step is read between the path's first and last
# read cells (ps a step)
proc ::tewa::gammacell::evaluate {file image size vdd} {
    set name [dict get $image name]
    set times [times $image]
    set start [dict get $times start]
    set stop [dict get $times stop]
    set wave [::tewa::arraysim::read_wave $file $size]
    set where "gammacell: [file tail $file] ($name)"

    # Refuse a cell that rose before the marker, ahead of the checks of the window, because
    # the Y of an unpowered cell follows U and may still be moving at the end
    set samples [dict get $wave times]
    set from [expr {$start * 1e-9}]
    set marker [expr {[dict get $times marker] * 1e-9}]
    set half [expr {$vdd / 2.0}]
    set pixel 0
    foreach values [dict get $wave values] {
        if {![catch {::tewa::waveform::cross $samples $values $half rise $from} when] && $when < $marker} {
            return -code error [format "%s: pixel %d,%d rose past VDD/2 at %.3f ns, before the marker\
                at %.3f ns, so cells fire without a marker (is the array powered?)" \
                $where [expr {$pixel / $size}] [expr {$pixel % $size}] [expr {$when * 1e9}] \
                [dict get $times marker]]
        }
        incr pixel
    }
    set result [::tewa::arraysim::measure $wave $size $vdd $start $stop]

    # Require the final map to be the U map
    set r 0
    foreach final [dict get $result y rows] wanted [dict get $image u rows] {
        set c 0
        foreach bit $final want $wanted {
            if {$want && !$bit} {
                return -code error [format "%s: the wave did not reach pixel %d,%d, which is low at the\
                    end of the window (%.3f ns)" $where $r $c $stop]
            }
            if {!$want && $bit} {
                return -code error "$where: pixel $r,$c has U low but is high at the end of the window"
            }
            incr c
        }
        incr r
    }

    # Require the arrivals to grow along the path
    set arrivals {}
    set previous {}
    foreach cell [dict get $image path] {
        lassign $cell r c
        set arrival [lindex [dict get $result arrival] $r $c]
        if {$previous ne {} && !($arrival > [lindex $arrivals end])} {
            return -code error [format "%s: pixel %d,%d fired at %.1f ps, not after pixel %s at %.1f ps" \
                $where $r $c $arrival [join $previous ,] [lindex $arrivals end]]
        }
        lappend arrivals $arrival
        set previous $cell
    }

    set first [dict get $image first]
    set last [dict get $image last]
    set step [expr {([lindex $arrivals $last] - [lindex $arrivals $first]) / double($last - $first)}]
    return [dict create step_ps $step arrivals $arrivals arrival [dict get $result arrival]]
}

# Split the staircase step into the single-input step to the earlier of the two band
# cells after (k,k) and the two-input step from there to (k+1,k+1), over the read cells
proc ::tewa::gammacell::parts {image evaluated} {
    set arrival [dict get $evaluated arrival]
    set single 0.0
    set double 0.0
    set first [dict get $image first]
    set last [dict get $image last]
    for {set k $first} {$k < $last} {incr k} {
        set next [expr {$k + 1}]
        set feeder [expr {min([lindex $arrival $k $next], [lindex $arrival $next $k])}]
        set single [expr {$single + $feeder - [lindex $arrival $k $k]}]
        set double [expr {$double + [lindex $arrival $next $next] - $feeder}]
    }
    set steps [expr {double($last - $first)}]
    return [dict create single_ps [expr {$single / $steps}] double_ps [expr {$double / $steps}]]
}

# Figures from the line's and the staircase's waveform files
proc ::tewa::gammacell::figures {lineFile staircaseFile size vdd} {
    lassign [images $size] line staircase
    set cardinal [evaluate $lineFile $line $size $vdd]
    set diagonal [evaluate $staircaseFile $staircase $size $vdd]
    set tc [dict get $cardinal step_ps]
    set ts [dict get $diagonal step_ps]
    set gamma [::tewa::gamma::ratio $tc $ts]
    if {[catch {::tewa::gamma::p_norm $gamma} p]} {
        return -code error [format "gammacell: T_C %.2f ps and T_S %.2f ps give gamma %.4f, outside 1 to 2,\
            where equation (4) gives no norm" $tc $ts $gamma]
    }
    set figures [dict create cardinal_ps $tc staircase_ps $ts gamma $gamma p_norm $p \
        line [dict get $cardinal arrivals] diagonal [dict get $diagonal arrivals]]
    return [dict merge $figures [parts $staircase $diagonal]]
}

# Simulate the line and the staircase on acla_array16 in one ngspice session
proc ::tewa::gammacell::measure {folder netlist header vdd {label gammacell}} {
    variable size
    ::tewa::arraysim::check_netlist $netlist $size
    if {![file isfile $header]} {
        return -code error "gammacell: no header $header"
    }
    if {![string is double -strict $vdd] || !($vdd > 0) || $vdd == Inf} {
        return -code error "gammacell: bad supply '$vdd' (a positive number of volts)"
    }
    ::tewa::arraysim::spiceinit $folder
    set plan [deck $folder $size [file normalize $netlist] [file normalize $header] $vdd [images $size]]
    ::tewa::arraysim::simulate $folder [llength $plan] $label
    lassign $plan line staircase
    set figures [figures [dict get $line file] [dict get $staircase file] $size $vdd]

    # Show the line's step over cells 2 to 6, as the step_array bench reads it, and the
    # staircase step's two parts
    set arrivals [dict get $figures line]
    puts [format "%s: line %.2f ps a step over cells 2 to 6, staircase %.2f ps single and %.2f ps double" \
        $label [expr {([lindex $arrivals 6] - [lindex $arrivals 2]) / 4.0}] \
        [dict get $figures single_ps] [dict get $figures double_ps]]
    flush stdout
    return [dict filter $figures key cardinal_ps staircase_ps gamma p_norm]
}
