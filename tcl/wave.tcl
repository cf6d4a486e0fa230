# Arrival maps of the compact arrays

# Load the ngspice runs of the arrays
source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file normalize [info script]]] arraysim.tcl]

namespace eval ::tewa::arrival {
    variable usage "usage: tewa wave -image FILE -marker ROW,COL|FILE|border ?-sim spice|icarus?\
        ?-corner CORNER? ?-temp T? ?-out FILE.pbm?"
    variable sizes {8 16}
    variable cell acla_dyn_x1
    variable bench arrays/acla_array_tb.v
    variable extracted {build extracted}
    variable corner tt
}

proc ::tewa::arrival::run {args} {
    variable usage
    set options [::tewa::options $usage {-image {} -marker {} -sim spice -corner {} -temp {} -out {}} $args]
    foreach key {-image -marker} {
        if {[dict get $options $key] eq {}} {
            return -code error "$key is missing; $usage"
        }
    }
    set sim [dict get $options -sim]
    if {$sim ni {spice icarus}} {
        return -code error "unknown simulator '$sim' (-sim spice or -sim icarus)"
    }
    set imageFile [dict get $options -image]
    set spec [dict get $options -marker]
    set out [dict get $options -out]
    if {$out eq {}} {
        set out [::tewa::path build wave [file rootname [file tail $imageFile]].pbm]
    }
    if {[file extension $out] ne ".pbm"} {
        return -code error "-out $out must name a .pbm file; $usage"
    }
    set out [file normalize $out]
    if {[file isdirectory $out]} {
        return -code error "-out $out is a folder; $usage"
    }

    # Check every input before anything runs
    set image [::tewa::image::read $imageFile]
    set markers [::tewa::image::markers $spec $image]
    set size [size $image $imageFile]
    if {$sim eq "icarus"} {
        foreach key {-corner -temp} {
            if {[dict get $options $key] ne {}} {
                return -code error "$key sets up ngspice, so it applies to -sim spice only; $usage"
            }
        }
    } else {
        set setup [spice_setup $size [dict get $options -corner] [dict get $options -temp]]
    }

    # Simulate in a run folder
    set work [::tewa::run_folder wave]
    if {$sim eq "icarus"} {
        ::tewa::say "compiling acla_array$size for Icarus"
        set compiled [compile $work $size]
        ::tewa::say "running acla_array$size on [file tail $imageFile], marker $spec ([dict get $markers kind]),\
            window [Ns [dict get $compiled window]] ns"
        set result [simulate $compiled $work [dict get $markers u] [dict get $markers m]]
        set simulator Icarus
        set flags "-sim icarus"
    } else {
        set written [::tewa::arraysim::header [file join $work header.spice] [dict get $setup corner] [dict get $setup temp]]
        set simulator "ngspice at [dict get $setup corner] [dict get $setup temp] C"
        ::tewa::say "running the extracted acla_array$size in $simulator on [file tail $imageFile], marker $spec\
            ([dict get $markers kind]), window [::tewa::arraysim::window $size] ns"
        set images [list [dict create name image u [dict get $markers u] m [dict get $markers m]]]
        set result [lindex [::tewa::arraysim::run $work $size [dict get $setup netlist] [dict get $written file] \
            [dict get $written vdd] $images tewa] 0]
        set flags "-sim spice -corner [dict get $setup corner] -temp [dict get $setup temp]"
    }

    # Write the map, the table and the plot, then publish them together
    set title "acla_array$size, [file tail $imageFile], marker $spec ($simulator)"
    set comment "Written by tewa wave, final Y of acla_array$size in $simulator for [file tail $imageFile], marker $spec"
    ::tewa::image::write [file join $work y.pbm] [dict get $result y] -comment $comment
    set command "tewa wave -image [::tewa::shown $imageFile] -marker $spec $flags -out [::tewa::shown $out]"
    write_table [file join $work arrival.txt] $result $markers $command $simulator
    plot [file join $work plot] $result $image $markers $title
    set stem [file rootname $out]
    ::tewa::publish [file join $work y.pbm] $out
    ::tewa::publish [file join $work arrival.txt] $stem.arrival.txt
    ::tewa::publish [file join $work plot arrival.png] $stem.arrival.png
    file delete -force $work

    set extremes [extremes [dict get $result arrival]]
    if {[dict get $extremes count] == 0} {
        ::tewa::say "no pixel fired"
    } else {
        ::tewa::say "[dict get $extremes count] pixels fired, the first at [Ns [dict get $extremes first]] ns\
            and the last at [Ns [dict get $extremes last]] ns"
    }
    return $out
}

