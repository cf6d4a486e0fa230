# Retention study over corners and temperatures

namespace eval ::tewa::retain {
    variable usage "usage: tewa retain ?-corners {C ...}? ?-temps {T ...}?"

    # A retention time as the post script prints it
    variable number {^(0|[1-9][0-9]*)(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
}

proc ::tewa::retain::run {args} {
    set options [options $args]
    set corners [dict get $options corners]
    set temps [dict get $options temps]
    set command [dict get $options command]
    cd [::tewa::path]
    netlists [::tewa::path] [::tewa::retention::library_cells]
    set limits [limits [::tewa::path signoff tewa.limits.toml]]
    set work [::tewa::run_folder retain]
    file mkdir [file join $work figures]

    # Run the signoff bench at each corner, all temperatures at once
    set runs [::tewa::path build signoff tewa.sim.retention spec retention]
    foreach corner $corners {
        ::tewa::say "retention at $corner, [join $temps {, }] C"
        set log [file join $work $corner.log]
        file delete -force $runs
        set status [catch {exec signoff sim [::tewa::path signoff tewa.toml] retention --corner $corner \
            --at temp=[join $temps ,] >& $log} message details]
        set code 0
        if {$status} {
            set reason [dict get $details -errorcode]
            if {[lindex $reason 0] ne "CHILDSTATUS"} {
                return -code error "retain: cannot run signoff sim at $corner: $message"
            }
            set code [lindex $reason 2]
        }
        set handle [open $log]
        set output [read $handle]
        close $handle
        if {[catch {signoff_check $code $output} cause]} {
            return -code error "retain: signoff sim failed at $corner: $cause (log $log)"
        }

        # Keep the figures and waveforms of each temperature
        set vdd [dict get [::tewa::corner $corner] vdd]
        foreach temp $temps {
            set run [run_folder $runs $corner $temp]
            set figures [figures [file join $run post.log]]
            write_figures [file join $work figures ${corner}_$temp.txt] $corner $temp $vdd $command $figures
            file copy [file join $run retention.dat] [file join $work ${corner}_$temp.dat]
        }
    }
    return [finish $work [::tewa::path build retain] $limits $command]
}

# Read -corners and -temps. Each takes one list, from Magic's prompt as
# -temps {-40 27 125} or from a shell as -temps '{-40 27 125}' or '-40 27 125'.
proc ::tewa::retain::options {arguments} {
    variable usage
    set names {-corners -temps}
    set given [dict create]
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index 2} {
        set key [lindex $arguments $index]
        if {$key ni $names} {
            # Report the rest of an unquoted list with the way to quote it
            set option [lindex $arguments $index-2]
            if {$index >= 2 && $option in $names} {
                set words [list [lindex $arguments $index-1]]
                while {$index < $count && [lindex $arguments $index] ni $names} {
                    lappend words [lindex $arguments $index]
                    incr index
                }
                return -code error "$option takes one list; from a shell, quote it: $option '[join $words]'"
            }
            return -code error "unknown option '$key'; $usage"
        }
        if {$index + 1 >= $count || [lindex $arguments $index+1] in $names} {
            return -code error "$key needs a list; $usage"
        }
        if {[dict exists $given $key]} {
            return -code error "$key is given twice; $usage"
        }
        set value [lindex $arguments $index+1]
        if {[catch {concat {*}$value} items]} {
            return -code error "$key '$value' is not a list: $items"
        }
        dict set given $key $items
    }

    # Check the temperatures
    set temps {-40 27 125}
    if {[dict exists $given -temps]} {
        set temps [dict get $given -temps]
    }
    if {[llength $temps] == 0} {
        return -code error "no temperature given; $usage"
    }
    set seen {}
    foreach temp $temps {
        if {![regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?$} $temp]
                || [scan $temp %f value] != 1 || $value < -55 || $value > 175} {
            return -code error "bad temperature '$temp' (a number of degrees C from -55 to 175)"
        }
        set temp [format %g $value]
        if {$temp in $seen} {
            return -code error "temperature $temp is given twice"
        }
        lappend seen $temp
    }
    set temps $seen

