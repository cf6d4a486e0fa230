# Delay ratio and p-norm

namespace eval ::tewa::gamma {}

# Gamma of a cell from its cardinal step and its staircase step: the staircase
# step is one single-input delay and one two-input delay, so gamma is the
# single-input step over the two-input step
proc ::tewa::gamma::ratio {cardinal staircase} {
    foreach {name value} [list cardinal $cardinal staircase $staircase] {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            return -code error "gamma: the $name step '$value' is not a positive time"
        }
    }
    if {!($staircase > $cardinal)} {
        return -code error "gamma: the staircase step $staircase is not longer than the cardinal step $cardinal"
    }
    return [expr {double($cardinal) / ($staircase - $cardinal)}]
}

# p of the p-norm by equation (4), gamma = 2^(1 - 1/p); a norm needs 1 <= gamma <= 2,
# and gamma = 2 is the chessboard norm, p = Inf
proc ::tewa::gamma::p_norm {gamma} {
    if {![string is double -strict $gamma] || $gamma < 1.0 || $gamma > 2.0} {
        return -code error "gamma: $gamma lies outside 1 to 2, where equation (4) gives no norm"
    }
    if {$gamma == 2.0} {
        return Inf
    }
    return [expr {1.0 / (1.0 - log($gamma) / log(2.0))}]
}

# tewa gamma

namespace eval ::tewa::gamma {
    variable usage "usage: tewa gamma -ref rc|cell ?-array N? ?-corner CORNER? ?-temp T?"
    variable rc_size 33
    variable cell_size 16
    variable corner tt

    # The event model and ngspice must agree this closely on every pixel and on gamma. The open
    # switches' 1 GOhm shortens each stage by about 5e-5 of the time since the start. The event
    # model takes this exactly, while ngspice, which changes a switch at a time point, shows it
    # only once it adds up to a 5 ps step, so the two part by up to 0.08 % at 33 x 33.
    variable agreement 0.01

    # The probes' crossings in the waveform files and in the measured map are the same
    # ngspice run read two ways
    variable readings 1e-4
}

proc ::tewa::gamma::run {args} {
    variable usage
    variable rc_size
    variable cell_size
    variable corner
    set options [::tewa::options $usage {-array {} -ref {} -corner {} -temp {}} $args]
    set size [dict get $options -array]
    set cornerName [dict get $options -corner]
    set temp [dict get $options -temp]

    # Check every input before anything runs
    switch -- [dict get $options -ref] {
        rc {
            foreach key {-corner -temp} {
                if {[dict get $options $key] ne {}} {
                    return -code error "$key applies to -ref cell only: the switched-RC array has ideal\
                        switches and capacitors, with no process, supply or temperature; $usage"
                }
            }
            if {$size eq {}} {
                set size $rc_size
            }
            ::tewa::rcarray::check_size $size
            foreach tool {ngspice gnuplot} {
                if {[auto_execok $tool] eq {}} {
                    return -code error "gamma: $tool is not on PATH"
                }
            }
            return [Rc $size]
        }
        cell {
            if {$size ne {} && $size ne $cell_size} {
                return -code error "-array $size: the cell's gamma is measured on the extracted acla_array$cell_size only; $usage"
            }
            if {$cornerName eq {}} {
                set cornerName $corner
            }
            set found [::tewa::corner $cornerName]
            if {$temp eq {}} {
                set temp [dict get $found temp]
            }
            if {![string is double -strict $temp] || $temp < -55 || $temp > 175} {
                return -code error "bad temperature '$temp' (a number of degrees C from -55 to 175)"
            }
            set netlist [::tewa::path build extracted acla_array$cell_size.spice]
            if {![file isfile $netlist]} {
                return -code error "gamma: -ref cell needs the extracted netlist [::tewa::shown $netlist], which is missing;\
                    run make arrays to build it"
            }
            ::tewa::arraysim::check_netlist $netlist $cell_size
            ::tewa::pdk_root
            Gammacell
            return [Cell $cornerName [format %g $temp] $netlist]
        }
        {} {
            return -code error "-ref is missing; $usage"
        }
        default {
            return -code error "unknown reference '[dict get $options -ref]' (-ref rc or -ref cell); $usage"
        }
    }
}

