# Liberty writer and reader tests

package require tcltest 2
namespace import ::tcltest::*
set libertyRoot [file dirname [file dirname [file normalize [info script]]]]
source [file join $libertyRoot tcl liberty.tcl]

set slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

# Fill a 7x7 table from a linear model, printed as the writer prints it
proc grid {base perSlew perLoad} {
    global slews loads
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [format %.6g [expr {$base + $perSlew * $slew + $perLoad * $load}]]
        }
        lappend rows $row
    }
    return $rows
}

proc passive {base} {
    global slews
    set values {}
    foreach slew $slews {
        lappend values [format %.6g [expr {$base + 0.001 * $slew}]]
    }
    return $values
}

# Build a small library with an inverter and a conditional AND
proc sample {} {
    global slews loads
    set inverter [dict create name demo_inv area 3.6288 \
        leakage {{A 10.5} {!A 31.5}} \
        pins [list \
            [dict create name Y direction output function !A \
                timing [list [dict create related_pin A timing_sense negative_unate \
                    timing_type combinational \
                    cell_rise [grid 0.02 0.5 6] rise_transition [grid 0.01 0.3 9] \
                    cell_fall [grid 0.015 0.4 4] fall_transition [grid 0.008 0.2 5]]] \
                internal_power [list [dict create related_pin A \
                    rise_power [grid 0.004 0.002 0.001] \
                    fall_power [grid 0.002 0.003 0.001]]]] \
            [dict create name A direction input capacitance 0.00304 \
                internal_power [list [dict create rise_power [passive 0.0002] \
                    fall_power [passive 0.0003]]]]]]
    set gate [dict create name demo_and2 area 7.2576 \
        leakage {{A&B 40} {A&!B 20} {!A&B 30} {!A&!B 10}} \
        pins [list \
            [dict create name Y direction output function "A&B" \
                timing [list \
                    [dict create related_pin A timing_sense positive_unate \
                        timing_type combinational when B \
                        cell_rise [grid 0.05 0.2 5] rise_transition [grid 0.01 0.3 8] \
                        cell_fall [grid 0.06 0.25 3] fall_transition [grid 0.01 0.2 4]] \
                    [dict create related_pin B timing_sense positive_unate \
                        timing_type combinational when A \
                        cell_rise [grid 0.07 0.2 5] rise_transition [grid 0.01 0.3 8] \
                        cell_fall [grid 0.08 0.25 3] fall_transition [grid 0.01 0.2 4]]]] \
            [dict create name A direction input capacitance 0.0021] \
            [dict create name B direction input capacitance 0.0023]]]
    return [dict create name tewa_tt_1p20V_27C process mos_tt voltage 1.2 \
        temperature 27 index_slew $slews index_load $loads \
        cells [list $inverter $gate]]
}

# Put a read library into the writer's shape, keys sorted
proc canonical {value {level library}} {
    set out {}
    foreach key [lsort [dict keys $value]] {
        if {$key in {attributes templates index cell_leakage_power}} {
            continue
        }
        set item [dict get $value $key]
        if {$key in {cells pins timing internal_power}} {
            set list {}
            foreach entry $item {
                lappend list [canonical $entry $key]
            }
            set item $list
        }
        lappend out $key $item
    }
    return $out
}

# Run OpenSTA on a Liberty file and return what it printed
proc opensta {file} {
    set script [makeFile "read_liberty $file\nputs \"cells \[llength \[get_lib_cells *\]\]\"" \
        sta_read.tcl]
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        return "sta failed: $output"
    }
    return $output
}

proc replace {file from to} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

set kitLiberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]

# Read the kit's nor2 for a case that needs its tables
proc kitNor2 {} {
    global kitLiberty
    return [::tewa::liberty::read $kitLiberty sg13g2_nor2_1]
}

# Build a 7x7 transition table from its row at the largest slew
proc lastRow {row} {
    global slews
    set rows {}
    foreach slew [lrange $slews 0 end-1] {
        lappend rows [lmap value $row {format %.6g [expr {$value * 0.5}]}]
    }
    lappend rows $row
    return $rows
}

