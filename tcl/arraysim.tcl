# Compact arrays in ngspice

source [file join [file dirname [file dirname [file normalize [info script]]]] arrays schematic.tcl]

namespace eval ::tewa::arraysim {
    variable sizes {8 16}

    # Cycle edges (ns): PRE_N rises, DIS falls, then U and M rise, each with one ramp
    variable precharge_end 0.4
    variable discharge_end 0.6
    variable apply 0.8
    variable ramp 0.02

    # One neighbour step takes 66 ps at tt 27 C and 105 ps at ss 125 C in the 8 x 8
    # schematic, and 247 ps at ss 125 C in a line of extracted cells with 2.5 fF of wiring.
    # The window gives every pixel of the array 0.5 ns, so that a path through all of them
    # still fits at the slow corners after extraction.
    variable step_bound 0.5

    # Largest time step (ns), so that a quiet window still gets samples
    variable largest_step 2.0

    # Y must end within a tenth of VDD of a rail, or it is taken to be still moving
    variable rail 0.1
    variable least_samples 10

    # Options of the characteriser, less its tight truncation tolerance, with abstol set to
    # 1e-9 times VDD in the deck. The default truncation tolerance halves the run and moves
    # arrivals of the extracted 8 x 8 array by 1.3 % (spiralwall8 at sf 125 C). Keep Gear and
    # the charge and current tolerances: with the trapezoidal rule the spiral image stopped on
    # a time step too small, and with ngspice's default tolerances spiralwall8 did at sf 125 C.
    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16"
}

# Evaluation window of an array (ns)
proc ::tewa::arraysim::window {size} {
    variable sizes
    variable step_bound
    if {$size ni $sizes} {
        return -code error "arraysim: no array of size $size (sizes [join $sizes {, }])"
    }
    return [expr {$size * $size * $step_bound}]
}

# Start and end of the evaluation in a cycle (ns); arrivals count from the start
proc ::tewa::arraysim::cycle {size} {
    variable apply
    variable ramp
    set start [expr {$apply + $ramp / 2.0}]
    return [dict create start $start stop [expr {$start + [window $size]}]]
}

# Port list of acla_arrayN, as the array's schematic generator writes it
proc ::tewa::arraysim::ports {size} {
    return [::tewa::arrays::spice_ports $size]
}

# Check that a netlist defines acla_arrayN with the array's ports in order
proc ::tewa::arraysim::check_netlist {file size} {
    set cell acla_array$size
    if {![file isfile $file]} {
        return -code error "arraysim: no netlist $file of $cell"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle

    # Join the .subckt line with its continuations
    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {$found ne {}} {
            if {![string match +* $line]} {
                break
            }
            append found " [string range $line 1 end]"
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set found $line
            set at $number
        }
    }
    if {$found eq {}} {
        return -code error "arraysim: $file has no .subckt $cell"
    }
    set ports [lrange [regexp -all -inline {\S+} $found] 2 end]
    set want [ports $size]
    if {$ports ne $want} {
        set index 0
        foreach port $ports expected $want {
            if {$port ne $expected} {
                break
            }
            incr index
        }
        return -code error "arraysim: $file:$at: port [expr {$index + 1}] of $cell is\
            '[lindex $ports $index]', expected '[lindex $want $index]'"
    }
    return $file
}

# Write a header for a corner of the specification, in the form that signoff gives its benches
proc ::tewa::arraysim::header {file cornerName temp} {
    set corner [::tewa::corner $cornerName]
    if {![string is double -strict $temp] || $temp < -55 || $temp > 175} {
        return -code error "bad temperature '$temp' (a number of degrees C from -55 to 175)"
    }
    set models [file join [::tewa::pdk_root] ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file isfile $models]} {
        return -code error "arraysim: the kit has no $models"
    }
    set vdd [dict get $corner vdd]
    set lines [list "* $cornerName corner at $temp C, written by tewa arraysim" \
        ".lib \"$models\" mos_[dict get $corner process]" \
        ".temp $temp" \
        ".param vdd=$vdd"]
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
    return [dict create file $file vdd $vdd temp $temp corner $cornerName]
}

# Load the kit's compiled models in the run folder, one thread
proc ::tewa::arraysim::spiceinit {folder} {
    set osdi [file join [::tewa::pdk_root] ihp-sg13g2 libs.tech ngspice osdi]
    set lines {}
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set file [file join $osdi $model.osdi]
        if {![file isfile $file]} {
            return -code error "arraysim: the kit has no $file"
        }
        lappend lines "osdi '$file'"
    }
    lappend lines "set num_threads=1"
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