    # Check the corners against the specification
    if {[dict exists $given -corners]} {
        set corners [dict get $given -corners]
        if {[llength $corners] == 0} {
            return -code error "no corner given; $usage"
        }
        foreach corner $corners {
            ::tewa::corner $corner
            if {[llength [lsearch -exact -all $corners $corner]] > 1} {
                return -code error "corner $corner is given twice"
            }
        }
    } else {
        set corners [dict keys [::tewa::corners]]
    }

    set command "tewa retain"
    if {[dict exists $given -corners]} {
        append command " " [list -corners $corners]
    }
    if {[dict exists $given -temps]} {
        append command " " [list -temps $temps]
    }
    return [dict create corners $corners temps $temps command $command]
}

# Check that every cell of the bench has both netlists that signoff simulates
proc ::tewa::retain::netlists {root cells} {
    foreach cell $cells {
        foreach {folder kind} {xschem schematic extracted extracted} {
            set file build/$folder/$cell.spice
            if {![file isfile [file join $root $file]]} {
                return -code error "no $kind netlist $file; run tewa build $cell"
            }
        }
    }
}

# Accept a non-zero exit of signoff sim only where its rows explain it: a row of
# a cell that the bench does not hold yet has no value, or a row of one of its
# cells misses its limit, which the table judges as well. Anything else is an error.
proc ::tewa::retain::signoff_check {code output} {
    if {![string is integer -strict $code]} {
        return -code error "signoff sim gave exit status '$code'"
    }
    if {$code == 0} {
        return
    }
    set lines [split [string trim $output] \n]
    if {$code != 1} {
        return -code error "signoff sim exited with $code: [lindex $lines 0]"
    }
    set cells [::tewa::retention::cells]
    set explained 0
    foreach line $lines {
        set line [string trimright $line]
        if {$line eq {} || [string match {Not a sign-off.*} $line]} {
            continue
        }
        if {[regexp {^retention \S+ temp=\S+: (.*)$} $line -> figures]} {
            if {![regexp {^[a-z0-9_]+=[-+0-9.eE]+(, [a-z0-9_]+=[-+0-9.eE]+)*$} $figures]} {
                return -code error "signoff sim exited with 1: $line"
            }
            continue
        }
        if {[regexp {^row \S+, met: } $line]} {
            continue
        }
        if {[regexp {^row retention_(?:[0-9]+_)?([a-z0-9_]+), missed: } $line -> cell] && $cell in $cells} {
            set explained 1
            continue
        }
        if {[regexp {^row \S+, not measured: [0-9]+ of [0-9]+ runs gave no value: at [^,]+, no line '([a-z0-9_]+)_us = number' was printed} \
                $line -> cell] && $cell ni $cells} {
            set explained 1
            continue
        }
        return -code error "signoff sim exited with 1: $line"
    }
    if {!$explained} {
        return -code error "signoff sim exited with 1, and no row of its output says why"
    }
}

# Find the run folder of one corner and temperature
proc ::tewa::retain::run_folder {runs corner temp} {
    foreach folder [glob -nocomplain -directory $runs -type d ${corner}_temp_*] {
        set value [string range [file tail $folder] [string length ${corner}_temp_] end]
        if {[string is double -strict $value] && $value == $temp} {
            return $folder
        }
    }
    return -code error "retain: signoff left no run of $corner at $temp C under $runs"
}

# Read the figures that the bench's post script printed
proc ::tewa::retain::figures {file} {
    if {![file isfile $file]} {
        return -code error "retain: no bench output $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach cell [::tewa::retention::cells] {
        set values [regexp -all -inline -line "^${cell}_us = (.*)$" $text]
        if {[llength $values] == 0} {
            return -code error "retain: $file has no figure for $cell"
        }
        if {[llength $values] > 2} {
            return -code error "retain: $file has more than one figure for $cell"
        }
        set value [string trim [lindex $values 1]]
        if {![regexp $::tewa::retain::number $value] || $value == Inf} {
            return -code error "retain: $file has '$value' for $cell, which is not a retention time in us"
        }
        dict set figures $cell $value
    }
    return $figures
}