# Build a cell with inputs A and B and the given outputs, each a list of arcs
# from A, then B, and each arc a dict of transition rows at the largest slew
proc limitLibrary {outputs} {
    global slews loads
    set pins [list [dict create name A direction input capacitance 0.002] \
        [dict create name B direction input capacitance 0.002]]
    foreach {name arcs} $outputs {
        set timing {}
        foreach related {A B} rows $arcs {
            if {$rows eq ""} {
                continue
            }
            set arc [dict create related_pin $related timing_sense positive_unate]
            if {[dict exists $rows rise_transition]} {
                dict set arc cell_rise [grid 0.05 0.2 5]
                dict set arc rise_transition [lastRow [dict get $rows rise_transition]]
            }
            if {[dict exists $rows fall_transition]} {
                dict set arc cell_fall [grid 0.06 0.25 3]
                dict set arc fall_transition [lastRow [dict get $rows fall_transition]]
            }
            lappend timing $arc
        }
        set pin [dict create name $name direction output function "A|B"]
        if {[llength $timing] > 0} {
            dict set pin timing $timing
        }
        lappend pins $pin
    }
    return [dict create name tewa_tt_1p20V_27C process mos_tt voltage 1.2 \
        temperature 27 index_slew $slews index_load $loads \
        cells [list [dict create name demo_or2 area 7.2576 leakage {{{} 10}} \
            pins $pins]]]
}

# Write a library and return the max_capacitance of each output, by pin name
proc maxCapacitance {lib} {
    set file [file join [temporaryDirectory] limit.lib]
    ::tewa::liberty::write $file $lib
    set channel [open $file r]
    set text [read $channel]
    close $channel
    file delete $file
    set result {}
    foreach {all pin value} [regexp -all -inline \
            {pin \((\w+)\) \{[^\}]*?max_capacitance : ([^;]+);} $text] {
        dict set result $pin $value
    }
    return $result
}

# Transition rows at the largest slew: under, at and over max_transition at the largest load
set below {0.1 0.2 0.3 0.4 0.5 2.4074 2.5073}
set equal {0.1 0.2 0.3 0.4 0.5 2.4074 2.5074}
set above {0.1 0.2 0.3 0.4 0.5 2.4074 2.5075}

# Rows that cross max_transition at 0.144 pF and at 0.24 pF
set early {0.1 0.2 0.3 0.4 1.5074 3.5074 4.0}
set late {0.1 0.2 0.3 0.4 0.5 1.5074 3.5074}

test liberty-table-1 {points become rows of slew and columns of load} -body {
    ::tewa::liberty::table {0.1 0.2} {0.01 0.02 0.03} \
        {0,0 1 0,1 2 0,2 3 1,0 4 1,1 5 1,2 6}
} -result {{1 2 3} {4 5 6}}

test liberty-table-2 {every missing point is named} -body {
    ::tewa::liberty::table {0.1 0.2} {0.01 0.02} {0,0 1 1,1 4}
} -returnCodes error -result {liberty table: missing points 0,1, 1,0}

test liberty-table-3 {a negative point is an error} -body {
    ::tewa::liberty::table {0.1 0.2} {0.01 0.02} {0,0 1 0,1 2 1,0 -0.001 1,1 4}
} -returnCodes error -match glob -result {*negative or non-finite points 1,0 = -0.001}

test liberty-table-4 {a point that is not finite is an error} -body {
    ::tewa::liberty::table {0.1 0.2} {0.01 0.02} {0,0 1 0,1 Inf 1,0 3 1,1 NaN}
} -returnCodes error -match glob -result {*non-finite points 0,1 = Inf, 1,1 = NaN}

test liberty-table-5 {a point outside the grid is an error} -body {
    ::tewa::liberty::table {0.1 0.2} {0.01 0.02} {0,0 1 0,1 2 1,0 3 1,1 4 2,0 5}
} -returnCodes error -match glob -result {*points outside the 2x2 grid: 2,0}