proc ::tewa::arraysim::Pwl {level vdd} {
    variable apply
    variable ramp
    return [format "0 0 %gn 0 %gn %g" $apply [expr {$apply + $ramp}] [expr {$level * $vdd}]]
}

# Write a deck that runs one cycle for each image: a list of dicts of name, u and m
proc ::tewa::arraysim::deck {folder size netlist header vdd images title} {
    variable precharge_end
    variable discharge_end
    variable ramp
    variable largest_step
    variable options
    set count [expr {$size * $size}]
    set stop [dict get [cycle $size] stop]
    set names {}
    foreach image $images {
        set name [dict get $image name]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || $name in $names} {
            return -code error "arraysim: bad or repeated image name '$name'"
        }
        lappend names $name
        foreach map {u m} {
            set checked [::tewa::image::check [dict get $image $map] "$map of $name"]
            if {[dict get $checked width] != $size || [dict get $checked height] != $size} {
                return -code error "arraysim: $map of $name is [dict get $checked width] x\
                    [dict get $checked height], but the array is $size x $size"
            }
        }
    }

    # Feed the array from a net that is not named VDD. With the header's .param vdd, ngspice 45
    # turns a node of that name into {vdd} three subcircuits down, which leaves every cell of
    # a hierarchical array unpowered.
    set lines [list "* $title, written by tewa arraysim" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".option $options abstol=[expr {1e-9 * $vdd}]" \
        "VSUPPLY SUPPLY 0 $vdd" \
        [format "VDIS DIS 0 PWL(0 %g %gn %g %gn 0)" $vdd $discharge_end $vdd [expr {$discharge_end + $ramp}]] \
        [format "VPRE_N PRE_N 0 PWL(0 0 %gn 0 %gn %g)" $precharge_end [expr {$precharge_end + $ramp}] $vdd]]
    foreach name {U M} {
        for {set pixel 0} {$pixel < $count} {incr pixel} {
            lappend lines "V${name}_$pixel ${name}_$pixel 0 PWL([Pwl 0 $vdd])"
        }
    }
    lappend lines "X1 [join [lrange [ports $size] 0 end-2]] SUPPLY 0 acla_array$size"
    set probes [lmap pixel [lsearch -all [lrepeat $count x] x] {string cat v(Y_ $pixel )}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10" "save [join $probes]"

    # Apply each image's levels, then run its cycle from the precharged state
    set plan {}
    set number 0
    foreach image $images {
        incr number
        set name [dict get $image name]
        foreach map {u m} {
            set levels [concat {*}[dict get [::tewa::image::check [dict get $image $map]] rows]]
            set source [string toupper $map]
            set pixel 0
            foreach level $levels {
                lappend lines "alter @V${source}_$pixel\[pwl\] = \[ [Pwl $level $vdd] \]"
                incr pixel
            }
        }
        lappend lines [format "tran 50p %gn 0 %gn" $stop $largest_step] \
            "wrdata $name.dat [join $probes]" \
            "destroy all" \
            "echo @arraysim $number $name"
        lappend plan [dict create name $name file [file join $folder $name.dat]]
    }
    lappend lines "quit" ".endc" ".end"
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $lines \n]
    close $handle
    return $plan
}

# Run the deck in its folder, logging all that ngspice prints and showing its progress.
# With a stop time (ns), the simulated time of a single cycle shows as well, at 1, 2, 4 ... ns.
proc ::tewa::arraysim::simulate {folder count {label arraysim} {stop {}}} {
    if {[auto_execok ngspice] eq {}} {
        return -code error "arraysim: ngspice is not on PATH, so the array cannot be simulated"
    }

    # Leave ngspice's output unbuffered, so that its reference values show while it runs
    set command [list ngspice -b deck.sp]
    if {[auto_execok stdbuf] ne {}} {
        set command [list stdbuf -o0 {*}$command]
    }
    set log [file join $folder ngspice.log]
    set here [pwd]
    cd $folder
    set status [catch {open "|$command 2>@1" r} pipe]
    cd $here
    if {$status} {
        return -code error "arraysim: cannot start ngspice: $pipe"
    }
    set handle [open $log w]
    set done 0
    set next 1.0
    set started [::tewa::now_ms]
    while {[gets $pipe line] >= 0} {
        puts $handle $line
        if {[regexp {^@arraysim ([0-9]+) (\S+)$} $line -> number name]} {
            set done $number
            puts [format "%s: %s done, %d of %d, %.0f s" $label $name $number $count \
                [expr {([::tewa::now_ms] - $started) / 1000.0}]]
            flush stdout
        } elseif {$stop ne {} && [regexp {^\s*Reference value\s*:\s*(\S+)\s*$} $line -> time]
                && [string is double -strict $time] && $time * 1e9 >= $next} {
            puts [format "%s: %.1f of %g ns simulated, %.0f s" $label [expr {$time * 1e9}] $stop \
                [expr {([::tewa::now_ms] - $started) / 1000.0}]]
            flush stdout
            while {$next <= $time * 1e9} {
                set next [expr {$next * 2}]
            }
        }
    }
    close $handle
    set status [catch {close $pipe}]

    set text [::tewa::Content $log]
    if {$status || [regexp -line {^\s*(Error|ERROR)\M.*$} $text line]} {
        return -code error "arraysim: ngspice failed (log [::tewa::shown $log]):\n[::tewa::tail_of $log 15]"
    }
    if {[regexp -nocase -line {(doAnalyses|timestep too small|singular matrix).*$} $text line]} {
        return -code error "arraysim: ngspice could not finish a run (log [::tewa::shown $log]): $line"
    }
    if {$done != $count} {
        return -code error "arraysim: ngspice finished $done of $count cycles (log [::tewa::shown $log])"
    }
}