# Keep the figures of one corner and temperature
proc ::tewa::retain::write_figures {file corner temp vdd command figures} {
    set handle [open $file w]
    puts $handle "# Retention figures, written by tewa retain"
    puts $handle "corner = $corner"
    puts $handle "temp = $temp"
    puts $handle "vdd = $vdd"
    puts $handle "command = $command"
    dict for {cell value} $figures {
        puts $handle "${cell}_us = $value"
    }
    close $handle
}

proc ::tewa::retain::read_figures {file} {
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set record [dict create name [file rootname [file tail $file]] figures {}]
    set number 0
    foreach line $lines {
        incr number
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (.+)$} $line -> key value]} {
            return -code error "retain: $file:$number cannot be read: '$line'"
        }
        if {[regexp {^(.+)_us$} $key -> cell]} {
            if {![regexp $::tewa::retain::number $value] || $value == Inf} {
                return -code error "retain: $file:$number has '$value' for $cell, which is not a number"
            }
            dict set record figures $cell $value
        } elseif {$key in {corner temp vdd command}} {
            dict set record $key $value
        } else {
            return -code error "retain: $file:$number has an unknown key '$key'"
        }
    }
    foreach key {corner temp vdd command} {
        if {![dict exists $record $key]} {
            return -code error "retain: $file has no $key"
        }
    }
    if {![regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?$} [dict get $record temp]]} {
        return -code error "retain: $file has temperature '[dict get $record temp]', which is not a number"
    }
    if {![regexp $::tewa::retain::number [dict get $record vdd]] || !([dict get $record vdd] > 0)} {
        return -code error "retain: $file has supply '[dict get $record vdd]', which is not a positive number"
    }
    foreach cell [::tewa::retention::cells] {
        if {![dict exists $record figures $cell]} {
            return -code error "retain: $file has no figure for $cell;\
                run tewa retain -corners [dict get $record corner] -temps [dict get $record temp] again"
        }
    }
    return $record
}

# Move a complete run into place, write the table from every kept run, plot this run,
# and fail if a plot failed or a figure misses its limit
proc ::tewa::retain::finish {work out limits command} {
    # Move this run's figures into place
    set fresh {}
    foreach file [lsort [glob -nocomplain -directory [file join $work figures] *.txt]] {
        lappend fresh [read_figures $file]
    }
    file mkdir [file join $out figures]
    foreach record $fresh {
        set name [dict get $record name]
        file rename -force [file join $work figures $name.txt] [file join $out figures $name.txt]
    }

    # Judge every kept figure against the specification
    set records {}
    foreach file [glob -nocomplain -directory [file join $out figures] *.txt] {
        lappend records [read_figures $file]
    }
    set order [dict keys [::tewa::corners]]
    set records [lsort -command [list [namespace which Order] $order] $records]
    set rows {}
    set misses {}
    foreach record $records {
        set corner [dict get $record corner]
        set temp [dict get $record temp]
        foreach cell [::tewa::retention::cells] {
            set value [dict get $record figures $cell]
            set minimum [limit $limits $cell $corner $temp]
            set verdict [verdict $value $minimum]
            lappend rows [list $corner $temp $cell $value $minimum $verdict]
            if {$verdict eq "FAIL"} {
                lappend misses "$cell at $corner $temp C ($value us, limit $minimum us)"
            }
        }
    }

    # Write the table first, so that a failed plot keeps it
    set names [lmap record $fresh {dict get $record name}]
    set older [lmap record $records {expr {[dict get $record name] in $names ? [continue] : $record}}]
    write_table [file join $work retention.md] $rows $command $older
    file rename -force [file join $work retention.md] [file join $out retention.md]
    ::tewa::say "wrote [::tewa::shown [file join $out retention.md]] ([llength $rows] figures)"

    # Plot this run
    set failures {}
    foreach record $fresh {
        set name [dict get $record name]
        set data [file join $work $name.dat]
        set png [file join $work retention_$name.png]
        if {[catch {plot $data $png [dict get $record corner] [dict get $record temp] [dict get $record vdd]} message]} {
            lappend failures $message
            file delete [file join $out retention_$name.png]
        } else {
            file rename -force $png [file join $out retention_$name.png]
            ::tewa::say "wrote [::tewa::shown [file join $out retention_$name.png]]"
        }
    }
    file delete -force $work

    set errors {}
    if {[llength $failures]} {
        lappend errors "no plot made: [join $failures {; }]"
    }
    if {[llength $misses]} {
        lappend errors "retention below the limit: [join $misses {, }]"
    }
    if {[llength $errors]} {
        return -code error "retain: [join $errors "\n"]"
    }
    return $rows
}

