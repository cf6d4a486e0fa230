# Switched-RC reference array

namespace eval ::tewa::rcarray {
    # Gate of the second paper: R_N = R_P = 10 kOhm and C_NOR = C_P = 144.27 fF, so that
    # each stage takes R C ln 2 = 1 ns to cross half of the 1 V swing
    variable resistance 10e3
    variable off_resistance 1e9
    variable capacitance 144.27e-15
    variable swing 1.0
    variable threshold 0.5

    # Switches on C_NOR: the marker and four neighbours
    variable inputs 5

    # Markers ramp up from 1 ns over 10 ps, so they cross the threshold at 1.005 ns
    variable marker_start 1.0
    variable marker_ramp 0.01

    # Largest time step (ns). ngspice changes the state of a switch at a time point only, so
    # this bounds the error of every closing.
    variable largest_step 0.005

    variable least_size 5
    variable largest_size 65
    variable patterns {column diagonal centre}

    # Steps are read over at most four columns east of the centre
    variable probe_span 4

    # Single steps may differ from their mean by this fraction before a front is taken as bent
    variable flatness 0.05
}

proc ::tewa::rcarray::check_size {size} {
    variable least_size
    variable largest_size
    if {![string is integer -strict $size] || $size < $least_size || $size > $largest_size || $size % 2 == 0} {
        return -code error "rcarray: the array size '$size' is not an odd number from $least_size to $largest_size"
    }
    return $size
}

proc ::tewa::rcarray::check_pattern {pattern} {
    variable patterns
    if {$pattern ni $patterns} {
        return -code error "rcarray: unknown marker pattern '$pattern' (patterns [join $patterns {, }])"
    }
    return $pattern
}

# Time at which every marker crosses the threshold (ns)
proc ::tewa::rcarray::marker_time {} {
    variable marker_start
    variable marker_ramp
    variable threshold
    variable swing
    return [expr {$marker_start + $marker_ramp * $threshold / $swing}]
}

# End of the run (ns). No pixel lies more than N - 1 neighbour steps from its nearest
# marker, and no step, the marker's own included, takes longer than the 2 ns of a
# single input, so every pixel fires within 2 N ns of the markers; 2 ns more is margin.
proc ::tewa::rcarray::stop {size} {
    variable marker_start
    variable marker_ramp
    check_size $size
    return [expr {$marker_start + $marker_ramp + 2.0 * ($size + 1)}]
}

# Marked pixels of a pattern, as row and column
proc ::tewa::rcarray::markers {size pattern} {
    check_size $size
    check_pattern $pattern
    set middle [expr {$size / 2}]
    set pixels {}
    for {set index 0} {$index < $size} {incr index} {
        switch -- $pattern {
            column   { lappend pixels [list $index 0] }
            diagonal { lappend pixels [list $index [expr {$size - 1 - $index}]] }
        }
    }
    if {$pattern eq "centre"} {
        lappend pixels [list $middle $middle]
    }
    return $pixels
}

# Pixels of the centre row whose arrivals give the steps, east of the centre
proc ::tewa::rcarray::probes {size} {
    variable probe_span
    check_size $size
    set middle [expr {$size / 2}]
    set last [expr {min($middle + 1 + $probe_span, $size - 1)}]
    set pixels {}
    for {set col [expr {$middle + 1}]} {$col <= $last} {incr col} {
        lappend pixels [list $middle $col]
    }
    return $pixels
}

proc ::tewa::rcarray::node {row col} {
    return P_${row}_$col
}

proc ::tewa::rcarray::Ns {value} {
    return [format %gn $value]
}

