# Final Y maps of acla_array8 on the twenty 8 x 8 images

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform image reference wave arraysim} {
    source [file join $::tewa::root tcl $part.tcl]
}
source [file join $::tewa::root scripts icarus.tcl]

namespace eval ::tewa::wave8 {
    variable index tests/cases/images.txt
    variable size 8
    variable count 20
    variable usage "usage: tclsh bench/wave8.tcl ?-netlist FILE -corner CORNER ?-temp T??\
        (without options it runs under signoff)"
}

# The 8 x 8 images of the index, with their u and m maps
proc ::tewa::wave8::images {root} {
    variable index
    variable size
    variable count
    set images {}
    foreach row [::tewa::icarus::index [file join $root $index]] {
        if {[dict get $row size] != $size} {
            continue
        }
        set name [dict get $row name]
        set file [file join $root tests cases $name$size.pbm]
        set image [::tewa::image::read $file]
        if {[dict get $image width] != $size || [dict get $image height] != $size} {
            return -code error "wave8: $file is [dict get $image width] x [dict get $image height], not $size x $size"
        }
        set markers [::tewa::image::markers [dict get $row marker] $image]
        lappend images [dict create name $name$size u [dict get $markers u] m [dict get $markers m] \
            marker [dict get $row marker]]
    }
    if {[llength $images] != $count} {
        return -code error "wave8: $index lists [llength $images] images of $size x $size, not $count"
    }
    return $images
}

# Compare every final map with the reference and print the figure
proc ::tewa::wave8::judge {images results} {
    set matches 0
    set misses {}
    foreach image $images result $results {
        set name [dict get $image name]
        set reference [::tewa::reference::iterate [dict get $image u] [dict get $image m]]
        set found [::tewa::arraysim::differences [dict get $result y] [dict get $reference y]]
        set extremes [::tewa::arrival::extremes [dict get $result arrival]]
        set last [expr {[dict get $extremes count] ? "[::tewa::arrival::Ns [dict get $extremes last]] ns" : "none"}]
        if {[llength $found] == 0} {
            incr matches
            puts [format "wave8: %-14s match, %2d pixels high, last arrival %s" $name [dict get $extremes count] $last]
        } else {
            puts [format "wave8: %-14s MISMATCH in %d pixels, last arrival %s" $name [llength $found] $last]
            lappend misses "wave8: $name differs from the reference at [::tewa::arraysim::describe $found]"
        }
    }
    foreach line $misses {
        puts $line
    }
    puts "matches = $matches"
    return $matches
}

proc ::tewa::wave8::main {arguments} {
    variable size
    variable usage
    set started [::tewa::now_ms]
    set images [images $::tewa::root]

    # Under signoff, take its header, netlist, supply and folder
    if {[llength $arguments] == 0} {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP} {
            if {![info exists ::env($name)]} {
                return -code error "wave8: $name is not set, so this is not a signoff run; $usage"
            }
        }
        set folder $::env(SIGNOFF_DIR)
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
        set vdd $::env(SIGNOFF_VDD)
        set label "wave8 $::env(SIGNOFF_CORNER) $::env(SIGNOFF_TEMP) C"
        set own 0
    } else {
        set options [::tewa::options $usage {-netlist {} -corner {} -temp {}} $arguments]
        foreach key {-netlist -corner} {
            if {[dict get $options $key] eq {}} {
                return -code error "wave8: $key is missing; $usage"
            }
        }
        set netlist [file normalize [dict get $options -netlist]]
        ::tewa::arraysim::check_netlist $netlist $size
        set cornerName [dict get $options -corner]
        set temp [dict get $options -temp]
        if {$temp eq {}} {
            set temp [dict get [::tewa::corner $cornerName] temp]
        }
        set folder [::tewa::run_folder wave8]
        set written [::tewa::arraysim::header [file join $folder header.spice] $cornerName $temp]
        set header [dict get $written file]
        set vdd [dict get $written vdd]
        set label "wave8 $cornerName $temp C"
        set own 1
    }

    puts "$label: [llength $images] images on acla_array$size from [::tewa::shown $netlist],\
        window [::tewa::arraysim::window $size] ns, in [::tewa::shown $folder]"
    flush stdout
    set results [::tewa::arraysim::run $folder $size $netlist $header $vdd $images $label]
    judge $images $results
    puts [format "%s: %d cycles in %.1f s" $label [llength $results] [expr {([::tewa::now_ms] - $started) / 1000.0}]]
    if {$own} {
        file delete -force $folder
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::tewa::wave8::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
