# Energy of one cycle of acla_array8 against equation (2)

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform image reference wave arraysim energy} {
    source [file join $::tewa::root tcl $part.tcl]
}
source [file join $::tewa::root scripts icarus.tcl]

namespace eval ::tewa::energybench {
    variable index tests/cases/images.txt

    # The border markers fill a large background and leave closed holes of U high unfired,
    # object pixels with U low and markers on them, so every rule of the count is used
    variable image holes

    # Y of an interior pixel that fires, for the checks of the ramps
    variable check 50

    variable usage "usage: tclsh bench/energy.tcl ?-netlist FILE -corner CORNER ?-temp T??\
        (without options it runs under signoff)"
}

# The image with its index marker, as u and m maps
proc ::tewa::energybench::image {root} {
    variable index
    variable image
    set size $::tewa::energy::size
    foreach row [::tewa::icarus::index [file join $root $index]] {
        if {[dict get $row name] ne $image || [dict get $row size] != $size} {
            continue
        }
        set file [file join $root tests cases $image$size.pbm]
        set picture [::tewa::image::read $file]
        set markers [::tewa::image::markers [dict get $row marker] $picture]
        return [dict create name $image$size marker [dict get $row marker] \
            u [dict get $markers u] m [dict get $markers m]]
    }
    return -code error "energy: $index lists no $image at size $size"
}

proc ::tewa::energybench::Count {image} {
    return [llength [lsearch -all [concat {*}[dict get $image rows]] 1]]
}

proc ::tewa::energybench::Elapsed {started} {
    return [format "%.0f s" [expr {([::tewa::now_ms] - $started) / 1000.0}]]
}