# Sort kept runs by corner, in the specification's order, and then by temperature
proc ::tewa::retain::Order {order first second} {
    set a [lsearch -exact $order [dict get $first corner]]
    set b [lsearch -exact $order [dict get $second corner]]
    if {$a != $b} {
        return [expr {$a < 0 ? 1 : ($b < 0 ? -1 : $a - $b)}]
    }
    if {$a < 0 && [dict get $first corner] ne [dict get $second corner]} {
        return [string compare [dict get $first corner] [dict get $second corner]]
    }
    set difference [expr {[dict get $first temp] - [dict get $second temp]}]
    return [expr {$difference < 0 ? -1 : ($difference > 0 ? 1 : 0)}]
}

proc ::tewa::retain::verdict {value minimum} {
    if {$minimum eq {}} {
        return "no limit at this temperature"
    }
    return [expr {$value >= $minimum ? "pass" : "FAIL"}]
}

proc ::tewa::retain::write_table {file rows command older} {
    set window [format %g [expr {$::tewa::retention::window * 1e6}]]
    set lines [list "# Retention of the precharged state" "" \
        "Each figure is the time from the end of precharge to the first false trigger, in us.\
        A cell that holds through the window reports $window us." "" \
        "Written by `$command`."]
    if {[llength $older]} {
        lappend lines "" "Rows of other corners and temperatures are kept from earlier runs:" ""
        foreach record $older {
            lappend lines "- [dict get $record corner] at [dict get $record temp] C, by `[dict get $record command]`"
        }
    }
    lappend lines "" "| corner | temperature (C) | cell | retention (us) | limit (us) | verdict |" \
        "|---|---|---|---|---|---|"
    foreach row $rows {
        lassign $row corner temp cell value minimum verdict
        if {$minimum eq {}} {
            set minimum -
        } else {
            set minimum "at least $minimum"
        }
        lappend lines "| $corner | $temp | $cell | $value | $minimum | $verdict |"
    }
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
}