test liberty-write-1 {the first line says that the file is generated} -body {
    set file [file join [temporaryDirectory] header.lib]
    ::tewa::liberty::write $file [sample]
    set channel [open $file r]
    gets $channel line
    close $channel
    set line
} -cleanup {
    file delete $file
} -result {/* Generated by tewa char. Do not edit by hand. */}

test liberty-write-2 {a written library reads back equal} -body {
    set file [file join [temporaryDirectory] round.lib]
    set lib [sample]
    ::tewa::liberty::write $file $lib
    set back [::tewa::liberty::read $file]
    list [expr {[canonical $back] eq [canonical $lib]}] \
        [dict get $back index_slew] [dict get $back index_load]
} -cleanup {
    file delete $file
} -result [list 1 $slews $loads]

test liberty-write-3 {cell leakage is the mean of unequal states in either order} -body {
    set file [file join [temporaryDirectory] leakage.lib]
    set result {}
    foreach states {{{A 10.5} {!A 31.5}} {{!A 31.5} {A 10.5}}} {
        set lib [sample]
        set cells [dict get $lib cells]
        lset cells 0 [dict replace [lindex $cells 0] leakage $states]
        dict set lib cells $cells
        ::tewa::liberty::write $file $lib
        set back [::tewa::liberty::read $file demo_inv]
        lappend result [dict get [lindex [dict get $back cells] 0] cell_leakage_power]
    }
    set result
} -cleanup {
    file delete $file
} -result {21 21}

test liberty-write-4 {OpenSTA reads a written library without a warning} -body {
    set file [file join [temporaryDirectory] sta.lib]
    ::tewa::liberty::write $file [sample]
    set output [opensta $file]
    list [regexp {Warning|Error|sta failed} $output] [regexp {cells 2} $output]
} -cleanup {
    file delete $file
} -result {0 1}

test liberty-write-5 {the OpenSTA check sees a warning when there is one} -body {
    set file [file join [temporaryDirectory] warn.lib]
    ::tewa::liberty::write $file [sample]
    replace $file {function : "!A";} {function : "!Q";}
    regexp {Warning} [opensta $file]
} -cleanup {
    file delete $file
} -result 1

test liberty-write-6 {an input without capacitance names the cell and pin} -body {
    set lib [sample]
    set cells [dict get $lib cells]
    set pins [dict get [lindex $cells 1] pins]
    lset pins 2 [dict remove [lindex $pins 2] capacitance]
    lset cells 1 [dict replace [lindex $cells 1] pins $pins]
    dict set lib cells $cells
    ::tewa::liberty::write [file join [temporaryDirectory] bad.lib] $lib
} -returnCodes error -result {liberty write: cell demo_and2 pin B has no capacitance}

test liberty-write-7 {a table with a row short is an error} -body {
    set lib [sample]
    set cells [dict get $lib cells]
    set pins [dict get [lindex $cells 0] pins]
    set arc [lindex [dict get [lindex $pins 0] timing] 0]
    dict set arc cell_fall [lrange [dict get $arc cell_fall] 0 5]
    lset pins 0 [dict replace [lindex $pins 0] timing [list $arc]]
    lset cells 0 [dict replace [lindex $cells 0] pins $pins]
    dict set lib cells $cells
    ::tewa::liberty::write [file join [temporaryDirectory] bad.lib] $lib
} -returnCodes error -result {liberty write: cell demo_inv pin Y arc from A cell_fall has 6 rows, expected 7}

test liberty-write-8 {a misspelt table is an error} -body {
    set lib [sample]
    set cells [dict get $lib cells]
    set pins [dict get [lindex $cells 0] pins]
    set arc [lindex [dict get [lindex $pins 0] timing] 0]
    dict set arc cell_rize [dict get $arc cell_rise]
    lset pins 0 [dict replace [lindex $pins 0] timing [list $arc]]
    lset cells 0 [dict replace [lindex $cells 0] pins $pins]
    dict set lib cells $cells
    ::tewa::liberty::write [file join [temporaryDirectory] bad.lib] $lib
} -returnCodes error -result {liberty write: cell demo_inv pin Y arc has unknown key "cell_rize"}