# Read a wrdata file of one time column and the Y of every pixel, by name
proc ::tewa::arraysim::read_wave {file size} {
    variable least_samples
    if {![file isfile $file]} {
        return -code error "arraysim: no waveform file $file"
    }
    set lines [split [::tewa::Content $file] \n]
    while {[llength $lines] && [string trim [lindex $lines end]] eq {}} {
        set lines [lrange $lines 0 end-1]
    }
    set count [expr {$size * $size}]
    set want [list time {*}[lmap pixel [lsearch -all [lrepeat $count x] x] {string cat v(y_ $pixel )}]]
    set columns [expr {$count + 1}]

    # Check the column names
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    foreach name $names expected $want column [lsearch -all [concat $names $want] *] {
        if {$name eq $expected} {
            continue
        }
        if {$name eq {}} {
            return -code error "arraysim: $file:1: [llength $names] columns, so column\
                [expr {$column + 1}] ($expected) is missing"
        }
        if {$expected eq {}} {
            return -code error "arraysim: $file:1: [llength $names] columns, more than the $columns of the array"
        }
        return -code error "arraysim: $file:1: column [expr {$column + 1}] is '$name', expected '$expected'"
    }

    # Read the samples
    set times {}
    set values [lrepeat $count {}]
    set number 1
    set previous {}
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            return -code error "arraysim: $file:$number: [llength $fields] values, expected $columns"
        }
        set column 0
        foreach field $fields {
            incr column
            if {![string is double -strict $field] || [string match -nocase *inf* $field]
                    || [string match -nocase *nan* $field]} {
                return -code error "arraysim: $file:$number: '$field' in column $column is not a finite number"
            }
        }
        set time [lindex $fields 0]
        if {$previous ne {} && $time <= $previous} {
            return -code error "arraysim: $file:$number: time $time does not increase from $previous"
        }
        set previous $time
        lappend times $time
        set pixel 0
        foreach value [lrange $fields 1 end] {
            lset values $pixel end+1 $value
            incr pixel
        }
    }
    if {[llength $times] < $least_samples} {
        return -code error "arraysim: $file has [llength $times] samples, fewer than $least_samples"
    }
    return [dict create file $file times $times values $values]
}