# Write the ngspice deck of an array with one run for each pattern. Each run writes the P of the
# probes to PATTERN.dat; with map set it also measures every pixel's arrival into PATTERN.map.
proc ::tewa::rcarray::deck {size runs title {map 0}} {
    variable resistance
    variable off_resistance
    variable capacitance
    variable swing
    variable threshold
    variable marker_start
    variable marker_ramp
    variable largest_step
    check_size $size
    if {[llength $runs] == 0} {
        return -code error "rcarray: no marker pattern to run"
    }
    foreach pattern $runs {
        check_pattern $pattern
        if {[llength [lsearch -all -exact $runs $pattern]] > 1} {
            return -code error "rcarray: pattern '$pattern' is given twice"
        }
    }

    # Give each pixel the marker net of the runs that mark it
    set marks [dict create]
    foreach pattern $runs {
        foreach pixel [markers $size $pattern] {
            dict lappend marks $pixel $pattern
        }
    }
    set nets [dict create]
    dict for {pixel patterns} $marks {
        dict set nets M_[string toupper [join $patterns _]] $patterns
    }

    set lines [list $title {} \
        "* Ideal switches. ngspice closes an S switch once its control reaches VT + VH, so VT is set" \
        "* 1 mV under the threshold; the hysteresis plays no part, since no switch opens in a run." \
        [format ".model rcswitch sw vt=%g vh=0.001 ron=%gk roff=%gG" [expr {$threshold - 0.001}] \
            [expr {$resistance / 1e3}] [expr {$off_resistance / 1e9}]] \
        {} \
        "* The marker and the four neighbours discharge C_NOR, and C_P charges once C_NOR is below half the swing" \
        ".subckt rcgate M N E W S P HIGH"]
    foreach input {M N E W S} {
        lappend lines "S$input NOR 0 $input 0 rcswitch"
    }
    set farad [format %gf [expr {$capacitance * 1e15}]]
    lappend lines "SP P HIGH HIGH NOR rcswitch" \
        "CNOR NOR 0 $farad ic=[format %g $swing]" \
        "CP P 0 $farad ic=0" \
        ".ends" {} \
        "VHIGH HIGH 0 [format %g $swing]" {} \
        "* markers, set for each run below"
    set low [format "0 0 %s 0 %s 0" [Ns $marker_start] [Ns [expr {$marker_start + $marker_ramp}]]]
    foreach net [lsort [dict keys $nets]] {
        lappend lines "V$net $net 0 PWL($low)"
    }
    lappend lines {} "* gates row by row, with the inputs at the array's edge tied low"
    for {set row 0} {$row < $size} {incr row} {
        for {set col 0} {$col < $size} {incr col} {
            set ports {}
            if {[dict exists $marks [list $row $col]]} {
                lappend ports M_[string toupper [join [dict get $marks [list $row $col]] _]]
            } else {
                lappend ports 0
            }
            foreach {dRow dCol} {-1 0 0 1 0 -1 1 0} {
                set r [expr {$row + $dRow}]
                set c [expr {$col + $dCol}]
                lappend ports [expr {$r < 0 || $r >= $size || $c < 0 || $c >= $size ? 0 : [node $r $c]}]
            }
            lappend lines "X${row}_$col [join $ports] [node $row $col] HIGH rcgate"
        }
    }

    # Runs, one for each pattern
    set probes [lmap pixel [probes $size] {string cat v( [node {*}$pixel] )}]
    set saved $probes
    if {$map} {
        set saved {}
        for {set row 0} {$row < $size} {incr row} {
            for {set col 0} {$col < $size} {incr col} {
                lappend saved v([node $row $col])
            }
        }
    }
    lappend lines {} ".control" "set numdgt=10"
    set line save
    foreach vector $saved {
        if {[string length $line] + [string length $vector] > 100} {
            lappend lines $line
            set line save
        }
        append line " $vector"
    }
    lappend lines $line
    set number 0
    foreach pattern $runs {
        incr number
        lappend lines "* $pattern"
        dict for {net patterns} $nets {
            set level [expr {$pattern in $patterns ? $swing : 0}]
            lappend lines [format "alter @V%s\[pwl\] = \[ 0 0 %s 0 %s %g \]" $net [Ns $marker_start] \
                [Ns [expr {$marker_start + $marker_ramp}]] $level]
        }
        lappend lines "tran 10p [Ns [stop $size]] 0 [format %gp [expr {1000 * $largest_step}]] uic" \
            "wrdata $pattern.dat [join $probes]"
        if {$map} {
            for {set row 0} {$row < $size} {incr row} {
                set names {}
                for {set col 0} {$col < $size} {incr col} {
                    lappend lines [format "meas tran a_%d_%d when v(%s)=%g rise=1" $row $col [node $row $col] $threshold]
                    lappend names a_${row}_$col
                }
                lappend lines "print [join $names] [expr {$row ? ">>" : ">"}] $pattern.map"
            }
        }
        lappend lines "destroy all" "echo @arraysim $number $pattern"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Crossing times of the probes in a waveform file (ns), each checked to come after the markers
proc ::tewa::rcarray::read_probes {file size} {
    variable threshold
    set probes [probes $size]
    set names [lmap pixel $probes {string cat v( [string tolower [node {*}$pixel]] )}]
    set wave [::tewa::waveform::read $file $names]
    set times [dict get $wave time]
    set marker [expr {[marker_time] * 1e-9}]
    set crossings {}
    foreach pixel $probes name $names {
        if {[catch {::tewa::waveform::cross $times [dict get $wave $name] $threshold rise} crossing]} {
            if {![string match "no rising crossing*" $crossing]} {
                return -code error "rcarray: $file: $crossing"
            }
            return -code error "rcarray: $file: P of pixel [join $pixel ,] never reaches $threshold V\
                in the [format %g [expr {[lindex $times end] * 1e9}]] ns of the run"
        }
        if {$crossing <= $marker} {
            return -code error "rcarray: $file: P of pixel [join $pixel ,] reaches $threshold V at\
                [format %.4f [expr {$crossing * 1e9}]] ns, before the markers at [marker_time] ns"
        }
        lappend crossings [expr {$crossing * 1e9}]
    }
    return $crossings
}

# Mean step along the probes (ns), refused when a single step strays from it
proc ::tewa::rcarray::step {crossings {what front}} {
    variable flatness
    if {[llength $crossings] < 2} {
        return -code error "rcarray: the $what needs two crossings or more, not [llength $crossings]"
    }
    set mean [expr {([lindex $crossings end] - [lindex $crossings 0]) / ([llength $crossings] - 1)}]
    if {!($mean > 0)} {
        return -code error "rcarray: the $what does not move east along the centre row\
            ([join [lmap time $crossings {format %.4f $time}] {, }] ns)"
    }
    foreach earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        set single [expr {$later - $earlier}]
        if {abs($single - $mean) > $flatness * $mean} {
            return -code error [format "rcarray: the %s is not flat: a step of %.4f ns against a mean of %.4f ns" \
                $what $single $mean]
        }
    }
    return $mean
}

# Steps, gamma and p from the waveform files of the column and the diagonal runs
proc ::tewa::rcarray::figures {folder size} {
    set cardinal [step [read_probes [file join $folder column.dat] $size] "cardinal front"]
    set diagonal [step [read_probes [file join $folder diagonal.dat] $size] "diagonal front"]
    return [Figures $cardinal $diagonal]
}

proc ::tewa::rcarray::Figures {cardinal diagonal} {
    set gamma [expr {$cardinal / $diagonal}]
    return [dict create cardinal_ns $cardinal diagonal_ns $diagonal gamma $gamma \
        p_norm [::tewa::gamma::p_norm $gamma]]
}

# Read the arrivals that the deck printed for one pattern: rows of ns after the markers
proc ::tewa::rcarray::read_map {file size} {
    if {![file isfile $file]} {
        return -code error "rcarray: no arrival map $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^\s*a_([0-9]+)_([0-9]+)\s*=\s*(\S+)\s*$} $line -> row col value]
                || ![string is double -strict $value] || [string match -nocase *inf* $value]
                || [string match -nocase *nan* $value]} {
            return -code error "rcarray: $file:$number: cannot read '[string trim $line]'"
        }
        set row [scan $row %d]
        set col [scan $col %d]
        if {$row >= $size || $col >= $size} {
            return -code error "rcarray: $file:$number: pixel $row,$col lies outside the $size x $size array"
        }
        if {[dict exists $found [list $row $col]]} {
            return -code error "rcarray: $file:$number: pixel $row,$col is given twice"
        }
        dict set found [list $row $col] [expr {$value * 1e9 - [marker_time]}]
    }
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        set values {}
        for {set col 0} {$col < $size} {incr col} {
            if {![dict exists $found [list $row $col]]} {
                return -code error "rcarray: $file has no arrival for pixel $row,$col"
            }
            lappend values [dict get $found [list $row $col]]
        }
        lappend rows $values
    }
    return $rows
}