test liberty-write-9 {an arc from a pin that the cell lacks is an error} -body {
    set lib [sample]
    set cells [dict get $lib cells]
    set pins [dict get [lindex $cells 0] pins]
    set arc [lindex [dict get [lindex $pins 0] timing] 0]
    dict set arc related_pin B
    lset pins 0 [dict replace [lindex $pins 0] timing [list $arc]]
    lset cells 0 [dict replace [lindex $cells 0] pins $pins]
    dict set lib cells $cells
    ::tewa::liberty::write [file join [temporaryDirectory] bad.lib] $lib
} -returnCodes error -match glob -result {*cell demo_inv pin Y arc from B: B is not a pin of the cell}

test liberty-write-10 {a delay table without its transition is an error} -body {
    set lib [sample]
    set cells [dict get $lib cells]
    set pins [dict get [lindex $cells 0] pins]
    set arc [dict remove [lindex [dict get [lindex $pins 0] timing] 0] fall_transition]
    lset pins 0 [dict replace [lindex $pins 0] timing [list $arc]]
    lset cells 0 [dict replace [lindex $cells 0] pins $pins]
    dict set lib cells $cells
    ::tewa::liberty::write [file join [temporaryDirectory] bad.lib] $lib
} -returnCodes error -result {liberty write: cell demo_inv pin Y arc from A has cell_fall but no fall_transition}

test liberty-read-1 {a missing file is an error} -body {
    ::tewa::liberty::read [file join [temporaryDirectory] nothing.lib]
} -returnCodes error -match glob -result {*nothing.lib does not exist}

test liberty-read-2 {an extra closing brace is an error with its line} -body {
    set file [makeFile "library (x) \{\n  nom_voltage : 1.2;\n\}\n\}\n" extra.lib]
    ::tewa::liberty::read $file
} -returnCodes error -match glob -result {*extra.lib line 4: unbalanced "\}"}

test liberty-read-3 {a group left open is an error with its line} -body {
    set file [makeFile "library (x) \{\n  nom_voltage : 1.2;\n  cell (c) \{\n    area : 1;\n\}\n" open.lib]
    ::tewa::liberty::read $file
} -returnCodes error -match glob -result {*open.lib line 1: group library (x) is not closed}

test liberty-read-4 {a statement that does not parse is an error with its line} -body {
    set file [makeFile "library (x) \{\n  nom_voltage : 1.2;\n  area = 4;\n\}\n" garbled.lib]
    ::tewa::liberty::read $file
} -returnCodes error -match glob -result {*garbled.lib line 3: cannot parse "area = 4;"}

test liberty-read-5 {a table value that is not a number is an error with its line} -body {
    set file [file join [temporaryDirectory] value.lib]
    ::tewa::liberty::write $file [sample]
    replace $file {"0.0353, } {"0.03s3, }
    ::tewa::liberty::read $file
} -cleanup {
    file delete $file
} -returnCodes error -match glob -result {*value.lib line * "0.03s3" is not a finite number}

test liberty-read-6 {the kit's library gives its operating point and grid} -body {
    set library [kitNor2]
    list [dict get $library voltage] [dict get $library temperature] \
        [llength [dict get $library cells]] [dict get $library index_slew] \
        [dict get $library index_load]
} -result [list 1.2 25 1 $slews $loads]

test liberty-read-7 {a cell that the file lacks is an error} -body {
    ::tewa::liberty::read $kitLiberty nokit_nor2_1
} -returnCodes error -match glob -result {*has no cell nokit_nor2_1}

test liberty-delay-1 {a grid point gives the kit's table value} -body {
    set arc [::tewa::liberty::arc [kitNor2] sg13g2_nor2_1 Y A]
    ::tewa::liberty::specify_delay $arc cell_rise 0.0186 0.001
} -result 0.0419479