# Final map and arrivals of one cycle: Y at the window's end, high above VDD/2, and the
# first rise past VDD/2 after the start (ps from the start, {} where Y never got there)
proc ::tewa::arraysim::measure {wave size vdd start stop} {
    variable rail
    set file [dict get $wave file]
    set times [dict get $wave times]
    set scale 1e-9
    set from [expr {$start * $scale}]
    set to [expr {$stop * $scale}]

    # Allow a femtosecond for the printed end time
    if {[lindex $times 0] > $from || [lindex $times end] < $to - 1e-15} {
        return -code error "arraysim: $file runs from [Nanoseconds [lindex $times 0]] to\
            [Nanoseconds [lindex $times end]] ns, which does not cover the window from $start to $stop ns"
    }
    set to [expr {min($to, [lindex $times end])}]
    if {[llength [dict get $wave values]] != $size * $size} {
        return -code error "arraysim: $file holds [llength [dict get $wave values]] pixels, not $size x $size"
    }

    set level [expr {$vdd / 2.0}]
    set low [expr {$rail * $vdd}]
    set high [expr {(1.0 - $rail) * $vdd}]
    set first [::tewa::waveform::Index $times $from]
    set count [llength $times]
    set bits {}
    set arrivals {}
    set pixel 0
    foreach values [dict get $wave values] {
        set where "arraysim: $file: Y of pixel [expr {$pixel / $size}],[expr {$pixel % $size}]"
        set begin [::tewa::waveform::settle $times $values $from]
        if {$begin >= $low} {
            return -code error "$where is [format %.3f $begin] V at the start of the evaluation,\
                not low after the precharge"
        }

        # Take the first rising crossing after the start
        set crossing {}
        for {set index $first} {$index < $count - 1} {incr index} {
            set v1 [lindex $values $index+1]
            if {$v1 < $level} {
                continue
            }
            set v0 [lindex $values $index]
            if {$v0 >= $level} {
                continue
            }
            set t0 [lindex $times $index]
            set t1 [lindex $times $index+1]
            set time [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$time > $from} {
                set crossing $time
                break
            }
        }
        if {$crossing ne {} && $crossing > $to} {
            set crossing {}
        }

        # Refuse a level between the rails at the end
        set final [::tewa::waveform::settle $times $values $to]
        if {$final > $low && $final < $high} {
            return -code error "$where is [format %.3f $final] V at the end of the window ($stop ns),\
                between the rails, so it is still moving"
        }
        set bit [expr {$final > $level}]
        if {$bit && $crossing eq {}} {
            return -code error "$where is high at the end of the window but never rose past VDD/2 in it"
        }
        if {!$bit && $crossing ne {}} {
            return -code error "$where rose past VDD/2 at [Nanoseconds $crossing] ns but is low at the end of the window"
        }
        lappend bits $bit
        lappend arrivals [expr {$crossing eq {} ? {} : ($crossing - $from) * 1e12}]
        incr pixel
    }
    return [dict create y [dict create width $size height $size rows [Rows $bits $size]] \
        arrival [Rows $arrivals $size]]
}

proc ::tewa::arraysim::Rows {items size} {
    set rows {}
    for {set first 0} {$first < [llength $items]} {incr first $size} {
        lappend rows [lrange $items $first [expr {$first + $size - 1}]]
    }
    return $rows
}

proc ::tewa::arraysim::Nanoseconds {seconds} {
    return [format %.3f [expr {$seconds * 1e9}]]
}

# Pixels in which a simulated map differs from the reference: row, column, simulated, reference
proc ::tewa::arraysim::differences {simulated reference} {
    set simulated [::tewa::image::check $simulated "the simulated map"]
    set reference [::tewa::image::check $reference "the reference map"]
    foreach key {width height} {
        if {[dict get $simulated $key] != [dict get $reference $key]} {
            return -code error "arraysim: the simulated map is [dict get $simulated width] x\
                [dict get $simulated height], the reference [dict get $reference width] x\
                [dict get $reference height]"
        }
    }
    set found {}
    set row 0
    foreach ours [dict get $simulated rows] theirs [dict get $reference rows] {
        set col 0
        foreach a $ours b $theirs {
            if {$a != $b} {
                lappend found [list $row $col $a $b]
            }
            incr col
        }
        incr row
    }
    return $found
}

# Describe the differing pixels in one line
proc ::tewa::arraysim::describe {found} {
    return [join [lmap pixel $found {
        lassign $pixel row col ours theirs
        string cat "$row,$col (Y " [expr {$ours ? "high" : "low"}] ", reference " [expr {$theirs ? "high" : "low"}] ")"
    }] {, }]
}

# Simulate a list of images in one ngspice session and measure every cycle
proc ::tewa::arraysim::run {folder size netlist header vdd images {label arraysim}} {
    check_netlist $netlist $size
    if {![file isfile $header]} {
        return -code error "arraysim: no header $header"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        return -code error "arraysim: bad supply '$vdd' (a positive number of volts)"
    }
    spiceinit $folder
    set title "acla_array$size, [llength $images] images"
    set plan [deck $folder $size [file normalize $netlist] [file normalize $header] $vdd $images $title]
    set cycle [cycle $size]
    simulate $folder [llength $plan] $label [expr {[llength $plan] == 1 ? [dict get $cycle stop] : {}}]
    set results {}
    foreach entry $plan {
        set wave [read_wave [dict get $entry file] $size]
        set result [measure $wave $size $vdd [dict get $cycle start] [dict get $cycle stop]]
        lappend results [dict merge $result [dict create name [dict get $entry name]]]
    }
    return $results
}