# Event model

# Time at which P of a gate crosses the threshold (ns), from the times at which its inputs
# closed their switches. C_NOR falls from the swing through every closed switch, and through
# the open ones at their off resistance; C_P charges through the off resistance from the
# start and through the on resistance once C_NOR is below the threshold.
proc ::tewa::rcarray::gate {closing} {
    variable resistance
    variable off_resistance
    variable capacitance
    variable swing
    variable threshold
    variable inputs
    if {[llength $closing] > $inputs} {
        return -code error "rcarray: a gate has $inputs inputs, not [llength $closing]"
    }
    foreach time $closing {
        if {![string is double -strict $time] || $time < 0 || $time == Inf} {
            return -code error "rcarray: an input closes at '$time', not a time of 0 ns or later"
        }
    }
    set tau [expr {$resistance * $capacitance * 1e9}]
    set leak [expr {$resistance / $off_resistance}]

    # Discharge C_NOR piece by piece, one more switch closed at each input
    set level [expr {$swing - $threshold}]
    set voltage $swing
    set now 0.0
    set closed 0
    foreach next [concat [lsort -real $closing] Inf] {
        set rate [expr {($closed + ($inputs - $closed) * $leak) / $tau}]
        set low [expr {$now + log($voltage / $level) / $rate}]
        if {$low <= $next} {
            break
        }
        set voltage [expr {$voltage * exp(-($next - $now) * $rate)}]
        set now $next
        incr closed
    }

    # Charge C_P
    set charged [expr {$swing * (1.0 - exp(-$low * $leak / $tau))}]
    if {$charged >= $threshold} {
        return [expr {$tau / $leak * log($swing / ($swing - $threshold))}]
    }
    return [expr {$low + $tau * log(($swing - $charged) / ($swing - $threshold))}]
}