test liberty-delay-2 {a point between grid points is bilinear} -body {
    # A quarter of the way from slew 0.0186 to 0.0966 and three quarters from load
    # 0.001 to 0.0234: 0.1875 * 0.0419479 + 0.5625 * 0.172917 + 0.0625 * 0.0656106
    # + 0.1875 * 0.20404 = 0.14748920625
    set arc [::tewa::liberty::arc [kitNor2] sg13g2_nor2_1 Y A]
    expr {abs([::tewa::liberty::specify_delay $arc cell_rise 0.0381 0.0178]
        - 0.14748920625) < 1e-12}
} -result 1

test liberty-delay-3 {the far corner of the grid gives its own value} -body {
    set arc [::tewa::liberty::arc [kitNor2] sg13g2_nor2_1 Y A]
    ::tewa::liberty::specify_delay $arc cell_fall 2.5074 0.3
} -result 1.93182

test liberty-delay-4 {a slew just below the grid is an error} -body {
    set arc [::tewa::liberty::arc [kitNor2] sg13g2_nor2_1 Y A]
    ::tewa::liberty::specify_delay $arc cell_rise 0.0185 0.001
} -returnCodes error -match glob -result {*slew 0.0185 is outside the table*}

test liberty-delay-5 {a load just above the grid is an error} -body {
    set arc [::tewa::liberty::arc [kitNor2] sg13g2_nor2_1 Y A]
    ::tewa::liberty::specify_delay $arc cell_rise 0.0186 0.3001
} -returnCodes error -match glob -result {*load 0.3001 is outside the table*}

test liberty-delay-6 {each conditional arc of a written library keeps its own table} -body {
    set file [file join [temporaryDirectory] when.lib]
    ::tewa::liberty::write $file [sample]
    set back [::tewa::liberty::read $file]
    set result {}
    foreach {related when} {A B B A} {
        set arc [::tewa::liberty::arc $back demo_and2 Y $related $when]
        lappend result [::tewa::liberty::specify_delay $arc cell_rise 0.0186 0.001]
    }
    set result
} -cleanup {
    file delete $file
} -result {0.05872 0.07872}

test liberty-delay-7 {an arc that matches none is an error} -body {
    set file [file join [temporaryDirectory] when.lib]
    ::tewa::liberty::write $file [sample]
    ::tewa::liberty::arc [::tewa::liberty::read $file] demo_and2 Y A
} -cleanup {
    file delete $file
} -returnCodes error -match glob -result {*has 0 arcs from A with when ""*}

test liberty-delay-8 {an arc that matches more than once is an error} -body {
    set file [file join [temporaryDirectory] twice.lib]
    set lib [sample]
    set cells [dict get $lib cells]
    set pins [dict get [lindex $cells 1] pins]
    set timing [dict get [lindex $pins 0] timing]
    lappend timing [lindex $timing 0]
    lset pins 0 [dict replace [lindex $pins 0] timing $timing]
    lset cells 1 [dict replace [lindex $cells 1] pins $pins]
    dict set lib cells $cells
    ::tewa::liberty::write $file $lib
    ::tewa::liberty::arc [::tewa::liberty::read $file] demo_and2 Y A B
} -cleanup {
    file delete $file
} -returnCodes error -result {liberty arc: cell demo_and2 pin Y has 2 arcs from A with when "B", expected one}

test liberty-limit-1 {a transition just under max_transition at the largest load keeps that load} -body {
    maxCapacitance [limitLibrary [list Y [list [list rise_transition $below]]]]
} -result {Y 0.3}

test liberty-limit-2 {a transition exactly at max_transition at the largest load keeps that load} -body {
    maxCapacitance [limitLibrary [list Y [list [list rise_transition $equal]]]]
} -result {Y 0.3}

test liberty-limit-3 {a transition just over max_transition at the largest load gives a load just under it} -body {
    # 0.18 + (2.5074 - 2.4074) / (2.5075 - 2.4074) * 0.12 = 0.29988012, rounded down
    maxCapacitance [limitLibrary [list Y [list [list fall_transition $above]]]]
} -result {Y 0.29988}

test liberty-limit-4 {a transition at max_transition at the least load gives the least load} -body {
    maxCapacitance [limitLibrary [list Y [list [list rise_transition \
        {2.5074 2.6 2.7 2.8 2.9 3.0 3.1}]]]]
} -result {Y 0.001}