# Corner, temperature and netlist of an ngspice run, checked before it starts
proc ::tewa::arrival::spice_setup {size cornerName temp} {
    variable extracted
    variable corner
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
    set netlist [::tewa::path {*}$extracted acla_array$size.spice]
    if {![file isfile $netlist]} {
        return -code error "wave: -sim spice needs the extracted netlist [::tewa::shown $netlist], which is missing;\
            run make arrays to build it (-sim icarus runs the Verilog models)"
    }
    ::tewa::arraysim::check_netlist $netlist $size
    ::tewa::pdk_root
    return [dict create corner $cornerName temp [format %g $temp] netlist $netlist]
}

# The array size of a square image of 8 or 16 pixels a side
proc ::tewa::arrival::size {image file} {
    variable sizes
    set width [dict get $image width]
    set height [dict get $image height]
    if {$width != $height || $width ni $sizes} {
        return -code error "$file is $width x $height; the arrays are\
            [join [lmap size $sizes {string cat $size " x " $size}] { and }]"
    }
    return $width
}

proc ::tewa::arrival::Ns {ps} {
    return [format %.3f [expr {$ps / 1000.0}]]
}

# Read the rise delay of each input from the specify block of the cell model (ns)
proc ::tewa::arrival::delays {file} {
    if {![file isfile $file]} {
        return -code error "wave: no cell model $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp {\mspecify\M(.*?)\mendspecify\M} $text -> block]} {
        return -code error "wave: $file has no specify block"
    }
    set delays [dict create]
    foreach line [split $block \n] {
        set line [string trim [regsub {//.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        set real {([0-9]+(?:\.[0-9]+)?)}
        if {![regexp "^\\((\[A-Za-z_\]\[A-Za-z0-9_\]*) (\[-+\]?)=> Y\\) = \\($real, $real\\);$" $line -> pin sense rise]} {
            return -code error "wave: $file: cannot read the specify line '$line'"
        }
        if {[dict exists $delays $pin]} {
            return -code error "wave: $file has two specify paths from $pin"
        }
        dict set delays $pin $rise
    }
    foreach pin {U M YN YE YW YS} {
        if {![dict exists $delays $pin]} {
            return -code error "wave: $file has no specify path from $pin to Y"
        }
    }
    return $delays
}

# Time for the longest path in ps, at the specify delays rounded up to whole ps:
# the marked pixel fires after U or M, and each of at most N x N - 1 further pixels
# one neighbour delay later. One ps more lets a rise at the bound land before the end.
proc ::tewa::arrival::window {size delays} {
    set first 0
    foreach pin {U M} {
        set first [expr {max($first, int(ceil([dict get $delays $pin] * 1000 - 1e-6)))}]
    }
    set step 0
    foreach pin {YN YE YW YS} {
        set step [expr {max($step, int(ceil([dict get $delays $pin] * 1000 - 1e-6)))}]
    }
    return [expr {$first + ($size * $size - 1) * $step + 1}]
}

# Compile the testbench with one array
proc ::tewa::arrival::compile {work size} {
    variable cell
    variable bench
    variable sizes
    if {$size ni $sizes} {
        return -code error "wave: no array of size $size (sizes [join $sizes {, }])"
    }
    set sources [list [::tewa::path $bench] [::tewa::path verilog acla_array$size.v] [::tewa::path verilog $cell.v]]
    foreach file $sources {
        if {![file isfile $file]} {
            return -code error "wave: [::tewa::shown $file] is missing"
        }
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq {}} {
            return -code error "wave: $tool is not on PATH, so the array cannot be simulated"
        }
    }
    set window [window $size [delays [lindex $sources end]]]
    set vvp [file join $work acla_array$size.vvp]
    set log [file join $work iverilog$size.log]
    ::tewa::run_program $log iverilog -g2012 -gspecify -P acla_array_tb.SIZE=$size -o $vvp {*}$sources
    set output [string trim [::tewa::Content $log]]
    if {$output ne {}} {
        return -code error "wave: iverilog reported on acla_array$size (log [::tewa::shown $log]):\n$output"
    }
    return [dict create vvp $vvp size $size window $window]
}

# Run one image through a compiled array and read its dump
proc ::tewa::arrival::simulate {compiled work u m {name run}} {
    set size [dict get $compiled size]
    foreach map {u m} {
        set image [::tewa::image::check [set $map] $map]
        if {[dict get $image width] != $size || [dict get $image height] != $size} {
            return -code error "wave: $map is [dict get $image width] x [dict get $image height],\
                but the array is $size x $size"
        }
        set handle [open [file join $work $name.$map] w]
        puts $handle [join [concat {*}[dict get $image rows]] \n]
        close $handle
    }
    set dump [file join $work $name.dump]
    set log [file join $work $name.log]
    file delete $dump
    set vvp [file normalize [dict get $compiled vvp]]
    set here [pwd]
    cd $work
    set status [catch {exec vvp -n $vvp +u=$name.u +m=$name.m +dump=$name.dump \
        +window=[dict get $compiled window] >& [file tail $log]} message]
    cd $here
    if {$status} {
        return -code error "wave: vvp failed on acla_array$size (log [::tewa::shown $log]):\n[::tewa::tail_of $log 10]"
    }
    foreach line [split [string trim [::tewa::Content $log]] \n] {
        if {![regexp {: \$finish called at [0-9]+ \(1ps\)$} $line]} {
            return -code error "wave: vvp reported on acla_array$size (log [::tewa::shown $log]): $line"
        }
    }
    return [read_dump $dump $size [dict get $compiled window]]
}

# Read a dump: the map after precharge, every change of Y during evaluation and the final map.
# Returns the final map as an image and each pixel's arrival in ps ({} where Y never rose).
proc ::tewa::arrival::read_dump {file size window} {
    if {![file isfile $file]} {
        return -code error "wave: no dump $file; the testbench wrote nothing"
    }
    set lines [split [::tewa::Content $file] \n]
    if {[lindex $lines end] eq {}} {
        set lines [lrange $lines 0 end-1]
    }
    set count [expr {$size * $size}]
    set arrival [lrepeat $count {}]
    set maps [dict create precharged {} final {}]
    set stage header
    set number 0
    foreach line $lines {
        incr number
        set where "wave: $file:$number"
        if {$stage eq "done"} {
            return -code error "$where: '$line' after the end"
        }
        if {$number == 1} {
            if {![string match {# *} $line]} {
                return -code error "$where: no title line, so this is not a dump of the testbench"
            }
            continue
        }
        if {$number == 2 || $number == 3} {
            set key [lindex {{} {} size window} $number]
            set want [expr {$key eq "size" ? $size : $window}]
            if {![regexp "^$key (0|\[1-9\]\[0-9\]*)$" $line -> value]} {
                return -code error "$where: expected '$key N', found '$line'"
            }
            if {$value != $want} {
                return -code error "$where: the dump has $key $value, but the run has $want"
            }
            continue
        }
        if {[regexp {^(precharged|final) (0|[1-9][0-9]*) (\S*)$} $line -> kind row bits]} {
            set rows [dict get $maps $kind]
            if {$row != [llength $rows]} {
                return -code error "$where: $kind row $row where row [llength $rows] belongs"
            }
            if {[string length $bits] != $size} {
                return -code error "$where: $kind row $row has [string length $bits] pixels, not $size"
            }
            set bad [regexp -inline {[^01]} $bits]
            if {$bad ne {}} {
                set col [string first $bad $bits]
                return -code error "$where: Y of pixel $row,$col is '$bad' [expr {$kind eq "final" ? "at the end" : "after precharge"}],\
                    not 0 or 1"
            }
            if {$kind eq "precharged" && [string first 1 $bits] >= 0} {
                return -code error "$where: Y of pixel $row,[string first 1 $bits] is 1 after precharge"
            }
            if {$kind eq "precharged" && $stage ni {header precharged}} {
                return -code error "$where: a precharged row after the evaluation started"
            }
            if {$kind eq "final" && [llength [dict get $maps precharged]] != $size} {
                return -code error "$where: the final map comes before the whole precharged map"
            }
            dict lappend maps $kind [split $bits {}]
            set stage $kind
            continue
        }
        if {[regexp {^change (0|[1-9][0-9]*) (0|[1-9][0-9]*) (\S+)$} $line -> pixel time value]} {
            if {($stage ne "precharged" && $stage ne "change") || [llength [dict get $maps precharged]] != $size} {
                return -code error "$where: a change outside the evaluation"
            }
            set stage change
            if {$pixel >= $count} {
                return -code error "$where: pixel $pixel is outside the $size x $size array"
            }
            set row [expr {$pixel / $size}]
            set col [expr {$pixel % $size}]
            if {$time < 1 || $time > $window} {
                return -code error "$where: pixel $row,$col changed at $time ps, outside the window of $window ps"
            }
            if {$value ne "1"} {
                return -code error "$where: Y of pixel $row,$col went to '$value' at $time ps; during evaluation Y only rises"
            }
            if {[lindex $arrival $pixel] ne {}} {
                return -code error "$where: Y of pixel $row,$col rose again at $time ps, after [lindex $arrival $pixel] ps"
            }
            lset arrival $pixel $time
            continue
        }
        if {$line eq "end"} {
            if {[llength [dict get $maps final]] != $size} {
                return -code error "$where: the dump ends after [llength [dict get $maps final]] of $size final rows"
            }
            set stage done
            continue
        }
        return -code error "$where: cannot read '$line'"
    }
    if {$stage ne "done"} {
        return -code error "wave: $file stops at line $number before its end line; the run did not finish"
    }

    # A pixel is high at the end exactly when it rose
    set final [concat {*}[dict get $maps final]]
    for {set pixel 0} {$pixel < $count} {incr pixel} {
        set rose [expr {[lindex $arrival $pixel] ne {}}]
        if {[lindex $final $pixel] != $rose} {
            set row [expr {$pixel / $size}]
            set col [expr {$pixel % $size}]
            return -code error "wave: $file: pixel $row,$col ends at [lindex $final $pixel] but\
                [expr {$rose ? "rose at [lindex $arrival $pixel] ps" : "never rose"}]"
        }
    }
    set rows {}
    for {set first 0} {$first < $count} {incr first $size} {
        lappend rows [lrange $arrival $first [expr {$first + $size - 1}]]
    }
    return [dict create y [dict create width $size height $size rows [dict get $maps final]] arrival $rows]
}

# The first and last arrival over the array (ps) and the pixels they belong to
proc ::tewa::arrival::extremes {arrival} {
    set result [dict create count 0 first {} last {} firstPixel {} lastPixel {}]
    set row 0
    foreach values $arrival {
        set col 0
        foreach time $values {
            if {$time ne {}} {
                dict incr result count
                if {[dict get $result first] eq {} || $time < [dict get $result first]} {
                    dict set result first $time
                    dict set result firstPixel [list $row $col]
                }
                if {[dict get $result last] eq {} || $time > [dict get $result last]} {
                    dict set result last $time
                    dict set result lastPixel [list $row $col]
                }
            }
            incr col
        }
        incr row
    }
    return $result
}

# Write the arrival table, one line a pixel
proc ::tewa::arrival::write_table {file result markers command {simulator Icarus}} {
    set arrival [dict get $result arrival]
    set size [llength $arrival]
    set extremes [extremes $arrival]
    set lines [list "# Arrival times of acla_array$size in $simulator, written by tewa wave" "# command: $command"]
    if {[dict get $extremes count]} {
        lappend lines "# [dict get $extremes count] of [expr {$size * $size}] pixels fired, the last at\
            [Ns [dict get $extremes last]] ns (row [lindex [dict get $extremes lastPixel] 0],\
            column [lindex [dict get $extremes lastPixel] 1])"
    } else {
        lappend lines "# no pixel fired"
    }
    lappend lines "row column u m y arrival_ns"
    set uRows [dict get $markers u rows]
    set mRows [dict get $markers m rows]
    set yRows [dict get $result y rows]
    for {set row 0} {$row < $size} {incr row} {
        for {set col 0} {$col < $size} {incr col} {
            set time [lindex $arrival $row $col]
            set shown none
            if {$time ne {}} {
                set shown [Ns $time]
            }
            lappend lines [join [list $row $col [lindex $uRows $row $col] [lindex $mRows $row $col] \
                [lindex $yRows $row $col] $shown]]
        }
    }
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
}

# Plot the arrival times over the array, with the image outline and the markers
proc ::tewa::arrival::plot {folder result image markers title} {
    if {[auto_execok gnuplot] eq {}} {
        return -code error "wave: gnuplot is not on PATH, so no arrival plot can be made"
    }
    file mkdir $folder
    set arrival [dict get $result arrival]
    set size [llength $arrival]
    set imageRows [dict get $image rows]
    set uRows [dict get $markers u rows]
    set mRows [dict get $markers m rows]

    # Write the pixels, the markers and the outline's edges
    set data [dict create fired {} waiting {} marker {} outline {}]
    for {set row 0} {$row < $size} {incr row} {
        for {set col 0} {$col < $size} {incr col} {
            set time [lindex $arrival $row $col]
            if {$time ne {}} {
                dict lappend data fired "$col $row [Ns $time]"
            } elseif {[lindex $uRows $row $col]} {
                dict lappend data waiting "$col $row"
            }
            if {[lindex $mRows $row $col]} {
                dict lappend data marker "$col $row"
            }
            if {![lindex $imageRows $row $col]} {
                continue
            }
            foreach {dRow dCol x y dx dy} {-1 0 -0.5 -0.5 1 0  1 0 -0.5 0.5 1 0  0 -1 -0.5 -0.5 0 1  0 1 0.5 -0.5 0 1} {
                set r [expr {$row + $dRow}]
                set c [expr {$col + $dCol}]
                if {$r < 0 || $r >= $size || $c < 0 || $c >= $size || ![lindex $imageRows $r $c]} {
                    dict lappend data outline "[expr {$col + $x}] [expr {$row + $y}] $dx $dy"
                }
            }
        }
    }
    dict for {name lines} $data {
        set handle [open [file join $folder $name.dat] w]
        puts -nonewline $handle [join [lmap line $lines {string cat $line \n}] {}]
        close $handle
    }

    # Plot only the groups that hold points
    set curves {}
    if {[llength [dict get $data fired]]} {
        lappend curves "'fired.dat' using 1:2:(0.5):(0.5):3 with boxxyerror fillstyle solid noborder lc palette notitle"
    }
    if {[llength [dict get $data waiting]]} {
        lappend curves "'waiting.dat' using 1:2:(0.5):(0.5) with boxxyerror fillstyle solid noborder lc rgb '#d0d0d0' title 'u = 1, not fired'"
    }
    if {[llength [dict get $data outline]]} {
        lappend curves "'outline.dat' using 1:2:3:4 with vectors nohead linewidth 2 lc rgb 'black' title 'image outline'"
    }
    if {[llength [dict get $data marker]]} {
        lappend curves "'marker.dat' using 1:2 with points pointtype 7 pointsize 1.2 lc rgb 'white' notitle" \
            "'marker.dat' using 1:2 with points pointtype 6 pointsize 1.2 lc rgb 'black' title 'marker'"
    }
    if {[llength $curves] == 0} {
        lappend curves "NaN notitle"
    }
    set high [expr {$size - 0.5}]
    set lines [list "set terminal pngcairo size 760,640 noenhanced" \
        "set output 'arrival.png'" \
        "set title '[string map {' ''} $title]'" \
        "set size ratio -1" \
        "set xrange \[-0.5:$high\]" \
        "set yrange \[$high:-0.5\]" \
        "set xlabel 'column'" \
        "set ylabel 'row'" \
        "set cblabel 'arrival (ns)'" \
        "set palette rgbformulae 33,13,10" \
        "set key outside bottom center horizontal" \
        "plot [join $curves ", \\\n    "]"]
    set handle [open [file join $folder arrival.gp] w]
    puts $handle [join $lines \n]
    close $handle
    ::tewa::gnuplot [file join $folder arrival.gp] [file join $folder arrival.png] "wave: "
}

# Read an arrival table that tewa wave wrote: a list of rows of arrival times in ns, {} where none
proc ::tewa::arrival::read_table {file} {
    if {![file isfile $file]} {
        return -code error "wave: no arrival table $file"
    }
    set handle [open $file]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set rows {}
    set header 0
    set number 0
    foreach line $lines {
        incr number
        if {[string match #* $line]} {
            continue
        }
        if {!$header} {
            if {$line ne "row column u m y arrival_ns"} {
                return -code error "wave: $file:$number: expected the header 'row column u m y arrival_ns'"
            }
            set header 1
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields row col u m y time
        if {[llength $fields] != 6 || ![string is integer -strict $row] || ![string is integer -strict $col]
                || !($time eq "none" || [string is double -strict $time])} {
            return -code error "wave: $file:$number: cannot read '$line'"
        }
        if {$row != [llength $rows] - ($col > 0) || $col != ($col > 0 ? [llength [lindex $rows end]] : 0)} {
            return -code error "wave: $file:$number: pixel $row,$col is out of order"
        }
        if {$col == 0} {
            lappend rows {}
        }
        lset rows end [concat [lindex $rows end] [list [expr {$time eq "none" ? {} : $time}]]]
    }
    if {!$header || ![llength $rows]} {
        return -code error "wave: $file holds no arrival table"
    }
    foreach values $rows {
        if {[llength $values] != [llength $rows]} {
            return -code error "wave: $file is not square: [llength $rows] rows of [llength $values] pixels"
        }
    }
    return $rows
}

# Compare two arrival tables at the pixel that fires last in the first; the pixel and both times
proc ::tewa::arrival::compare_tables {first second} {
    set a [read_table $first]
    set b [read_table $second]
    if {[llength $a] != [llength $b]} {
        return -code error "wave: $first is [llength $a] x [llength $a] and $second is [llength $b] x [llength $b]"
    }
    set extremes [extremes $a]
    if {[dict get $extremes count] == 0} {
        return -code error "wave: no pixel fired in $first"
    }
    lassign [dict get $extremes lastPixel] row col
    set other [lindex $b $row $col]
    if {$other eq {}} {
        return -code error "wave: pixel $row,$col fires at [dict get $extremes last] ns in $first and never in $second"
    }
    return [dict create row $row col $col first [dict get $extremes last] second $other]
}