proc ::tewa::rcarray::Push {heapName time pixel} {
    upvar 1 $heapName heap
    lappend heap [list $time $pixel]
    set child [expr {[llength $heap] - 1}]
    while {$child > 0} {
        set parent [expr {($child - 1) / 2}]
        if {[lindex $heap $parent 0] <= $time} {
            break
        }
        lset heap $child [lindex $heap $parent]
        lset heap $parent [list $time $pixel]
        set child $parent
    }
}

proc ::tewa::rcarray::Pop {heapName} {
    upvar 1 $heapName heap
    set top [lindex $heap 0]
    set last [lindex $heap end]
    set heap [lreplace $heap end end]
    set count [llength $heap]
    if {$count == 0} {
        return $top
    }
    lset heap 0 $last
    set parent 0
    while 1 {
        set least $parent
        foreach child [list [expr {2 * $parent + 1}] [expr {2 * $parent + 2}]] {
            if {$child < $count && [lindex $heap $child 0] < [lindex $heap $least 0]} {
                set least $child
            }
        }
        if {$least == $parent} {
            break
        }
        set item [lindex $heap $least]
        lset heap $least [lindex $heap $parent]
        lset heap $parent $item
        set parent $least
    }
    return $top
}

# Arrival map of the event model for a list of marked pixels: rows of ns after the markers,
# {} where P does not reach the threshold before the end of the run. Gates fire in time order,
# each from the inputs known when it is taken from the queue; every input that can still
# arrive does so after that gate's C_NOR has crossed, since a stage takes time.
proc ::tewa::rcarray::events {size marked} {
    check_size $size
    set start [marker_time]
    set end [stop $size]
    set closing [dict create]
    set heap {}
    foreach pixel $marked {
        lassign $pixel row col
        if {![string is integer -strict $row] || ![string is integer -strict $col]
                || $row < 0 || $row >= $size || $col < 0 || $col >= $size} {
            return -code error "rcarray: marker '$pixel' lies outside the $size x $size array"
        }
        if {[dict exists $closing $pixel]} {
            return -code error "rcarray: marker $row,$col is given twice"
        }
        dict set closing $pixel [list $start]
        Push heap [gate [list $start]] $pixel
    }
    set fired [dict create]
    while {[llength $heap]} {
        lassign [Pop heap] time pixel
        if {$time > $end} {
            break
        }
        if {[dict exists $fired $pixel]} {
            continue
        }
        dict set fired $pixel $time
        lassign $pixel row col
        foreach {dRow dCol} {-1 0 0 1 0 -1 1 0} {
            set neighbour [list [expr {$row + $dRow}] [expr {$col + $dCol}]]
            lassign $neighbour r c
            if {$r < 0 || $r >= $size || $c < 0 || $c >= $size || [dict exists $fired $neighbour]} {
                continue
            }
            dict lappend closing $neighbour $time
            Push heap [gate [dict get $closing $neighbour]] $neighbour
        }
    }
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        set values {}
        for {set col 0} {$col < $size} {incr col} {
            lappend values [expr {[dict exists $fired [list $row $col]]
                ? [dict get $fired [list $row $col]] - $start : {}}]
        }
        lappend rows $values
    }
    return $rows
}