test liberty-limit-5 {a transition over max_transition at the least load is an error} -body {
    maxCapacitance [limitLibrary [list Y [list [list rise_transition \
        {2.5075 2.6 2.7 2.8 2.9 3.0 3.1}]]]]
} -returnCodes error -result {liberty write: cell demo_or2 pin Y arc from A rise_transition is 2.5075 at the least load, above max_transition 2.5074}

test liberty-limit-6 {the lower of rise and fall transition limits is taken in either order} -body {
    list [maxCapacitance [limitLibrary [list Y [list \
            [list rise_transition $early fall_transition $late]]]]] \
        [maxCapacitance [limitLibrary [list Y [list \
            [list rise_transition $late fall_transition $early]]]]]
} -result {{Y 0.144} {Y 0.144}}

test liberty-limit-7 {the lower limit of two arcs is taken in either order} -body {
    list [maxCapacitance [limitLibrary [list Y [list \
            [list rise_transition $early] [list rise_transition $late]]]]] \
        [maxCapacitance [limitLibrary [list Y [list \
            [list rise_transition $late] [list rise_transition $early]]]]]
} -result {{Y 0.144} {Y 0.144}}

test liberty-limit-8 {two outputs keep their own limits in either order} -body {
    list [maxCapacitance [limitLibrary [list \
            Y [list [list rise_transition $early]] Z [list [list fall_transition $late]]]]] \
        [maxCapacitance [limitLibrary [list \
            Z [list [list fall_transition $late]] Y [list [list rise_transition $early]]]]]
} -result {{Y 0.144 Z 0.24} {Z 0.24 Y 0.144}}

test liberty-limit-9 {a row that falls back under max_transition and crosses again is limited at its first crossing} -body {
    # 0.0234 + (2.5074 - 0.2) / (2.6 - 0.2) * 0.0156 = 0.0383981
    maxCapacitance [limitLibrary [list Y [list [list rise_transition \
        {0.1 0.2 2.6 2.4 2.45 2.5 2.6}]]]]
} -result {Y 0.0383981}

test liberty-limit-10 {an output without timing arcs keeps the largest load} -body {
    maxCapacitance [limitLibrary [list Y {}]]
} -result {Y 0.3}

test liberty-limit-11 {a transition table with a short row is an error, not a limit} -body {
    set lib [limitLibrary [list Y [list [list rise_transition $early]]]]
    set cells [dict get $lib cells]
    set pins [dict get [lindex $cells 0] pins]
    set arc [lindex [dict get [lindex $pins 2] timing] 0]
    dict set arc rise_transition [lreplace [dict get $arc rise_transition] end end \
        [lrange $early 0 end-1]]
    lset pins 2 [dict replace [lindex $pins 2] timing [list $arc]]
    lset cells 0 [dict replace [lindex $cells 0] pins $pins]
    dict set lib cells $cells
    maxCapacitance $lib
} -returnCodes error -result {liberty write: cell demo_or2 pin Y arc from A rise_transition row 7 has 6 values, expected 7}

test liberty-limit-12 {acla_dyn_x1 at ss is limited below the last load, where a transition reaches max_transition} -body {
    set file [file join $libertyRoot lib ss acla_dyn_x1.lib]
    set lib [::tewa::liberty::read $file]
    set limit [dict get [maxCapacitance $lib] Y]

    # Every transition table holds at the limit and one passes it 10 aF above
    set worst {}
    foreach load [list $limit [expr {$limit + 1e-5}]] {
        set most 0
        foreach arc [dict get [lindex [dict get [lindex [dict get $lib cells] 0] pins] end] timing] {
            foreach kind {rise_transition fall_transition} {
                if {[dict exists $arc $kind]} {
                    set value [::tewa::liberty::specify_delay $arc $kind 2.5074 $load]
                    set most [expr {max($most, $value)}]
                }
            }
        }
        lappend worst [expr {$most <= 2.5074}]
    }
    list [expr {$limit < 0.3}] $worst
} -result {1 {1 0}}

cleanupTests
