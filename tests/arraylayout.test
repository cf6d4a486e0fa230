# Compact array layout and schematic tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::tewa::root tcl common.tcl]
source [file join $::tewa::root arrays layout.tcl]
set layoutScratch [file join $::tewa::root build tests arraylayout]
file mkdir $layoutScratch
set layoutLef [file join $::tewa::root build lef acla_dyn_x1.lef]
set layoutNetlist [file join $::tewa::root build xschem acla_dyn_x1.spice]

proc layoutRead {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

proc layoutWrite {name text} {
    set file [file join $::layoutScratch $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

# Write a copy of the built LEF with one substitution, which must change something
proc layoutLefEdited {name from to} {
    set text [layoutRead $::layoutLef]
    set edited [string map [list $from $to] $text]
    if {$edited eq $text} {
        return -code error "layoutLefEdited: '$from' is not in the LEF"
    }
    return [layoutWrite $name $edited]
}

proc layoutLandings {} {
    return [::tewa::arraylayout::landings [::tewa::arraylayout::read_pins $::layoutLef]]
}

# Rows of a plan that carry NET, of one kind
proc layoutRows {plan kind net} {
    set found {}
    foreach row $plan {
        if {[lindex $row 0] eq $kind && [lindex $row end] eq $net} {
            lappend found $row
        }
    }
    return $found
}

# Cell pins

test layout-pins-1 {the built LEF gives every pin of the cell} -body {
    lsort [dict keys [::tewa::arraylayout::read_pins $layoutLef]]
} -result {DIS M PRE_N U Y YE YN YS YW}

test layout-pins-2 {a missing LEF is an error that names it} -body {
    ::tewa::arraylayout::read_pins [file join $layoutScratch none.lef]
} -returnCodes error -match glob -result {arrays: no LEF *none.lef of acla_dyn_x1 (run tewa build acla_dyn_x1)}

test layout-pins-3 {a garbled RECT line of a pin is an error with its line} -body {
    ::tewa::arraylayout::read_pins [layoutLefEdited garbled.lef {RECT 2.480 0.400 2.800 0.690 ;} {RECT 2.480 0.4x0 2.800 0.690 ;}]
} -returnCodes error -match glob -result {arrays: *garbled.lef:*: cannot read the RECT line of pin YN}

test layout-pins-4 {a cell of another width is refused} -body {
    ::tewa::arraylayout::read_pins [layoutLefEdited narrow.lef {SIZE 6.720 BY 3.780} {SIZE 6.240 BY 3.780}]
} -returnCodes error -match glob -result {*is 6.24 by 3.78 um, not the W_A of 6.72 by 3.78 um*}

test layout-pins-5 {a pin with no shape is an error} -body {
    ::tewa::arraylayout::read_pins [layoutLefEdited nopin.lef {PIN YS} {PIN XS}]
} -returnCodes error -result "arrays: [file join $layoutScratch nopin.lef] has no Metal1 shape for pin YS of acla_dyn_x1"

test layout-pins-6 {a pin with two shapes is an error} -body {
    ::tewa::arraylayout::read_pins [layoutLefEdited twice.lef {RECT 2.480 0.400 2.800 0.690 ;} \
        "RECT 2.480 0.400 2.800 0.690 ;\n        RECT 2.480 1.400 2.800 1.690 ;"]
} -returnCodes error -match glob -result {*pin YN has more than one shape*}

test layout-pins-7 {a coordinate off the 10 nm grid is an error} -body {
    ::tewa::arraylayout::read_pins [layoutLefEdited offgrid.lef {RECT 2.480 0.400 2.800 0.690 ;} {RECT 2.485 0.400 2.800 0.690 ;}]
} -returnCodes error -result {arrays: 2.485 um is off the 10 nm grid}

# Via landings

test layout-landing-1 {the landings lie in the link columns of the track plan} -body {
    set landings [layoutLandings]
    list [dict get $landings YN] [dict get $landings YS] [dict get $landings Y]
} -result {{264 54} {408 54} {624 305}}

test layout-landing-2 {a link pin 0.01 um off its column is refused} -body {
    ::tewa::arraylayout::landings [::tewa::arraylayout::read_pins \
        [layoutLefEdited shifted.lef {RECT 2.480 0.400 2.800 0.690 ;} {RECT 2.490 0.400 2.810 0.690 ;}]]
} -returnCodes error -result {arrays: pin YN is centred at 2.65 um, not in its link column at 2.64 um}

test layout-landing-3 {a pin 0.30 by 0.22 um holds a Via1 cut, the least that does} -body {
    ::tewa::arraylayout::landings [dict create YN {249 0 279 22} YS {393 0 423 22} Y {609 0 639 22}]
} -result {YN {264 11} YS {408 11} Y {624 11}}

test layout-landing-4 {a pin 0.28 by 0.22 um cannot hold a Via1 cut} -body {
    ::tewa::arraylayout::landings [dict create YN {250 0 278 22} YS {393 0 423 22} Y {609 0 639 22}]
} -returnCodes error -result {arrays: pin YN (0.28 by 0.22 um) cannot enclose a Via1 cut}

test layout-landing-5 {a pin 0.22 by 0.30 um holds a Via1 cut turned the other way} -body {
    ::tewa::arraylayout::landings [dict create YN {253 0 275 30} YS {397 0 419 30} Y {613 0 635 30}]
} -result {YN {264 15} YS {408 15} Y {624 15}}

# Plans

test layout-plan-1 {only the sizes 8 and 16 are planned} -body {
    ::tewa::arraylayout::plan 12 [layoutLandings]
} -returnCodes error -result {arrays: no array of size '12' (sizes: 8, 16)}

test layout-plan-2 {the 8 x 8 plan places 64 cells, odd rows turned, and labels 196 ports in schematic order} -body {
    set plan [::tewa::arraylayout::plan 8 [layoutLandings]]
    set cells [lsearch -all -inline -index 0 $plan cell]
    set ports [lmap row [lsearch -all -inline -index 0 $plan port] {lindex $row 1}]
    list [llength $cells] [lindex $cells 0] [lindex $cells 8] [llength $ports] \
        [expr {$ports eq [::tewa::arrays::spice_ports 8]}]
} -result {64 {cell 0 0 0 2646 0} {cell 1 0 0 2268 180} 196 1}

test layout-plan-3 {no two nets of either plan come closer than the metal spacing} -body {
    list [::tewa::arraylayout::clashes [::tewa::arraylayout::plan 8 [layoutLandings]]] \
        [::tewa::arraylayout::clashes [::tewa::arraylayout::plan 16 [layoutLandings]]]
} -result {{} {}}

# Pixel 0 lies in row 0, unturned, from y = 7 x 3.78 = 26.46 um, with Y at (6.24, 29.51). Pixel 1's YW
# is at (6.72 + 1.94, 26.46 + 0.54), fed along track t1 at 26.46 + 0.73. Pixel 8 lies in row 1, turned,
# from y = 22.68 um, so its YS is at (6.72 - 4.08, 22.68 + 3.78 - 0.54), fed through a jog in row 1's
# highest track at 22.68 + 3.53, 0.25 um below the row edge
test layout-plan-4 {the Y of pixel 0 reaches pixel 8 and pixel 1 on the planned tracks} -body {
    set plan [::tewa::arraylayout::plan 8 [layoutLandings]]
    lsort [lmap row [layoutRows $plan via Y_0] {lrange $row 1 3}]
} -result {{via1 264 2592} {via1 624 2951} {via1 866 2700} {via2 264 2621} {via2 624 2621} {via2 624 2719} {via2 866 2719}}

# Thirty-two edge inputs, and four VSS rails with a via at each end
test layout-plan-5 {each edge input is tied to VSS and each VSS rail reaches both straps} -body {
    set plan [::tewa::arraylayout::plan 8 [layoutLandings]]
    set ties [lmap row [layoutRows $plan via VSS] {expr {[lindex $row 1] eq "via1" ? [lrange $row 2 3] : [continue]}}]
    llength $ties
} -result 40

# Clash check

test layout-clash-1 {two nets 0.21 um apart on Metal2 pass, and 0.20 um apart are reported} -body {
    list [::tewa::arraylayout::clashes {{rect metal2 0 0 20 100 A} {rect metal2 41 0 61 100 B}}] \
        [::tewa::arraylayout::clashes {{rect metal2 0 0 20 100 A} {rect metal2 40 0 60 100 B}}]
} -result {{} {{metal2: A at 0.00,0.00 and B at 0.40,0.00 are 0.20 um apart}}}

test layout-clash-2 {a clash is found in either order of the two shapes} -body {
    list [llength [::tewa::arraylayout::clashes {{rect metal3 40 0 60 100 B} {rect metal3 0 0 20 100 A}}]] \
        [llength [::tewa::arraylayout::clashes {{rect metal3 0 0 20 100 A} {rect metal3 40 0 60 100 B}}]]
} -result {1 1}

test layout-clash-3 {a via of one net on a column of another is a clash, and a corner gap is measured diagonally} -body {
    list [llength [::tewa::arraylayout::clashes {{rect metal2 0 0 20 100 A} {via via2 10 50 B}}]] \
        [::tewa::arraylayout::clashes {{rect metal2 0 0 20 20 A} {rect metal2 35 35 55 55 B}}]
} -result {1 {}}

test layout-clash-4 {the same net may touch itself} -body {
    ::tewa::arraylayout::clashes {{rect metal2 0 0 20 100 A} {rect metal2 10 0 30 100 A}}
} -result {}

# Schematics

test layout-schematic-1 {pixel 9 of the 8 x 8 array, in a turned row, takes YN from below and YE from the west} -body {
    set text [::tewa::arrays::schematic 8 $layoutNetlist]
    regexp -line {^Xp1_1 .*$} $text line
    set line
} -result {Xp1_1 U_9 M_9 Y_17 Y_8 Y_10 Y_1 DIS PRE_N Y_9 VDD VSS acla_dyn_x1}

test layout-schematic-2 {a corner pixel ties its two outer inputs to VSS} -body {
    set text [::tewa::arrays::schematic 8 $layoutNetlist]
    regexp -line {^Xp0_0 .*$} $text line
    set line
} -result {Xp0_0 U_0 M_0 VSS Y_1 VSS Y_8 DIS PRE_N Y_0 VDD VSS acla_dyn_x1}

test layout-schematic-3 {the 16 x 16 netlist holds 256 cells and 772 ports} -body {
    set text [::tewa::arrays::schematic 16 $layoutNetlist]
    set header [string map {"\n+" ""} [lindex [regexp -inline {\.subckt acla_array16[^\n]*(?:\n\+[^\n]*)*} $text] 0]]
    list [regexp -all -line {^Xp} $text] [expr {[llength $header] - 2}]
} -result {256 772}

test layout-schematic-4 {a missing cell netlist is an error that names it} -body {
    ::tewa::arrays::schematic 8 [file join $layoutScratch none.spice]
} -returnCodes error -match glob -result {arrays: no schematic netlist *none.spice of acla_dyn_x1 (run tewa build acla_dyn_x1)}

test layout-schematic-5 {a cell netlist with its ports in another order is refused} -body {
    set text [string map {".subckt acla_dyn_x1 U M " ".subckt acla_dyn_x1 M U "} [layoutRead $layoutNetlist]]
    ::tewa::arrays::schematic 8 [layoutWrite swapped.spice $text]
} -returnCodes error -match glob -result {*has ports M U YN*the array connects exactly U M YN*}

test layout-schematic-6 {a cell netlist without .ends is refused} -body {
    set text [regsub -line {^\.ends.*$} [layoutRead $layoutNetlist] {}]
    ::tewa::arrays::schematic 8 [layoutWrite open.spice $text]
} -returnCodes error -match glob -result {*: .subckt acla_dyn_x1 has no .ends}

test layout-schematic-7 {a netlist without the cell is refused} -body {
    ::tewa::arrays::schematic 8 [layoutWrite other.spice ".subckt other A B\n.ends\n"]
} -returnCodes error -match glob -result {*other.spice has no .subckt acla_dyn_x1}

cleanupTests