# Steps and gamma of the event model, read at the same probes as the ngspice runs
proc ::tewa::rcarray::event_figures {size} {
    set steps {}
    foreach pattern {column diagonal} what {"cardinal front" "diagonal front"} {
        set map [events $size [markers $size $pattern]]
        set crossings {}
        foreach pixel [probes $size] {
            set time [lindex $map {*}$pixel]
            if {$time eq {}} {
                return -code error "rcarray: in the event model pixel [join $pixel ,] never fires in the $pattern run"
            }
            lappend crossings $time
        }
        lappend steps [step $crossings $what]
    }
    return [Figures {*}$steps]
}

# Largest relative difference between two arrival maps, over the pixels that fire in both.
# A pixel that fires in one map only is an error.
proc ::tewa::rcarray::compare {first second {names {ngspice {the event model}}}} {
    lassign $names firstName secondName
    if {[llength $first] != [llength $second]} {
        return -code error "rcarray: $firstName has [llength $first] rows and $secondName [llength $second]"
    }
    set worst [dict create relative -1.0 row {} col {} first {} second {} count 0]
    set row 0
    foreach ours $first theirs $second {
        if {[llength $ours] != [llength $theirs]} {
            return -code error "rcarray: row $row has [llength $ours] pixels in $firstName and [llength $theirs] in $secondName"
        }
        set col 0
        foreach a $ours b $theirs {
            if {($a eq {}) != ($b eq {})} {
                return -code error "rcarray: pixel $row,$col fires in [expr {$a eq {} ? $secondName : $firstName}] only"
            }
            if {$a ne {}} {
                dict incr worst count
                set relative [expr {abs($a - $b) / max(abs($b), 1e-12)}]
                if {$relative > [dict get $worst relative]} {
                    dict set worst relative $relative
                    dict set worst row $row
                    dict set worst col $col
                    dict set worst first $a
                    dict set worst second $b
                }
            }
            incr col
        }
        incr row
    }
    if {[dict get $worst count] == 0} {
        return -code error "rcarray: no pixel fires in both $firstName and $secondName"
    }
    return $worst
}

