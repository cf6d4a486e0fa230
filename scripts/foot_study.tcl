# Foot width against the delay ratio of acla_dyn_x1

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform arraysim gamma gammacell} {
    source [file join $::tewa::root tcl $part.tcl]
}

namespace eval ::tewa::footstudy {
    variable usage "usage: tclsh scripts/foot_study.tcl ?-widths {0.3 0.6 1.0 1.5}? ?-corner tt? ?-temp 27?\
        ?-extracted 1|0? (runs the gamma_cell line and staircase on the schematic acla_array16 with each\
        width of the foot Mu, and on the extracted array as drawn, and prints T_C, T_S, gamma and p)"
    variable schematic build/arrays/acla_array16.spice
    variable extracted build/extracted/acla_array16.spice
}

# Copy the schematic array with Mu of the given width (um)
proc ::tewa::footstudy::netlist {source width destination} {
    if {![string is double -strict $width] || !($width >= 0.15) || !($width <= 10.0)} {
        return -code error "foot_study: bad width '$width' (um, from 0.15 to 10)"
    }
    if {![file isfile $source]} {
        return -code error "foot_study: no schematic array $source (run make arrays)"
    }
    set lines [split [::tewa::Content $source] \n]
    set found 0
    set number 0
    foreach line $lines {
        if {[regexp {^(XMu\s+foot\s+U\s+VSS\s+VSS\s+sg13_lv_nmos\s+)w=\S+(\s.*)$} $line -> head tail]} {
            lset lines $number "${head}w=${width}u$tail"
            incr found
        }
        incr number
    }
    if {$found != 1} {
        return -code error "foot_study: $source holds $found lines of Mu (XMu foot U VSS VSS sg13_lv_nmos), not one"
    }
    set handle [open $destination w]
    puts -nonewline $handle "* acla_array16 with Mu w=${width}u, written by scripts/foot_study.tcl\n[join $lines \n]"
    close $handle
    return $destination
}

proc ::tewa::footstudy::main {arguments} {
    variable usage
    variable schematic
    variable extracted
    set options [::tewa::options $usage {-widths {0.3 0.6 1.0 1.5} -corner tt -temp 27 -extracted 1} $arguments]
    set cornerName [dict get $options -corner]
    set temp [dict get $options -temp]
    if {[dict get $options -extracted] ni {0 1}} {
        return -code error "foot_study: -extracted must be 0 or 1; $usage"
    }
    set folder [::tewa::run_folder foot_study]
    set written [::tewa::arraysim::header [file join $folder header.spice] $cornerName $temp]
    set vdd [dict get $written vdd]

    # Plan the runs: each width on the schematic, then the drawn cell
    set runs {}
    foreach width [dict get $options -widths] {
        set work [file join $folder mu_$width]
        file mkdir $work
        set file [netlist [::tewa::path $schematic] $width [file join $work acla_array16.spice]]
        lappend runs [dict create view schematic width $width netlist $file work $work]
    }
    if {[dict get $options -extracted]} {
        set work [file join $folder extracted]
        file mkdir $work
        lappend runs [dict create view extracted width 0.6 netlist [::tewa::path $extracted] work $work]
    }

    set started [::tewa::now_ms]
    set rows {}
    set failed 0
    set number 0
    foreach run $runs {
        incr number
        dict with run {}
        set label "foot_study $number/[llength $runs] $view Mu ${width}u"
        puts "$label: started at [format %.0f [expr {([::tewa::now_ms] - $started) / 1000.0}]] s"
        flush stdout
        if {[catch {::tewa::gammacell::measure $work $netlist [dict get $written file] $vdd $label} figures]} {
            lappend rows [format "| %-10s | %5s | %s |" $view $width $figures]
            incr failed
            continue
        }
        dict with figures {
            lappend rows [format "| %-10s | %5s | %7.2f | %7.2f | %6.4f | %6.3f |" \
                $view $width $cardinal_ps $staircase_ps $gamma $p_norm]
        }
    }

    puts ""
    puts "Mu width study, $cornerName corner at $temp C, VDD $vdd V, scripts/foot_study.tcl on\
        [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]: acla_array16 line on row 8 and\
        staircase from 0,0, steps read between cells 4 and 11"
    puts ""
    puts "| View       | Mu um | T_C ps  | T_S ps  | gamma  | p      |"
    puts "|------------|-------|---------|---------|--------|--------|"
    foreach row $rows {
        puts $row
    }
    puts [format "foot_study: %d runs in %.0f s" [llength $runs] [expr {([::tewa::now_ms] - $started) / 1000.0}]]
    if {$failed} {
        return -code error "foot_study: $failed of [llength $runs] runs failed (folder [::tewa::shown $folder])"
    }
    file delete -force $folder
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::tewa::footstudy::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