# Load the measurement of the cell's gamma, or say that it is not there
proc ::tewa::gamma::Gammacell {} {
    if {[llength [info commands ::tewa::gammacell::measure]]} {
        return
    }
    set file [::tewa::path tcl gammacell.tcl]
    if {![file isfile $file]} {
        return -code error "gamma: -ref cell needs ::tewa::gammacell::measure from tcl/gammacell.tcl,\
            which is not written yet"
    }
    uplevel #0 [list source $file]
    if {![llength [info commands ::tewa::gammacell::measure]]} {
        return -code error "gamma: tcl/gammacell.tcl defines no ::tewa::gammacell::measure"
    }
}

proc ::tewa::gamma::Seconds {started} {
    return [format %.1f [expr {([::tewa::now_ms] - $started) / 1000.0}]]
}

# Compare ngspice and the event model pixel by pixel and on gamma; the worst pixel of each pattern
proc ::tewa::gamma::agree {spiceMaps eventMaps spiceGamma eventGamma} {
    variable agreement
    set worst [dict create]
    dict for {pattern map} $spiceMaps {
        set found [::tewa::rcarray::compare $map [dict get $eventMaps $pattern]]
        dict set worst $pattern $found
        if {[dict get $found relative] > $agreement} {
            return -code error [format "gamma: in the %s run pixel %d,%d arrives at %.4f ns in ngspice and at %.4f ns\
                in the event model, %.2f %% apart, more than the %g %% allowed" $pattern \
                [dict get $found row] [dict get $found col] [dict get $found first] [dict get $found second] \
                [expr {100 * [dict get $found relative]}] [expr {100 * $agreement}]]
        }
    }
    if {abs($spiceGamma - $eventGamma) > $agreement * $eventGamma} {
        return -code error [format "gamma: ngspice gives gamma = %.4f and the event model %.4f, more than %g %% apart" \
            $spiceGamma $eventGamma [expr {100 * $agreement}]]
    }
    return $worst
}

# The switched-RC array in ngspice and in the event model
proc ::tewa::gamma::Rc {size} {
    variable readings
    set patterns {column diagonal centre}
    set command "tewa gamma -ref rc -array $size"
    set work [::tewa::run_folder gamma]

    set started [::tewa::now_ms]
    ::tewa::say "running the switched-RC array of $size x $size gates in ngspice, one run each for a column,\
        a diagonal and a centre marker, [format %g [::tewa::rcarray::stop $size]] ns a run"
    set spiceMaps [::tewa::rcarray::simulate $work $size $patterns tewa]
    set spice [::tewa::rcarray::figures $work $size]
    set spiceTime [Seconds $started]

    # Check the waveform files against the measured map at the probes
    foreach pattern {column diagonal} {
        set crossings [::tewa::rcarray::read_probes [file join $work $pattern.dat] $size]
        foreach pixel [::tewa::rcarray::probes $size] crossing $crossings {
            set measured [lindex [dict get $spiceMaps $pattern] {*}$pixel]
            set read [expr {$crossing - [::tewa::rcarray::marker_time]}]
            if {abs($measured - $read) > $readings * $read} {
                return -code error [format "gamma: pixel %s of the %s run arrives at %.5f ns in the map\
                    but at %.5f ns in its waveform" [join $pixel ,] $pattern $measured $read]
            }
        }
    }

    set started [::tewa::now_ms]
    ::tewa::say "running the event model of the same array"
    set eventMaps [dict create]
    foreach pattern $patterns {
        dict set eventMaps $pattern [::tewa::rcarray::events $size [::tewa::rcarray::markers $size $pattern]]
    }
    set events [::tewa::rcarray::event_figures $size]
    set eventTime [Seconds $started]

    set worst [agree $spiceMaps $eventMaps [dict get $spice gamma] [dict get $events gamma]]

    # Write the report and the contours, then publish them together
    set middle [expr {$size / 2}]
    set centre [dict get $spiceMaps centre]
    set own [lindex $centre $middle $middle]
    set edge [expr {[lindex $centre $middle end] - $own}]
    set corner [expr {[lindex $centre end end] - $own}]
    set lines [list "# Gamma of the switched-RC array, written by tewa gamma" \
        "# command: $command" \
        "# gate: R_N = R_P = 10 kOhm closed and 1 GOhm open, C_NOR = C_P = 144.27 fF, threshold 0.5 V of a 1 V swing" \
        "# ngspice: [llength $patterns] runs of [format %g [::tewa::rcarray::stop $size]] ns, time step at most\
            [format %g [expr {1000 * $::tewa::rcarray::largest_step}]] ps, $spiceTime s; event model $eventTime s" \
        "# steps: the mean step along row $middle, columns [lindex [::tewa::rcarray::probes $size] 0 1] to\
            [lindex [::tewa::rcarray::probes $size] end 1], of a column of markers (cardinal) and of the full\
            anti-diagonal (diagonal)" \
        {} \
        [format "%-12s %10s %12s" quantity ngspice event_model]]
    foreach {key shown} {cardinal_ns cardinal_ns diagonal_ns diagonal_ns gamma gamma p_norm p_norm} {
        lappend lines [format "%-12s %10.4f %12.4f" $shown [dict get $spice $key] [dict get $events $key]]
    }
    lappend lines {} "Equation (5) with tau1 = tau2 gives gamma = [format %.4f [expr {4.0 / 3.0}]]." {} \
        "Largest difference between the arrival maps of ngspice and of the event model:"
    foreach pattern $patterns {
        set found [dict get $worst $pattern]
        lappend lines [format "%-9s %.3f %% at pixel %d,%d (%.4f ns against %.4f ns), over %d pixels" $pattern \
            [expr {100 * [dict get $found relative]}] [dict get $found row] [dict get $found col] \
            [dict get $found first] [dict get $found second] [dict get $found count]]
    }
    lappend lines {} [format "Centre marker: counted from the marked gate's own P (%.4f ns), the middle of the east edge\
        fires after %.4f ns and the south-east corner after %.4f ns, so 2 T_edge / T_corner = %.4f, which only\
        approaches gamma." $own $edge $corner [expr {2.0 * $edge / $corner}]]

    set handle [open [file join $work report.txt] w]
    puts $handle [join $lines \n]
    close $handle
    set title "Switched-RC array $size x $size, centre marker, ngspice ($command)"
    ::tewa::rcarray::plot [file join $work plot] $centre $title
    set stem [::tewa::path build gamma rc$size]
    ::tewa::publish [file join $work report.txt] $stem.txt
    ::tewa::publish [file join $work plot contours.png] $stem.png
    file delete -force $work

    ::tewa::say [format "cardinal step %.4f ns, diagonal step %.4f ns, gamma %.4f, p %.3f (event model %.4f ns, %.4f ns,\
        gamma %.4f)" [dict get $spice cardinal_ns] [dict get $spice diagonal_ns] [dict get $spice gamma] \
        [dict get $spice p_norm] [dict get $events cardinal_ns] [dict get $events diagonal_ns] [dict get $events gamma]]
    return $stem.txt
}