# Read the subset of TOML that the specification uses: tables, arrays of tables,
# and keys with strings, numbers, booleans, arrays and inline tables. A value is
# kept with its type, as {string us} or {array {{number -40} {number 27}}}.
proc ::tewa::retain::Toml {file} {
    if {![file isfile $file] || ![file readable $file]} {
        return -code error "retain: cannot read the specification $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set state [dict create text $text position 0 line 1 file $file]
    set tables [list [dict create kind top name {} line 0 keys {}]]
    while 1 {
        Skip state 1
        if {[dict get $state position] >= [string length $text]} {
            break
        }
        set rest [Rest $state]
        set line [dict get $state line]
        if {[regexp {^\[\[[ \t]*([A-Za-z0-9_.-]+)[ \t]*\]\]} $rest match name]} {
            dict incr state position [string length $match]
            lappend tables [dict create kind array name $name line $line keys {}]
        } elseif {[regexp {^\[[ \t]*([A-Za-z0-9_.-]+)[ \t]*\]} $rest match name]} {
            dict incr state position [string length $match]
            lappend tables [dict create kind table name $name line $line keys {}]
        } elseif {[regexp {^([A-Za-z0-9_-]+)[ \t]*=[ \t]*} $rest match key]} {
            dict incr state position [string length $match]
            set value [Value state]
            set table [lindex $tables end]
            if {[dict exists $table keys $key]} {
                return -code error "retain: $file:$line: key $key is given twice"
            }
            dict set table keys $key $value
            lset tables end $table
        } else {
            return -code error "retain: $file:$line: cannot read '[lindex [split $rest \n] 0]'"
        }
        EndOfLine state
    }
    return $tables
}

proc ::tewa::retain::Rest {state} {
    return [string range [dict get $state text] [dict get $state position] end]
}

# Pass over blanks and comments, and over line ends where LINES is set
proc ::tewa::retain::Skip {stateName lines} {
    upvar $stateName state
    set blank [expr {$lines ? {^([ \t\r\n]|#[^\n]*)+} : {^([ \t]|#[^\n]*)+}}]
    if {[regexp $blank [Rest $state] match]} {
        dict incr state position [string length $match]
        dict incr state line [regexp -all \n $match]
    }
}

proc ::tewa::retain::EndOfLine {stateName} {
    upvar $stateName state
    Skip state 0
    set rest [Rest $state]
    if {$rest ne {} && ![regexp {^\r?\n} $rest]} {
        return -code error "retain: [dict get $state file]:[dict get $state line]:\
            unexpected '[lindex [split $rest \n] 0]' after a value"
    }
}

proc ::tewa::retain::Value {stateName} {
    upvar $stateName state
    set rest [Rest $state]
    set where "retain: [dict get $state file]:[dict get $state line]"
    set first [string index $rest 0]
    if {$first eq "\""} {
        if {![regexp {^"((?:[^"\\\n]|\\["\\])*)"} $rest match body]} {
            return -code error "$where: unterminated string"
        }
        dict incr state position [string length $match]
        return [list string [string map {\\\" \" \\\\ \\} $body]]
    }
    if {$first eq "\["} {
        dict incr state position
        set items {}
        while 1 {
            Skip state 1
            set rest [Rest $state]
            if {[string index $rest 0] eq "\]"} {
                dict incr state position
                return [list array $items]
            }
            if {$rest eq {}} {
                return -code error "$where: unterminated array"
            }
            lappend items [Value state]
            Skip state 1
            set next [string index [Rest $state] 0]
            if {$next eq ","} {
                dict incr state position
            } elseif {$next ne "\]"} {
                return -code error "retain: [dict get $state file]:[dict get $state line]: expected , or \] in an array"
            }
        }
    }
    if {$first eq "\{"} {
        dict incr state position
        set keys [dict create]
        while 1 {
            Skip state 0
            set rest [Rest $state]
            if {[string index $rest 0] eq "\}"} {
                dict incr state position
                return [list table $keys]
            }
            if {![regexp {^([A-Za-z0-9_-]+)[ \t]*=[ \t]*} $rest match key]} {
                return -code error "$where: cannot read the inline table at '[lindex [split $rest \n] 0]'"
            }
            dict incr state position [string length $match]
            dict set keys $key [Value state]
            Skip state 0
            set next [string index [Rest $state] 0]
            if {$next eq ","} {
                dict incr state position
            } elseif {$next ne "\}"} {
                return -code error "$where: expected , or \} in an inline table"
            }
        }
    }
    if {[regexp {^(true|false)(?=[ \t\r\n,\]\}#]|$)} $rest match]} {
        dict incr state position [string length $match]
        return [list boolean $match]
    }
    if {[regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?(?=[ \t\r\n,\]\}#]|$)} $rest match]} {
        dict incr state position [string length $match]
        return [list number $match]
    }
    return -code error "$where: cannot read the value '[lindex [split $rest \n] 0]'"
}

# Read the retention rows of the specification: every [[spec]] row whose figure
# is retention.CELL_us, with its least value and the temperatures it applies at
proc ::tewa::retain::limits {file} {
    set known {name figure min unit at about corners reason out_of_reach}
    set rules {}
    foreach table [Toml $file] {
        if {[dict get $table kind] ne "array" || [dict get $table name] ne "spec"} {
            continue
        }
        set keys [dict get $table keys]
        set where "retain: $file:[dict get $table line]"
        set name {}
        set figure {}
        if {[dict exists $keys name]} {
            lassign [dict get $keys name] type name
        }
        if {[dict exists $keys figure]} {
            lassign [dict get $keys figure] type figure
        }
        if {![string match retention* $name] && ![string match retention.* $figure]} {
            continue
        }

        # Check every key of a retention row
        foreach key {name figure min at} {
            if {![dict exists $keys $key]} {
                return -code error "$where: row '$name' has no $key"
            }
        }
        dict for {key value} $keys {
            if {$key ni $known} {
                return -code error "$where: row $name has '$key', which tewa retain cannot judge"
            }
        }
        if {[lindex [dict get $keys name] 0] ne "string" || ![regexp {^retention\.([a-z0-9_]+)_us$} $figure -> cell]} {
            return -code error "$where: row $name has figure '$figure', not retention.CELL_us"
        }
        lassign [dict get $keys min] type minimum
        if {$type ne "number"} {
            return -code error "$where: row $name has a min that is not a number"
        }
        if {[dict exists $keys unit] && [dict get $keys unit] ne {string us}} {
            return -code error "$where: row $name has unit '[lindex [dict get $keys unit] 1]', not us"
        }
        lassign [dict get $keys at] type at
        if {$type ne "table" || [dict keys $at] ne {temp} || [lindex [dict get $at temp] 0] ne "array"} {
            return -code error "$where: row $name must have at = {temp = \[...\]} and nothing else in at"
        }
        set temps {}
        foreach item [lindex [dict get $at temp] 1] {
            if {[lindex $item 0] ne "number"} {
                return -code error "$where: row $name has a temperature that is not a number"
            }
            lappend temps [lindex $item 1]
        }
        if {[llength $temps] == 0} {
            return -code error "$where: row $name has no temperature"
        }
        set corners {}
        if {[dict exists $keys corners]} {
            lassign [dict get $keys corners] type items
            if {$type ne "array" || [llength $items] == 0} {
                return -code error "$where: row $name has corners that are not a list of names"
            }
            foreach item $items {
                if {[lindex $item 0] ne "string"} {
                    return -code error "$where: row $name has a corner that is not a name"
                }
                lappend corners [lindex $item 1]
            }
        }
        lappend rules [dict create row $name cell $cell min $minimum temps $temps corners $corners]
    }
    if {[llength $rules] == 0} {
        return -code error "retain: $file has no retention row"
    }
    return $rules
}

# The strictest least value that applies to a cell at a corner and temperature,
# or nothing where no row applies
proc ::tewa::retain::limit {rules cell corner temp} {
    set result {}
    foreach rule $rules {
        if {[dict get $rule cell] ne $cell} {
            continue
        }
        if {[llength [dict get $rule corners]] && $corner ni [dict get $rule corners]} {
            continue
        }
        set applies 0
        foreach value [dict get $rule temps] {
            if {$value == $temp} {
                set applies 1
            }
        }
        if {$applies && ($result eq {} || [dict get $rule min] > $result)} {
            set result [dict get $rule min]
        }
    }
    return $result
}

# Write the gnuplot script of x and Y (NOR and P) of each cell against time
proc ::tewa::retain::plot_script {data png corner temp vdd} {
    set start $::tewa::retention::start
    set end [expr {$start + $::tewa::retention::window}]
    set lines [list "set terminal pngcairo size 900,600 noenhanced" \
        "set output '[file tail $png]'" \
        "set title 'Waiting cells at $corner, $temp C'" \
        "set logscale x" \
        "set xrange \[1e-9:$end\]" \
        "set autoscale y" \
        "set offsets 0, 0, graph 0.05, graph 0.05" \
        "set xlabel 'time (s)'" \
        "set ylabel 'V'" \
        "set key outside right"]
    set curves {}
    set column 2
    foreach node $::tewa::retention::nodes {
        lassign $node cell signal
        lappend curves "'[file tail $data]' using 1:$column with lines title '$cell $signal'"
        incr column 2
    }
    lappend curves "[expr {$vdd / 2.0}] with lines dashtype 2 linecolor 'black' title 'VDD/2'"
    lappend lines "plot [join $curves {, }]"
    return [join $lines \n]\n
}

proc ::tewa::retain::plot {data png corner temp vdd} {
    set script [file rootname $png].gp
    set handle [open $script w]
    puts -nonewline $handle [plot_script $data $png $corner $temp $vdd]
    close $handle
    ::tewa::gnuplot $script $png
}
