# Retention study over corners and temperatures

namespace eval ::tewa::retain {
    variable cells {acla_dyn_x1 acla_dir_x1 prop_or_kp_x1}
}

proc ::tewa::retain::run {args} {
    set usage "usage: tewa retain ?-temps {T ...}? ?-corners {C ...}?"
    set options [::tewa::options $usage {-temps {-40 27 125} -corners {}} $args]
    set temps [dict get $options -temps]
    if {[llength $temps] == 0} {
        return -code error "no temperature given; $usage"
    }
    foreach temp $temps {
        if {![string is double -strict $temp] || $temp < -55 || $temp > 175} {
            return -code error "bad temperature '$temp' (a number of degrees C from -55 to 175)"
        }
    }
    set corners [dict get $options -corners]
    if {$corners eq {}} {
        set corners [dict keys [::tewa::corners]]
    }
    foreach corner $corners {
        ::tewa::corner $corner
    }
    cd [::tewa::path]
    set folder [::tewa::run_folder retain]

    # Run the signoff bench at each corner, all temperatures at once
    set table {}
    foreach corner $corners {
        ::tewa::say "retention at $corner, [join $temps {, }] C"
        # signoff exits non-zero here because the rows of cells that are not drawn
        # get no value; the figures of the drawn cells are required below instead
        set runs [::tewa::path build signoff tewa.sim.retention spec retention]
        file delete -force $runs
        catch {exec signoff sim [::tewa::path signoff tewa.toml] retention --corner $corner \
            --at temp=[join $temps ,] >& [file join $folder $corner.log]}
        foreach temp $temps {
            set run [run_folder $runs $corner $temp]
            set figures [figures [file join $run post.log]]
            lappend table [list $corner $temp $figures]
            if {$temp == 125} {
                file copy -force [file join $run retention.dat] [file join $folder $corner.dat]
                plot [file join $folder $corner.dat] [file join $folder retention_$corner.png] $corner [dict get [::tewa::corner $corner] vdd]
            }
        }
    }

    if {125 ni $temps} {
        ::tewa::say "no run at 125 C, so no plots"
    }

    # Write the table and move the results into place
    write_table $table [file join $folder retention.md]
    set out [::tewa::path build retain]
    file delete -force $out
    file rename $folder $out
    ::tewa::say "wrote build/retain/retention.md and [llength [glob -nocomplain -directory $out *.png]] plots"
    return $table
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
    variable cells
    if {![file exists $file]} {
        return -code error "retain: no bench output $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach cell $cells {
        if {![regexp -line "^${cell}_us = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            return -code error "retain: $file has no figure for $cell"
        }
        dict set figures $cell $value
    }
    return $figures
}

proc ::tewa::retain::write_table {table file} {
    variable cells
    set lines [list "Retention of the precharged state (us, 1000 = held through the window)" "" \
        "| corner | temperature (C) | [join $cells { | }] |" \
        "|---|---|[string repeat ---| [llength $cells]]"]
    foreach row $table {
        lassign $row corner temp figures
        set values [lmap cell $cells {dict get $figures $cell}]
        lappend lines "| $corner | $temp | [join $values { | }] |"
    }
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
}

# Plot x and Y (NOR and P) of each cell against time with gnuplot
proc ::tewa::retain::plot {data png corner vdd} {
    set script [file rootname $png].gp
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 900,600 noenhanced"
    puts $handle "set output '[file tail $png]'"
    puts $handle "set title 'Waiting cells at $corner, 125 C'"
    puts $handle "set logscale x"
    puts $handle "set xrange \[1e-9:1e-3\]"
    puts $handle "set yrange \[-0.1:[expr {$vdd + 0.15}]\]"
    puts $handle "set xlabel 'time (s)'"
    puts $handle "set ylabel 'V'"
    puts $handle "set key outside right"
    set curves {}
    foreach {column label} {2 {acla_dyn_x1 x} 4 {acla_dyn_x1 Y} 6 {acla_dir_x1 x} 8 {acla_dir_x1 Y} 10 {prop_or_kp_x1 NOR} 12 {prop_or_kp_x1 P}} {
        lappend curves "'[file tail $data]' using 1:$column with lines title '$label'"
    }
    puts $handle "plot [join $curves {, }]"
    close $handle
    set here [pwd]
    cd [file dirname $png]
    set status [catch {exec gnuplot [file tail $script] 2>@1} message]
    cd $here
    if {$status} {
        return -code error "gnuplot failed on $script: $message"
    }
}