# The cell on the extracted array, measured by ::tewa::gammacell::measure
proc ::tewa::gamma::Cell {cornerName temp netlist} {
    variable cell_size
    set command "tewa gamma -ref cell -corner $cornerName -temp $temp"
    set work [::tewa::run_folder gamma]
    set header [::tewa::arraysim::header [file join $work header.spice] $cornerName $temp]
    ::tewa::arraysim::spiceinit $work
    set started [::tewa::now_ms]
    ::tewa::say "measuring the cardinal and staircase steps of the extracted acla_array$cell_size at $cornerName $temp C"
    set result [::tewa::gammacell::measure $work $netlist [dict get $header file] [dict get $header vdd] tewa]
    set seconds [Seconds $started]
    foreach key {cardinal_ps staircase_ps gamma p_norm} {
        if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
            return -code error "gamma: ::tewa::gammacell::measure returned no number for $key"
        }
    }

    set lines [list "# Gamma of acla_dyn_x1 on the extracted acla_array$cell_size, written by tewa gamma" \
        "# command: $command" \
        "# ngspice at $cornerName, [dict get $header vdd] V, $temp C, $seconds s" {}]
    foreach key {cardinal_ps staircase_ps gamma p_norm} {
        lappend lines [format "%-13s %.4f" $key [dict get $result $key]]
    }
    set handle [open [file join $work report.txt] w]
    puts $handle [join $lines \n]
    close $handle
    set out [::tewa::path build gamma cell_${cornerName}_$temp.txt]
    ::tewa::publish [file join $work report.txt] $out
    file delete -force $work

    ::tewa::say [format "cardinal step %.1f ps, staircase step %.1f ps, gamma %.4f, p %.3f" \
        [dict get $result cardinal_ps] [dict get $result staircase_ps] [dict get $result gamma] [dict get $result p_norm]]
    return $out
}