# Run the patterns in ngspice in a folder: the probes' crossings and every pixel's arrival
proc ::tewa::rcarray::simulate {folder size runs {label rcarray}} {
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle [deck $size $runs "* Switched-RC array of $size x $size gates, written by tewa gamma" 1]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set failed [catch {::tewa::arraysim::simulate $folder [llength $runs] $label} message options]

    # Check the log for errors, such as a measure of a pixel that never fired, which names the pixel
    set log [file join $folder ngspice.log]
    if {[file isfile $log] && [regexp -line {^[ \t]*(?:Error|ERROR)\M.*$} [::tewa::Content $log] line]} {
        if {[regexp {measure\s+a_([0-9]+)_([0-9]+)\s} $line -> row col]} {
            return -code error "rcarray: P of pixel $row,$col does not reach the threshold in the\
                [format %g [stop $size]] ns of the run (log [::tewa::shown $log]): $line"
        }
        return -code error "rcarray: ngspice reported an error (log [::tewa::shown $log]): $line"
    }
    if {$failed} {
        return -options $options $message
    }
    set result [dict create]
    foreach pattern $runs {
        dict set result $pattern [read_map [file join $folder $pattern.map] $size]
    }
    return $result
}

# Plot the arrival map of the centre marker with its contours, a circle and a diamond
proc ::tewa::rcarray::plot {folder map title} {
    if {[auto_execok gnuplot] eq {}} {
        return -code error "rcarray: gnuplot is not on PATH, so no contour plot can be made"
    }
    file mkdir $folder
    set size [llength $map]
    set middle [expr {$size / 2}]

    # Write the grid in gnuplot's blocks of rows
    set lines {}
    set row 0
    foreach values $map {
        set col 0
        foreach time $values {
            if {$time eq {}} {
                return -code error "rcarray: pixel $row,$col of the centre run never fires, so its contours cannot be drawn"
            }
            lappend lines "$col $row [format %.4f $time]"
            incr col
        }
        lappend lines {}
        incr row
    }
    set handle [open [file join $folder grid.dat] w]
    puts $handle [join $lines \n]
    close $handle

    # The circle and the diamond pass through the arrival on the centre row, two pixels from the edge
    set radius [expr {max(1, $middle - 2)}]
    set level [lindex $map $middle [expr {$middle + $radius}]]
    set every [expr {$size > 15 ? 4 : 2}]
    set high [expr {$size - 0.5}]
    set lines [list "set terminal pngcairo size 760,680 noenhanced" \
        "set table 'contours.dat'" \
        "unset surface" \
        "set contour base" \
        "set cntrparam levels incremental 0,$every,[expr {2 * $size + 2}]" \
        "splot 'grid.dat' using 1:2:3 with lines" \
        "set cntrparam levels discrete $level" \
        "set table 'level.dat'" \
        "splot 'grid.dat' using 1:2:3 with lines" \
        "unset table" \
        "set output 'contours.png'" \
        "set title '[string map {' ''} $title]'" \
        "set size ratio -1" \
        "set xrange \[-0.5:$high\]" \
        "set yrange \[$high:-0.5\]" \
        "set xlabel 'column'" \
        "set ylabel 'row'" \
        "set cblabel 'arrival after the marker (ns)'" \
        "set palette rgbformulae 33,13,10" \
        "set key below horizontal" \
        "set object 1 circle at $middle,$middle size $radius fillstyle empty border lc rgb 'black' lw 2 dt 2 front" \
        "set object 2 polygon from [expr {$middle + $radius}],$middle to $middle,[expr {$middle + $radius}]\
            to [expr {$middle - $radius}],$middle to $middle,[expr {$middle - $radius}] to [expr {$middle + $radius}],$middle\
            fillstyle empty border lc rgb 'black' lw 2 dt 3 front" \
        "plot 'grid.dat' using 1:2:3 with image notitle, \\" \
        "    'contours.dat' using 1:2 with lines lc rgb '#404040' lw 1 title 'every $every ns', \\" \
        "    'level.dat' using 1:2 with lines lc rgb 'black' lw 3 title '[format %.2f $level] ns contour', \\" \
        "    NaN with lines lc rgb 'black' lw 2 dt 2 title 'circle (p = 2)', \\" \
        "    NaN with lines lc rgb 'black' lw 2 dt 3 title 'diamond (p = 1)'"]
    set handle [open [file join $folder contours.gp] w]
    puts $handle [join $lines \n]
    close $handle
    ::tewa::gnuplot [file join $folder contours.gp] [file join $folder contours.png] "rcarray: "
    return [file join $folder contours.png]
}
