# Compact array and Icarus tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common image reference wave} {
    source [file join $::tewa::root tcl $part.tcl]
}
source [file join $::tewa::root arrays verilog.tcl]
source [file join $::tewa::root scripts icarus.tcl]
set arraysScratch [file join $::tewa::root build tests arrays]
file delete -force $arraysScratch
file mkdir $arraysScratch
set arraysModel [file join $::tewa::root verilog acla_dyn_x1.v]

proc arraysWrite {name text} {
    set file [file join $::arraysScratch $name]
    file mkdir [file dirname $file]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

proc arraysRead {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

proc arraysImage {rows} {
    return [dict create width [llength [lindex $rows 0]] height [llength $rows] rows $rows]
}

# Write a copy of the 8 x 8 netlist with substitutions in the line of one cell
proc arraysEdited {name instance mapping} {
    set lines {}
    set done 0
    foreach line [split [arraysRead [file join $::tewa::root verilog acla_array8.v]] \n] {
        if {[string match "*acla_dyn_x1 $instance *" $line]} {
            set edited [string map $mapping $line]
            if {$edited eq $line} {
                return -code error "arraysEdited: '$mapping' changes nothing in the line of $instance"
            }
            set line $edited
            set done 1
        }
        lappend lines $line
    }
    if {!$done} {
        return -code error "arraysEdited: no line for $instance"
    }
    return [arraysWrite $name [join $lines \n]]
}

# A dump of a 2 x 2 array with a 1000 ps window: pixels 0 and 1 fire
set arraysDump {# Dump of acla_array2, written by a test
size 2
window 1000
precharged 0 00
precharged 1 00
change 0 228 1
change 1 460 1
final 0 11
final 1 00
end
}

proc arraysDumpWith {name from to} {
    set text [string map [list $from $to] $::arraysDump]
    if {$text eq $::arraysDump} {
        return -code error "arraysDumpWith: '$from' is not in the dump"
    }
    return [arraysWrite $name $text]
}

# Compile each array once for the runs below
set arraysCompiled [dict create]
proc arraysCompiled {size} {
    if {![dict exists $::arraysCompiled $size]} {
        set work [file join $::arraysScratch compiled$size]
        file mkdir $work
        puts "compiling acla_array$size"
        flush stdout
        dict set ::arraysCompiled $size [::tewa::arrival::compile $work $size]
    }
    return [dict get $::arraysCompiled $size]
}

proc arraysSimulate {size u m name} {
    set compiled [arraysCompiled $size]
    return [::tewa::arrival::simulate $compiled [file dirname [dict get $compiled vvp]] $u $m $name]
}

# Wiring of the generated netlists

test arrays-grid-1 {every cell of both committed netlists takes its four grid neighbours, rows alternately rotated} -body {
    set report {}
    foreach size {8 16} {
        set rows [::tewa::arrays::check [file join $::tewa::root verilog acla_array$size.v] $size]
        lappend report $size [lsort -unique [lmap item $rows {join $item}]] [llength $rows]
        foreach item $rows row [lsearch -all $rows *] {
            if {$item ne [expr {$row % 2 ? "R180" : "R0"}]} {
                lappend report "row $row is $item"
            }
        }
    }
    set report
} -result {8 {R0 R180} 8 16 {R0 R180} 16}

test arrays-grid-2 {a rotated row takes YN from the row below and YE from the west, with the west edge on YE} -body {
    set netlist [::tewa::arrays::parse [file join $::tewa::root verilog acla_array8.v]]
    set report {}
    foreach instance {cell_1_0 cell_1_3 cell_2_3} {
        set pins [dict get $netlist instances $instance pins]
        lappend report $instance [lmap pin {YN YE YW YS} {dict get $pins $pin}]
    }
    set report
} -result {cell_1_0 {{Y[16]} 1'b0 {Y[9]} {Y[0]}} cell_1_3 {{Y[19]} {Y[10]} {Y[12]} {Y[3]}} cell_2_3 {{Y[11]} {Y[20]} {Y[18]} {Y[27]}}}

test arrays-grid-3 {the committed netlists are what the generator writes from the cell model today} -body {
    set stale {}
    foreach size {8 16} {
        if {[::tewa::arrays::netlist $size $::arraysModel] ne [arraysRead [file join $::tewa::root verilog acla_array$size.v]]} {
            lappend stale acla_array$size.v
        }
    }
    set stale
} -result {}

test arrays-grid-4 {a neighbour input wired to a pixel that is not a grid neighbour fails} -body {
    ::tewa::arrays::check [arraysEdited wrong_neighbour.v cell_2_3 {{.YE(Y[20])} {.YE(Y[21])}}] 8
} -returnCodes error -match glob -result {*cell_2_3 (pixel 19, row 2, column 3) has neighbour inputs from pixels {11, 18, 21, 27}, but its grid neighbours are {11, 18, 20, 27}}

test arrays-grid-5 {east and west swapped in one cell is in no rotation of the cell, and fails} -body {
    ::tewa::arrays::check [arraysEdited swapped.v cell_2_3 {{.YE(Y[20]), .YW(Y[18])} {.YE(Y[18]), .YW(Y[20])}}] 8
} -returnCodes error -match glob -result {*cell_2_3 (pixel 19, row 2, column 3) wires its neighbours in no rotation of the cell*}

test arrays-grid-6 {a row wired unrotated where the layout rotates it is a plain grid, but not the array's rotation} -body {
    set lines {}
    foreach line [split [arraysRead [file join $::tewa::root verilog acla_array8.v]] \n] {
        if {[regexp {acla_dyn_x1 cell_1_(\d+) } $line -> col]} {
            set line "  acla_dyn_x1 cell_1_$col (.U(U\[[expr {8 + $col}]\]), .M(M\[[expr {8 + $col}]\]),\
                .YN(Y\[$col\]), .YE([expr {$col < 7 ? "Y\[[expr {9 + $col}]\]" : {1'b0}}]),\
                .YW([expr {$col > 0 ? "Y\[[expr {7 + $col}]\]" : {1'b0}}]), .YS(Y\[[expr {16 + $col}]\]),\
                .DIS(DIS), .PRE_N(PRE_N), .Y(Y\[[expr {8 + $col}]\]));"
        }
        lappend lines $line
    }
    set rows [::tewa::arrays::check [arraysWrite unrotated.v [join $lines \n]] 8]
    list $rows [catch {::tewa::arrays::alternating $rows acla_array8} message] $message
} -result {{R0 R0 R0 R180 R0 R180 R0 R180} 1 {arrays: row 1 of acla_array8 is wired as R0, not R180}}

test arrays-grid-7 {an edge input tied to a Y, one past the array's edge, fails} -body {
    ::tewa::arrays::check [arraysEdited edge.v cell_0_7 {{.YE(1'b0)} {.YE(Y[8])}}] 8
} -returnCodes error -match glob -result {*cell_0_7 (pixel 7, row 0, column 7) has neighbour inputs from pixels {6, 8, 15, edge}, but its grid neighbours are {6, 15, edge, edge}}

test arrays-grid-8 {a cell whose U belongs to another pixel fails} -body {
    ::tewa::arrays::check [arraysEdited u.v cell_3_3 {{.U(U[27])} {.U(U[28])}}] 8
} -returnCodes error -match glob -result {*cell_3_3 drives Y\[27\] but takes U from U\[28\]}

test arrays-grid-9 {two cells driving one Y fail} -body {
    ::tewa::arrays::check [arraysEdited twice.v cell_3_4 {{U[28]} {U[27]} {M[28]} {M[27]} {.Y(Y[28])} {.Y(Y[27])}}] 8
} -returnCodes error -match glob -result {*cell_3_4 drives Y\[27\], which cell_3_3 drives too}

test arrays-grid-10 {a missing cell, a garbled line and a missing netlist fail} -body {
    set text [arraysRead [file join $::tewa::root verilog acla_array8.v]]
    set lines [split $text \n]
    set missing [arraysWrite missing.v [join [lsearch -all -inline -not $lines {*cell_5_5 *}] \n]]
    set garbled [arraysWrite garbled.v [string map {{acla_dyn_x1 cell_5_5 (.U(U[45])} {acla_dyn_x1 cell_5_5 (.U(U[45]}} $text]]
    set report {}
    foreach file [list $missing $garbled [file join $::arraysScratch nothing.v]] {
        catch {::tewa::arrays::check $file 8} message
        lappend report [regsub {^.*?: } [regsub -all {/[^ :]*/} $message {}] {}]
    }
    join $report \n
} -match glob -result {*has 63 cells, expected 64 for 8 x 8
*instance cell_5_5 has a connection '.U(U\[45\]' that is not .PIN(NET)
no netlist nothing.v}

test arrays-grid-11 {a cell model without the array's ports or without delays is refused} -body {
    set text [arraysRead $::arraysModel]
    set report {}
    foreach {name from to} {noport.v {, YS, DIS} {, DIS} nodelay.v specify spec_ify} {
        set file [arraysWrite $name [string map [list $from $to] $text]]
        catch {::tewa::arrays::netlist 8 $file} message
        lappend report [regsub {^.*?: } [regsub -all {/[^ :]*/} $message {}] {}]
    }
    join $report \n
} -match glob -result {*the array wires exactly U, M, YN, YE, YW, YS, DIS, PRE_N, Y
*has no specify block, so the arrays would run without delays}

# Delays and window

test arrays-delay-1 {the rise delays come from the model's specify block} -body {
    set delays [::tewa::arrival::delays $::arraysModel]
    lmap pin {U M YN YE YW YS DIS} {expr {[dict get $delays $pin] > 0.1 && [dict get $delays $pin] < 1}}
} -result {1 1 1 1 1 1 1}

test arrays-delay-2 {the window is the longest path of N x N pixels at the slowest arcs, rounded up, and one ps} -body {
    # 0.2337 ns rounds up to 234 ps and 0.2323 ns to 233 ps: 234 + 63 x 233 + 1 = 14914
    set delays [dict create U 0.2280 M 0.2337 YN 0.2322 YE 0.2301 YW 0.2323 YS 0.2300]
    list [::tewa::arrival::window 8 $delays] [::tewa::arrival::window 16 [dict replace $delays M 0.1 U 0.3]]
} -result {14914 59716}

test arrays-delay-3 {a garbled specify line, a missing arc and a missing model fail} -body {
    set text [arraysRead $::arraysModel]
    set report {}
    set garbled [arraysWrite garbled_delay.v [regsub {\(YE \+=> Y\) = \(([0-9.]+), 0\)} $text {(YE +=> Y) = (\1 0)}]]
    set noarc [arraysWrite noarc_delay.v [regsub -line {^.*\(YW \+=> Y\).*$} $text {}]]
    foreach file [list $garbled $noarc [file join $::arraysScratch nothing_delay.v]] {
        catch {::tewa::arrival::delays $file} message
        lappend report [regsub -all {/[^ :]*/} $message {}]
    }
    join $report \n
} -match glob -result {wave: garbled_delay.v: cannot read the specify line '(YE +=> Y) = (0.* 0);'
wave: noarc_delay.v has no specify path from YW to Y
wave: no cell model nothing_delay.v}

# Dump reader

test arrays-dump-1 {a dump gives the final map and each pixel's arrival} -body {
    set result [::tewa::arrival::read_dump [arraysWrite good.dump $::arraysDump] 2 1000]
    list [dict get $result y rows] [dict get $result arrival]
} -result {{{1 1} {0 0}} {{228 460} {{} {}}}}

test arrays-dump-2 {the first and last arrival are picked whichever order the changes come in} -body {
    set report {}
    foreach {name from to} {
        early.dump {change 0 228 1
change 1 460 1} {change 1 460 1
change 0 228 1}
        late.dump {change 0 228 1
change 1 460 1} {change 0 460 1
change 1 228 1}
    } {
        set result [::tewa::arrival::read_dump [arraysDumpWith $name $from $to] 2 1000]
        set extremes [::tewa::arrival::extremes [dict get $result arrival]]
        lappend report [dict get $extremes first] [dict get $extremes firstPixel] \
            [dict get $extremes last] [dict get $extremes lastPixel]
    }
    set report
} -result {228 {0 0} 460 {0 1} 228 {0 1} 460 {0 0}}

test arrays-dump-3 {unequal arrivals in both orders along a row and a column, and none at all} -body {
    list [::tewa::arrival::extremes {{5 {}} {3 9}}] [::tewa::arrival::extremes {{9 {}} {3 5}}] \
        [::tewa::arrival::extremes {{{} {}} {{} {}}}]
} -result {{count 3 first 3 last 9 firstPixel {1 0} lastPixel {1 1}} {count 3 first 3 last 9 firstPixel {1 0} lastPixel {0 0}} {count 0 first {} last {} firstPixel {} lastPixel {}}}

test arrays-dump-4 {changes 1 ps after U and M and at the window's end are read, one ps outside fails} -body {
    set at [::tewa::arrival::read_dump [arraysDumpWith at.dump {change 1 460 1} {change 1 1000 1}] 2 1000]
    catch {::tewa::arrival::read_dump [arraysDumpWith past.dump {change 1 460 1} {change 1 1001 1}] 2 1000} late
    set first [::tewa::arrival::read_dump [arraysDumpWith first.dump {change 0 228 1} {change 0 1 1}] 2 1000]
    catch {::tewa::arrival::read_dump [arraysDumpWith zero.dump {change 0 228 1} {change 0 0 1}] 2 1000} early
    list [lindex [dict get $at arrival] 0 1] [regsub {^.*?past.dump:} $late {}] \
        [lindex [dict get $first arrival] 0 0] [regsub {^.*?zero.dump:} $early {}]
} -result {1000 {7: pixel 0,1 changed at 1001 ps, outside the window of 1000 ps} 1 {6: pixel 0,0 changed at 0 ps, outside the window of 1000 ps}}

test arrays-dump-5 {missing, cut and garbled dumps fail and name the cause} -body {
    set cases [list \
        nothing.dump {} {} \
        cut.dump "final 1 00\nend\n" "" \
        unknown.dump "final 0 11" "final 0 1x" \
        charged.dump "precharged 1 00" "precharged 1 01" \
        fell.dump "change 1 460 1" "change 1 460 0" \
        twice.dump "change 1 460 1" "change 1 460 1\nchange 1 500 1" \
        outside.dump "change 1 460 1" "change 4 460 1" \
        size.dump "size 2" "size 3" \
        window.dump "window 1000" "window 999" \
        silent.dump "final 1 00" "final 1 01" \
        short.dump "final 1 00" "final 1 0" \
        order.dump "final 0 11\nfinal 1 00" "final 1 00\nfinal 0 11" \
        title.dump "# Dump of acla_array2, written by a test\n" "" \
        extra.dump "end\n" "end\nchange 1 600 1\n" \
        word.dump "change 1 460 1" "change 1 460ps 1" \
        octal.dump "change 1 460 1" "change 1 0460 1"]
    set report {}
    foreach {name from to} $cases {
        if {$name eq "nothing.dump"} {
            set file [file join $::arraysScratch $name]
        } else {
            set file [arraysDumpWith $name $from $to]
        }
        if {[catch {::tewa::arrival::read_dump $file 2 1000} message]} {
            lappend report [regsub {^wave: } [regsub -all {/[^ :]*/} $message {}] {}]
        } else {
            lappend report "$name was read"
        }
    }
    join $report \n
} -result {no dump nothing.dump; the testbench wrote nothing
cut.dump stops at line 8 before its end line; the run did not finish
unknown.dump:8: Y of pixel 0,1 is 'x' at the end, not 0 or 1
charged.dump:5: Y of pixel 1,1 is 1 after precharge
fell.dump:7: Y of pixel 0,1 went to '0' at 460 ps; during evaluation Y only rises
twice.dump:8: Y of pixel 0,1 rose again at 500 ps, after 460 ps
outside.dump:7: pixel 4 is outside the 2 x 2 array
size.dump:2: the dump has size 3, but the run has 2
window.dump:3: the dump has window 999, but the run has 1000
silent.dump: pixel 1,1 ends at 1 but never rose
short.dump:9: final row 1 has 1 pixels, not 2
order.dump:8: final row 1 where row 0 belongs
title.dump:1: no title line, so this is not a dump of the testbench
extra.dump:11: 'change 1 600 1' after the end
word.dump:7: cannot read 'change 1 460ps 1'
octal.dump:7: cannot read 'change 1 0460 1'}

# Icarus runs

test arrays-icarus-sum-1 {an arrival equals the hand sum of the specify delays along its path} -body {
    # An L of 15 pixels: row 0 from the marker at 0,0 east to 0,7, then column 7 down to 7,7.
    # U and M rise together, and Icarus takes the shorter of their arcs: U, 0.2280 ns.
    # Row 0 is unrotated, so each step east arrives on YW (0.2323 ns, 7 steps). Down column 7
    # the input faces north: YS in the rotated rows 1, 3, 5, 7 (0.2323 ns) and YN in rows 2, 4, 6
    # (0.2322 ns). The cell model's precision is 1 ps, so each delay rounds to 228 or 232 ps:
    # 228 + 7 x 232 + 4 x 232 + 3 x 232 = 3476 ps at 7,7 (3.4799 ns unrounded).
    set rows {}
    for {set row 0} {$row < 8} {incr row} {
        lappend rows [expr {$row == 0 ? [lrepeat 8 1] : [concat [lrepeat 7 0] 1]}]
    }
    set image [arraysImage $rows]
    set markers [::tewa::image::markers 0,0 $image]
    set result [arraysSimulate 8 [dict get $markers u] [dict get $markers m] path]
    set delays [::tewa::arrival::delays $::arraysModel]
    set sum [expr {round(1000 * min([dict get $delays U], [dict get $delays M]))}]
    foreach pin [concat [lrepeat 7 YW] {YS YN YS YN YS YN YS}] {
        incr sum [expr {round(1000 * [dict get $delays $pin])}]
    }
    list [lindex [dict get $result arrival] 7 7] $sum [lindex [dict get $result arrival] 0 7]
} -result {3476 3476 1852}

test arrays-icarus-sum-2 {the rotated rows do not change the step: a column from the top and a row run alike} -body {
    set full [arraysImage [lrepeat 8 [lrepeat 8 1]]]
    set markers [::tewa::image::markers 0,0 $full]
    set arrival [dict get [arraysSimulate 8 [dict get $markers u] [dict get $markers m] full] arrival]
    list [lmap row {0 1 2 3 4 5 6 7} {lindex $arrival $row 0}] [lindex $arrival 0]
} -result {{228 460 692 924 1156 1388 1620 1852} {228 460 692 924 1156 1388 1620 1852}}

test arrays-icarus-run-1 {tewa wave runs one small image end to end and writes its map, table and plot} -body {
    set image [arraysImage {
        {1 1 1 0 0 0 0 0} {0 0 1 0 0 1 1 0} {0 0 1 1 1 1 0 0} {0 0 0 0 0 0 0 0}
        {1 1 0 0 0 0 1 1} {1 1 0 0 0 0 1 1} {0 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 1}}]
    set file [::tewa::image::write [file join $::arraysScratch small8.pbm] $image]
    set out [file join $::arraysScratch wave small8.pbm]
    ::tewa::arrival::run -image $file -marker 0,0 -sim icarus -out $out
    set markers [::tewa::image::markers 0,0 $image]
    set reference [::tewa::reference::iterate [dict get $markers u] [dict get $markers m]]
    set table [split [string trim [arraysRead [file join $::arraysScratch wave small8.arrival.txt]]] \n]
    list [expr {[::tewa::image::read $out] eq [dict get $reference y]}] \
        [llength [lsearch -all -regexp $table {^[0-9]+ [0-9]+ [01] [01] [01] ([0-9]+\.[0-9]{3}|none)$}]] \
        [lindex $table 4] [lindex $table 24] [expr {[file size [file join $::arraysScratch wave small8.arrival.png]] > 0}]
} -result {1 64 {0 0 1 1 1 0.228} {2 4 1 0 1 1.620} 1}

test arrays-icarus-run-2 {tewa wave refuses a size other than 8 and 16, an unknown simulator and an unknown corner} -body {
    set small [::tewa::image::write [file join $::arraysScratch small8.pbm] [arraysImage [lrepeat 8 [lrepeat 8 1]]]]
    set odd [::tewa::image::write [file join $::arraysScratch odd.pbm] [arraysImage [lrepeat 5 [lrepeat 5 1]]]]
    set wide [::tewa::image::write [file join $::arraysScratch wide.pbm] [arraysImage [lrepeat 8 [lrepeat 16 1]]]]
    set report {}
    foreach arguments [list [list -image $odd -marker 0,0 -sim icarus] [list -image $wide -marker 0,0 -sim icarus] \
            [list -image $small -marker 0,0 -sim verilator] [list -image $small -marker 0,0 -corner nokit] \
            [list -image $small -marker 9,0 -sim icarus] [list -marker 0,0 -sim icarus] \
            [list -image $small -marker 0,0 -sim icarus -out [file join $::arraysScratch small8.png]]] {
        catch {::tewa::arrival::run {*}$arguments} message
        lappend report [regsub -all {/[^ ]*/} $message {}]
    }
    join $report \n
} -result {odd.pbm is 5 x 5; the arrays are 8 x 8 and 16 x 16
wide.pbm is 16 x 8; the arrays are 8 x 8 and 16 x 16
unknown simulator 'verilator' (-sim spice or -sim icarus)
unknown corner 'nokit' (the specification has tt, ss, ff, sf, fs)
marker 9,0 lies outside the 8 x 8 image (rows 0 to 7, columns 0 to 7)
-image is missing; usage: tewa wave -image FILE -marker ROW,COL|FILE|border ?-sim spice|icarus? ?-corner CORNER? ?-temp T? ?-out FILE.pbm?
-out small8.png must name a .pbm file; usage: tewa wave -image FILE -marker ROW,COL|FILE|border ?-sim spice|icarus? ?-corner CORNER? ?-temp T? ?-out FILE.pbm?}

test arrays-icarus-run-3 {no iverilog on PATH and a broken compiled bench are errors, not empty maps} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $::arraysScratch nopath]
    unset -nocomplain ::auto_execs
    set status [catch {::tewa::arrival::compile [file join $::arraysScratch nopath] 8} message]
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs
    set broken [file join $::arraysScratch broken]
    file mkdir $broken
    arraysWrite broken/acla_array8.vvp "not a compiled bench\n"
    set full [arraysImage [lrepeat 8 [lrepeat 8 1]]]
    set status2 [catch {::tewa::arrival::simulate [dict create vvp [file join $broken acla_array8.vvp] size 8 window 14914] \
        $broken $full $full} message2]
    list $status $message $status2 [string match {wave: vvp failed on acla_array8 *} $message2]
} -result {1 {wave: iverilog is not on PATH, so the array cannot be simulated} 1 1}

# The image index and the results page

test arrays-script-1 {the script fails without iverilog and leaves the results page as it was} -body {
    set page [file join $::tewa::root doc icarus.rst]
    set before [expr {[file exists $page] ? [arraysRead $page] : {}}]
    set path $::env(PATH)
    set ::env(PATH) [file join $::arraysScratch nopath]
    set status [catch {exec [info nameofexecutable] [file join $::tewa::root scripts icarus.tcl] 2>@1} output]
    set ::env(PATH) $path
    set after [expr {[file exists $page] ? [arraysRead $page] : {}}]
    list $status [lsearch -inline [split $output \n] {wave: *}] [expr {$before eq $after}]
} -result {1 {wave: iverilog is not on PATH, so the array cannot be simulated} 1}

test arrays-index-1 {a garbled index fails with its line} -body {
    set good "# index\nblob 8 reconstruction 4,4 random rectangles\n"
    set report [llength [::tewa::icarus::index [arraysWrite good.txt $good]]]
    foreach {name text} {
        size.txt "blob 12 reconstruction 4,4 random rectangles\n"
        kind.txt "blob 8 holes 4,4 random rectangles\n"
        marker.txt "blob 8 reconstruction border random rectangles\n"
        twice.txt "blob 8 reconstruction 4,4 random\nblob 8 reconstruction 3,3 again\n"
        short.txt "blob 8 reconstruction 4,4\n"
        empty.txt "# nothing\n"
    } {
        catch {::tewa::icarus::index [arraysWrite $name $text]} message
        lappend report [regsub {^icarus: [^ ]*/} $message {}]
    }
    catch {::tewa::icarus::index [file join $::arraysScratch nothing.txt]} message
    lappend report [regsub -all {/[^ ]*/} $message {}]
    join $report \n
} -result {1
size.txt:1: size '12' is not one of the array sizes (8, 16)
kind.txt:1: a holes image takes the marker border, not '4,4'
marker.txt:1: a reconstruction image takes a marker ROW,COL, not 'border'
twice.txt:2: blob at size 8 is listed twice
short.txt:1: expected 'name size kind marker what it exercises', found 'blob 8 reconstruction 4,4'
empty.txt lists no image
icarus: no image index nothing.txt}

test arrays-index-2 {a run that differs is listed on the page and as a pending row, not as an error} -body {
    set results [list \
        [dict create name blob size 8 kind reconstruction pixels 6 sweeps 4 wrong 0] \
        [dict create name holes size 16 kind holes pixels 117 sweeps 9 wrong 3]]
    set page [::tewa::icarus::document $results]
    list [lindex [split $page \n] 0] [lsearch -inline -all -regexp [split $page \n] {^(blob|holes) }] \
        [string match {*1 of 2 runs differ from the reference: holes at 16.*} $page] [::tewa::icarus::misses $results]
} -result {{.. Generated by scripts/icarus.tcl from tests/cases/images.txt; do not edit} {{blob  8    reconstruction 6      4      yes} {holes 16   holes          117    9      no, 3 pixels differ}} 1 {{tests:arrays-icarus-holes-16                   the Icarus map of holes at 16 x 16 differs from the reference in 3 pixels}}}

test arrays-index-3 {two maps of different sizes cannot be compared} -body {
    ::tewa::icarus::differences [arraysImage {{1 0}}] [arraysImage {{1 0 0}}]
} -returnCodes error -result {icarus: the maps are 2 x 1 and 3 x 1}

# Every listed image through Icarus against the reference; a case that fails here is
# a miss for the pending list, under the name that scripts/icarus.tcl prints
foreach entry [::tewa::icarus::index [file join $::tewa::root tests cases images.txt]] {
    dict with entry {}
    test [::tewa::icarus::case $name $size] "Icarus gives the reference map of $name at $size x $size ($kind)" -body {
        set image [::tewa::image::read [file join $::tewa::root tests cases $name$size.pbm]]
        set markers [::tewa::image::markers $marker $image]
        set result [arraysSimulate $size [dict get $markers u] [dict get $markers m] $name$size]
        set reference [::tewa::reference::iterate [dict get $markers u] [dict get $markers m]]
        ::tewa::icarus::differences [dict get $result y] [dict get $reference y]
    } -result 0
}

cleanupTests