proc ::tewa::energybench::main {arguments} {
    variable check
    variable usage
    set started [::tewa::now_ms]
    set size $::tewa::energy::size

    # Under signoff, take its header, netlist, supply and folder
    if {[llength $arguments] == 0} {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP} {
            if {![info exists ::env($name)]} {
                return -code error "energy: $name is not set, so this is not a signoff run; $usage"
            }
        }
        set folder $::env(SIGNOFF_DIR)
        set header [file normalize $::env(SIGNOFF_HEADER)]
        set netlist [file normalize $::env(SIGNOFF_NETLIST)]
        set vdd $::env(SIGNOFF_VDD)
        set label "energy $::env(SIGNOFF_CORNER) $::env(SIGNOFF_TEMP) C"
        set own 0
    } else {
        set options [::tewa::options $usage {-netlist {} -corner {} -temp {}} $arguments]
        foreach key {-netlist -corner} {
            if {[dict get $options $key] eq {}} {
                return -code error "energy: $key is missing; $usage"
            }
        }
        set netlist [file normalize [dict get $options -netlist]]
        set cornerName [dict get $options -corner]
        set temp [dict get $options -temp]
        if {$temp eq {}} {
            set temp [dict get [::tewa::corner $cornerName] temp]
        }
        set folder [::tewa::run_folder energy]
        set written [::tewa::arraysim::header [file join $folder header.spice] $cornerName $temp]
        set header [dict get $written file]
        set vdd [dict get $written vdd]
        set label "energy $cornerName $temp C"
        set own 1
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        return -code error "energy: bad supply '$vdd' (a positive number of volts)"
    }
    ::tewa::arraysim::check_netlist $netlist $size
    if {![file isfile $header]} {
        return -code error "energy: no header $header"
    }

    # Check that the netlist names every x node as the decks do
    set couplings [::tewa::energy::capacitors $netlist]
    for {set pixel 0} {$pixel < $size * $size} {incr pixel} {
        set net [::tewa::energy::x_net $pixel]
        if {![dict exists $couplings $net]} {
            return -code error "energy: $netlist has no net $net, the x node of pixel\
                [expr {$pixel / $size}],[expr {$pixel % $size}]"
        }
    }

    set image [image $::tewa::root]
    set u [dict get $image u]
    set m [dict get $image m]
    set fired [dict get [::tewa::reference::iterate $u $m] y]
    puts "$label: [dict get $image name] with markers [dict get $image marker] on acla_array$size from\
        [::tewa::shown $netlist]: U high in [Count $u], M high in [Count $m], [Count $fired] fire"
    flush stdout

    # Run the cycle
    set cycleFolder [file join $folder cycle]
    file mkdir $cycleFolder
    ::tewa::arraysim::spiceinit $cycleFolder
    set file [::tewa::energy::cycle_deck $cycleFolder $header $netlist $vdd $u $m]
    ::tewa::arraysim::simulate $cycleFolder 1 "$label cycle" [::tewa::energy::End]
    set table [::tewa::energy::read_table $file [::tewa::energy::cycle_columns]]
    set checked [::tewa::energy::check_cycle $table $vdd $fired]
    puts [format "%s: %d cycles checked, highest Y before the markers %.1f mV (pixel %s, cycle %d), %s" \
        $label $::tewa::energy::cycles [expr {[dict get $checked highest] * 1e3}] [dict get $checked pixel] \
        [dict get $checked cycle] [Elapsed $started]]
    set cycle [::tewa::energy::cycle_figures $table $u $m]
    set groups [dict get $cycle groups]
    set budget [::tewa::energy::budget $groups $vdd]

    # Ramp every node
    set capFolder [file join $folder caps]
    file mkdir $capFolder
    ::tewa::arraysim::spiceinit $capFolder
    set circuit [list ".include \"$header\"" ".include \"$netlist\"" \
        ".option $::tewa::arraysim::options abstol=[expr {1e-9 * $vdd}]" \
        "VSUPPLY SUPPLY 0 $vdd" \
        "X1 [join [lrange [::tewa::arraysim::ports $size] 0 end-2]] SUPPLY 0 acla_array$size"]
    set configurations [::tewa::energy::cap_configurations $check]
    set ramps [::tewa::energy::ramps $capFolder "Node capacitance of acla_array$size" $circuit \
        [::tewa::energy::cap_sources $vdd] $configurations $vdd VY_$check "$label ramps"]
    set caps [::tewa::energy::node_caps [dict get $ramps ramps] $configurations $couplings]
    set counted [::tewa::energy::counted $u $m $fired]
    set equation [::tewa::energy::equation2 $caps $counted $vdd]

    # Source table, each against the nodes of equation (2) that it charges
    set femto 1e15
    set shares [dict get $equation shares]
    puts [format "%s: %-6s %9s %10s %9s %11s %11s %10s" $label source "VI (fJ)" "drawn (fC)" \
        "back (fC)" "supply (fC)" "energy (fJ)" "eq. 2 (fJ)"]
    foreach kind {vdd u m dis pre_n} {
        set group [dict get $groups $kind]
        set share 0.0
        foreach node [dict get $::tewa::energy::charges $kind] {
            set share [expr {$share + [dict get $shares $node]}]
        }
        puts [format "%s: %-6s %9.2f %10.2f %9.2f %11.2f %11.2f %10.2f" $label [string toupper $kind] \
            [expr {[dict get $group vi] * $femto}] [expr {[dict get $group drawn] * $femto}] \
            [expr {[dict get $group returned] * $femto}] [expr {[dict get $group supply] * $femto}] \
            [expr {[dict get $budget $kind] * $femto}] [expr {$share * $femto}]]
    }

    # Node table: the spread over the pixels, and the sums over the nodes that switch
    puts [format "%s: %-6s %9s %10s %9s %11s %11s %10s" $label node "least (fF)" "most (fF)" \
        "counted" "sum (fF)" "wiring (fF)" "eq. 2 (fJ)"]
    foreach kind {dis pre_n u m x y} {
        if {$kind in {dis pre_n}} {
            set number [expr {$size * $size}]
            set wire [::tewa::energy::wiring $couplings [string toupper $kind]]
        } else {
            set number 0
            set wire 0.0
            set pixel 0
            foreach nodes $counted {
                if {$kind in $nodes} {
                    incr number
                    set net [expr {$kind eq "x" ? [::tewa::energy::x_net $pixel] : "[string toupper $kind]_$pixel"}]
                    set wire [expr {$wire + [::tewa::energy::wiring $couplings $net]}]
                }
                incr pixel
            }
        }
        set extremes [::tewa::energy::extremes [dict get $caps $kind]]
        puts [format "%s: %-6s %9.3f %10.3f %9d %11.2f %11.2f %10.2f" $label [string toupper $kind] \
            [expr {[dict get $extremes least] * $femto}] [expr {[dict get $extremes most] * $femto}] \
            $number [expr {[dict get $shares $kind] / ($vdd * $vdd) * $femto}] [expr {$wire * $femto}] \
            [expr {[dict get $shares $kind] * $femto}]]
    }

    # Check node: grouped ramp, ramp alone, AC at rest and over the swing, and its wiring
    set net Y_$check
    set grouped [lindex [dict get $caps y] $check]
    set alone [dict get $ramps ramps alone VY_$check c]
    set acs [dict get $ramps ac]
    set rest [dict get $acs 0]
    set mean [::tewa::energy::mean_ac $acs $vdd]
    set wire [::tewa::energy::wiring $couplings $net]
    puts [format "%s: Y of pixel %s: %.3f fF ramped with its class, %.3f fF alone, %.3f fF by AC at 0 V,\
        %.3f fF by AC over the swing, %.3f fF of it wiring" $label [::tewa::energy::Pixel $check] \
        [expr {$grouped * $femto}] [expr {$alone * $femto}] [expr {$rest * $femto}] \
        [expr {$mean * $femto}] [expr {$wire * $femto}]]

    set total [dict get $budget total]
    set eq2 [dict get $equation total]
    set figures [dict create]
    foreach kind {vdd u m dis pre_n} {
        dict set figures ${kind}_fj [expr {[dict get $budget $kind] * $femto}]
    }
    foreach kind {vdd u m dis pre_n} {
        dict set figures ${kind}_vi_fj [expr {[dict get $groups $kind vi] * $femto}]
    }
    foreach kind {u m dis pre_n} {
        dict set figures ${kind}_back_fc [expr {[dict get $groups $kind returned] * $femto}]
    }
    dict set figures crowbar_fc [expr {[dict get $cycle crowbar] * $femto}]
    dict set figures crowbar_fj [expr {[dict get $cycle crowbar] * $vdd * $femto}]
    dict set figures total_fj [expr {$total * $femto}]
    dict set figures vi_fj [expr {[dict get $budget vi] * $femto}]
    dict set figures eq2_fj [expr {$eq2 * $femto}]
    dict set figures ratio_vi [expr {[dict get $budget vi] / $eq2}]
    dict set figures c_check_ff [expr {$grouped * $femto}]
    dict set figures c_check_alone_ff [expr {$alone * $femto}]
    dict set figures c_check_ac_rest_ff [expr {$rest * $femto}]
    dict set figures c_check_ac_mean_ff [expr {$mean * $femto}]
    dict set figures c_check_wiring_ff [expr {$wire * $femto}]
    dict set figures cell_fj [expr {$total / ($size * $size) * $femto}]
    dict set figures ratio [expr {$total / $eq2}]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    puts "$label: done in [Elapsed $started]"
    if {$own} {
        file delete -force $folder
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::tewa::energybench::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
