# Build, area and batch front end tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform liberty areas build char verilog} {
    source [file join $::tewa::root tcl $part.tcl]
}
set buildRoot $::tewa::root
set buildCases [file join $buildRoot tests cases]
set buildScratch [file join $buildRoot build tests build]
file delete -force $buildScratch
file mkdir $buildScratch

proc buildRead {file} {
    set handle [open $file]
    fconfigure $handle -translation binary
    set text [read $handle]
    close $handle
    return $text
}

proc buildWrite {file text} {
    file mkdir [file dirname $file]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
}

# Write a copy of a case with one line replaced, and return its path
proc buildVariant {case from to} {
    set text [buildRead [file join $::buildCases $case]]
    set count [regsub -line -- "^[regsub -all {[][\\.*+?(){}^$|]} $from {\\&}]\$" $text $to text]
    if {$count != 1} {
        error "line '$from' is in $case $count times"
    }
    set file [file join $::buildScratch variant-[incr ::buildVariants]-$case]
    buildWrite $file $text
    return $file
}

proc buildMag {file} {
    if {[catch {::tewa::build::mag_check $file} message]} {
        return [string map {build/tests/build/ {} tests/cases/ {}} $message]
    }
    return ok
}

# Every file under the views that a build replaces, with its bytes
proc buildViews {root} {
    set views {}
    foreach folder {xschem gds lef extracted areas verilog} {
        foreach file [lsort [glob -nocomplain -directory [file join $root build $folder] *]] {
            dict set views build/$folder/[file tail $file] [buildRead $file]
        }
    }
    dict set views build/doc/areas.rst [buildRead [file join $root build doc areas.rst]]
    return $views
}

# Copy the committed files and the built views into a scratch project
proc buildProject {name} {
    set copy [file join $::buildScratch $name]
    file delete -force $copy
    file mkdir $copy
    foreach file [split [string trim [exec git -C $::buildRoot ls-files]] \n] {
        if {[file exists [file join $::buildRoot $file]]} {
            file mkdir [file join $copy [file dirname $file]]
            file copy [file join $::buildRoot $file] [file join $copy $file]
        }
    }
    foreach folder {xschem gds lef extracted areas verilog} {
        file mkdir [file join $copy build $folder]
        foreach file [glob -nocomplain -directory [file join $::buildRoot build $folder] *] {
            file copy $file [file join $copy build $folder]
        }
    }
    file mkdir [file join $copy build doc]
    file copy [file join $::buildRoot build doc areas.rst] [file join $copy build doc]
    return $copy
}

# Run bin/tewa of a project and return its exit status, standard output and standard error
proc buildTewa {root args} {
    puts "running bin/tewa $args in a scratch project"
    flush stdout
    set out [file join $::buildScratch tewa.out]
    set err [file join $::buildScratch tewa.err]
    set status [catch {exec [file join $root bin tewa] {*}$args > $out 2> $err}]
    return [list $status [string trim [buildRead $out]] [string trim [buildRead $err]]]
}

test build-mag-1 {every committed layout passes the .mag check} -body {
    set files [glob [file join $buildRoot cells * *.mag]]
    set failed {}
    foreach file $files {
        if {[catch {::tewa::build::mag_check $file} message]} {
            lappend failed $message
        }
    }
    list [expr {[llength $files] >= 4}] $failed
} -result {1 {}}

test build-mag-2 {a hand-written layout with every accepted form passes} -body {
    buildMag [file join $buildCases build_mag_good.mag]
} -result ok

test build-mag-3 {a rectangle with three coordinates is refused with its line} -body {
    buildMag [file join $buildCases build_mag_short_rect.mag]
} -result {build_mag_short_rect.mag:10: a line in a layer section that is not 'rect X1 Y1 X2 Y2' (line 'rect 20 60 80')}

test build-mag-4 {a layer that the technology lacks is refused} -body {
    buildMag [file join $buildCases build_mag_unknown_layer.mag]
} -result {build_mag_unknown_layer.mag:9: layer 'pdifff' is not a type of the ihp-sg13g2 technology (line '<< pdifff >>')}

test build-mag-5 {an flabel with three coordinates is refused} -body {
    buildMag [file join $buildCases build_mag_bad_flabel.mag]
} -result {build_mag_bad_flabel.mag:26: an flabel line of the wrong form (line 'flabel metal1 0 80 100 0 FreeSans 0 0 0 0 VDD')}

test build-mag-6 {a layout without << end >> is refused} -body {
    buildMag [file join $buildCases build_mag_no_end.mag]
} -result {build_mag_no_end.mag does not end with << end >>}

test build-mag-7 {a layout of another technology is refused} -body {
    buildMag [file join $buildCases build_mag_wrong_tech.mag]
} -result {build_mag_wrong_tech.mag:2: the layout is for technology nokit, not ihp-sg13g2 (line 'tech nokit')}

test build-mag-8 {a rectangle one unit wide passes and one of no width is refused, in x and in y} -body {
    list [buildMag [buildVariant build_mag_good.mag {rect 20 60 80 80} {rect 20 60 21 61}]] \
        [buildMag [buildVariant build_mag_good.mag {rect 20 60 80 80} {rect 20 60 20 80}]] \
        [buildMag [buildVariant build_mag_good.mag {rect 20 60 80 80} {rect 20 60 80 60}]]
} -match glob -result {ok {*:10: a rectangle with no area or with its corners swapped*} {*:10: a rectangle with no area*}}

test build-mag-9 {a rectangle with swapped corners is refused} -body {
    buildMag [buildVariant build_mag_good.mag {rect 0 0 100 20} {rect 100 0 0 20}]
} -match glob -result {*:12: a rectangle with no area or with its corners swapped*}

test build-mag-10 {a layout whose first line is not magic is refused} -body {
    buildMag [buildVariant build_mag_good.mag magic magick]
} -match glob -result {*:1: the first line must be 'magic'*}

test build-mag-11 {a port with no label before it is refused} -body {
    buildMag [buildVariant build_mag_good.mag {rlabel metal1 0 0 100 20 1 VSS} {}]
} -match glob -result {*:25: a port line that follows no rlabel or flabel line*}

test build-mag-12 {a port with a garbled index is refused} -body {
    buildMag [buildVariant build_mag_good.mag {port 1 nsew power bidirectional} {port x nsew power bidirectional}]
} -match glob -result {*:27: a port line that is not*}

test build-mag-13 {FIXED_BBOX with three values is refused} -body {
    buildMag [buildVariant build_mag_good.mag {string FIXED_BBOX 0 0 100 100} {string FIXED_BBOX 0 0 100}]
} -match glob -result {*:30: FIXED_BBOX must be four integers*}

test build-mag-14 {a line after << end >> is refused} -body {
    buildMag [buildVariant build_mag_good.mag {<< end >>} "<< end >>\nrect 0 0 1 1"]
} -match glob -result {*:33: a line after << end >>*}

test build-mag-15 {a garbled line under a use line is refused} -body {
    buildMag [buildVariant build_mag_good.mag {transform 1 0 200 0 1 0} {transform 1 0 200 0 1}]
} -match glob -result {*:21: a line after a use line that is not timestamp, transform, box or array*}

test build-mag-16 {a section line without its closing marks is refused} -body {
    buildMag [buildVariant build_mag_good.mag {<< metal1 >>} {<< metal1 >}]
} -match glob -result {*:11: a section line that is not '<< NAME >>'*}

test build-mag-17 {a missing layout is refused} -body {
    buildMag [file join $buildScratch nosuch.mag]
} -result {cannot read the layout nosuch.mag}

test build-mag-18 {a label on a layer that the technology lacks is refused} -body {
    buildMag [buildVariant build_mag_good.mag {rlabel metal1 0 0 100 20 1 VSS} {rlabel metall 0 0 100 20 1 VSS}]
} -match glob -result {*:24: label layer 'metall' is not a type*}

# Find nodes of a case netlist in a case extraction
proc areasMatch {extraction netlist nodes} {
    set layout [::tewa::areas::extraction $extraction]
    set drawn [::tewa::areas::circuit $netlist]
    ::tewa::areas::match $layout $drawn $nodes $extraction $netlist
}

# Write a copy of a case with whole lines exchanged at once, and return its path
proc areasVariant {case pairs} {
    set file [file join $::buildCases $case]
    if {![file exists $file]} {
        set file $case
    }
    set lines [split [buildRead $file] \n]
    foreach {from to} $pairs {
        set count [llength [lsearch -all -exact $lines $from]]
        if {$count != 1} {
            error "line '$from' is in $case $count times"
        }
    }
    set lines [lmap line $lines {expr {[dict exists $pairs $line] ? [dict get $pairs $line] : $line}}]
    set out [file join $::buildScratch variant-[incr ::buildVariants]-[file tail $case]]
    buildWrite $out [join $lines \n]
    return $out
}

proc areasTypes {} {
    if {![info exists ::areasTypes]} {
        set pdk $::tewa::pdk
        set ::areasTypes [::tewa::areas::types [file join [::tewa::pdk_root] $pdk libs.tech magic $pdk.tech]]
    }
    return $::areasTypes
}

# Sum a saved net at 0.01 um a unit
proc areasNet {file} {
    set area [::tewa::areas::net_area $file [areasTypes] 0.01 x]
    list [format %.4f [dict get $area n]] [format %.4f [dict get $area p]]
}

set areasPre {device msubckt sg13_lv_pmos 100 500 101 501 l=26 w=60 "VDD" "PRE" 52 0 "a_40_60#" 60 4000,220 "VDD" 60 4000,220}
set areasInverter {device msubckt sg13_lv_nmos 300 100 301 101 l=26 w=30 "VSS" "a_40_60#" 52 0 "VSS" 30 2220,148 "Y" 30 2220,148}
set areasNarrow {device msubckt sg13_lv_pmos 10 30 11 31 l=26 w=30 "VDD" "PRE" 52 0 "a_10_10#" 30 2220,148 "VDD" 30 2220,148}
set areasOther {device msubckt sg13_lv_pmos 50 30 51 31 l=26 w=30 "VDD" "PRE" 52 0 "a_50_10#" 30 2220,148 "VDD" 30 2220,148}

test build-areas-1 {each node of the netlist is found in the layout extraction, whatever its case} -body {
    areasMatch [file join $buildCases areas_cell.ext] [file join $buildCases areas_cell.spice] {x foot y}
} -result {x a_40_60# foot a_80_60# y Y}

test build-areas-2 {the match does not follow the order of the devices} -body {
    set lines [split [buildRead [file join $buildCases areas_cell.ext]] \n]
    set devices [lsearch -all -inline $lines {device *}]
    set pairs {}
    foreach from $devices to [lreverse $devices] {
        lappend pairs $from $to
    }
    areasMatch [areasVariant areas_cell.ext $pairs] [file join $buildCases areas_cell.spice] {x foot}
} -result {x a_40_60# foot a_80_60#}

test build-areas-3 {two nets that differ only in width are told apart, in both orders} -body {
    # The wider device is the second in both files, then the first, then the second
    # in the netlist and the first in the extraction
    set narrowSpice {X0 n1 PRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u}
    set otherSpice {X1 n2 PRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u}
    set wide [string map {w=30 w=60 {30 2220} {60 2220}} $areasOther]
    set secondWide [list [areasVariant areas_twin.ext [list $areasOther $wide]] \
        [areasVariant areas_twin.spice [list $otherSpice [string map {0.15u 0.3u} $otherSpice]]]]
    set firstWide [list [areasVariant areas_twin.ext [list $areasNarrow [string map {w=30 w=60 {30 2220} {60 2220}} $areasNarrow]]] \
        [areasVariant areas_twin.spice [list $narrowSpice [string map {0.15u 0.3u} $narrowSpice]]]]
    set swapped [list [areasVariant areas_twin.ext [list $areasNarrow $wide $areasOther $areasNarrow]] [lindex $secondWide 1]]
    lmap files [list $secondWide $firstWide $swapped] {
        areasMatch {*}$files {n1 n2}
    }
} -result {{n1 a_10_10# n2 a_50_10#} {n1 a_10_10# n2 a_50_10#} {n1 a_10_10# n2 a_50_10#}}

test build-areas-4 {two nets that nothing tells apart are refused, with both names} -body {
    areasMatch [file join $buildCases areas_twin.ext] [file join $buildCases areas_twin.spice] {n1}
} -returnCodes error -match glob -result {areas: nets a_10_10#, a_50_10# of *areas_twin.ext all match node n1 of *areas_twin.spice (with n1, n2), so its diffusion cannot be told apart}

test build-areas-5 {a node that the netlist lacks, or has twice in two cases, is refused} -body {
    set first {X1 x A foot VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0}
    set second {X2 foot B VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1p ps=1.1u w=0.3u l=0.13u pre_layout=0}
    set cased [areasVariant areas_cell.spice [list $first [string map {foot X} $first] $second [string map {foot X} $second]]]
    list [catch {areasMatch [file join $buildCases areas_cell.ext] [file join $buildCases areas_cell.spice] {x q}} one] $one \
        [catch {areasMatch [file join $buildCases areas_cell.ext] $cased {x}} two] $two
} -match glob -result {1 {areas: node q is on no MOS device of *areas_cell.spice} 1 {areas: node x names nets x, X of *areas_cell.spice, which differ only in case}}

test build-areas-6 {a node that the layout extraction lacks is refused} -body {
    set moved [string map {{"VSS" "a_40_60#" 52} {"VSS" "B" 52}} $areasInverter]
    areasMatch [areasVariant areas_cell.ext [list $areasInverter $moved]] [file join $buildCases areas_cell.spice] {x}
} -returnCodes error -match glob -result {areas: *areas_cell.ext has no net that matches node x of *areas_cell.spice}

test build-areas-7 {an extraction that differs from the netlist away from the nodes is refused} -body {
    set extra "node \"a_900_900#\" 0 1 900 900 pdif 0 0 0 0 0 0\ndevice msubckt sg13_lv_pmos 900 900 901 901\
        l=26 w=30 \"a_900_900#\" \"a_900_900#\" 52 0 \"a_900_900#\" 30 0 \"a_900_900#\" 30 0"
    areasMatch [areasVariant areas_cell.ext [list $areasInverter "$areasInverter\n$extra"]] \
        [file join $buildCases areas_cell.spice] {x foot}
} -returnCodes error -match glob -result {areas: the devices of *areas_cell.ext do not match those of *areas_cell.spice net for net}

test build-areas-8 {a device record short of a terminal names its file and line} -body {
    set short [string range $areasInverter 0 [expr {[string last { "Y"} $areasInverter] - 1}]]
    ::tewa::areas::extraction [areasVariant areas_cell.ext [list $areasInverter $short]]
} -returnCodes error -match glob -result {areas: *areas_cell.ext:30: a MOS device that is not a substrate, a gate and two terminals*}

test build-areas-9 {a node record short of a class area is refused} -body {
    set line {node "a_40_60#" 2 60.25 40 60 ndif 0 0 0 0 9000 700}
    ::tewa::areas::extraction [areasVariant areas_cell.ext [list $line [string range $line 0 end-4]]]
} -returnCodes error -match glob -result {areas: *areas_cell.ext:15: a node record that is not NAME R C X Y TYPE*}

test build-areas-10 {an unbalanced quote, a subcell and a record of no known kind are refused} -body {
    set equiv {equiv "Y" "Y_1"}
    lmap replacement [list {equiv "Y "Y_1"} {use inv inv_0 /cells} {killnode "Y"}] {
        catch {::tewa::areas::extraction [areasVariant areas_cell.ext [list $equiv $replacement]]} message
        regsub {^areas: .*areas_cell.ext:} $message {} message
        set message
    }
} -result {{23: an unbalanced quote (line 'equiv "Y "Y_1"')} {23: a subcell, and the area report reads flat cells only (line 'use inv inv_0 /cells')} {23: a line of no kind that the area report reads (line 'killnode "Y"')}}

test build-areas-11 {a device of a model that the report does not read is refused} -body {
    ::tewa::areas::extraction [areasVariant areas_cell.ext [list $areasPre [string map {sg13_lv_pmos sg13_lv_pmosx} $areasPre]]]
} -returnCodes error -match glob -result {areas: *areas_cell.ext:26: a device 'msubckt sg13_lv_pmosx', which the area report does not read*}

test build-areas-12 {a missing extraction is refused} -body {
    ::tewa::areas::extraction [file join $buildScratch nosuch.ext]
} -returnCodes error -match glob -result {areas: cannot read the layout extraction *nosuch.ext}

test build-areas-13 {a port with no node record is refused} -body {
    ::tewa::areas::extraction [areasVariant areas_cell.ext [list {node "B" 0 10 220 20 m1 0 0 0 0 1600 160} {}]]
} -returnCodes error -match glob -result {areas: *areas_cell.ext:10: port B has no node record*}

test build-areas-14 {a netlist with a resistor is refused, because the resistor splits a net} -body {
    ::tewa::areas::circuit [file join $buildCases build_areas_good.spice]
} -returnCodes error -match glob -result {areas: *build_areas_good.spice:8: a resistor, which splits a net*}

test build-areas-15 {a device line with three terminals names its file and line} -body {
    ::tewa::areas::circuit [file join $buildCases build_areas_garbled.spice]
} -returnCodes error -match glob -result {areas: *build_areas_garbled.spice:6: a device of model 'ad=50f', which the area report does not know*}

test build-areas-16 {a netlist with no .subckt line, or with a continuation at its top, is refused} -body {
    set first {* t, a hand-written netlist in the form of an extracted one}
    list [catch {::tewa::areas::circuit [areasVariant areas_cell.spice {{.subckt t A B PRE Y VDD VSS} {}}]} one] $one \
        [catch {::tewa::areas::circuit [areasVariant areas_cell.spice [list $first {+ w=1u}]]} two] $two
} -match glob -result {1 {areas: *areas_cell.spice has no .subckt line} 1 {areas: *areas_cell.spice:1: a continuation line with no line before it*}}

test build-areas-17 {a saved net gives n and p diffusion by type and alias, at its magscale} -body {
    list [areasNet [file join $buildCases areas_net.mag]] \
        [areasNet [areasVariant areas_net.mag {{<< ndiffc >>} {<< ndcontact >>}}]] \
        [areasNet [areasVariant areas_net.mag {{tech ihp-sg13g2} "tech ihp-sg13g2\nmagscale 1 2"}]]
} -result {{0.1000 0.1800} {0.1000 0.1800} {0.0250 0.0450}}

test build-areas-18 {active area that is neither diffusion nor gate is refused with its line} -body {
    areasNet [areasVariant areas_net.mag {{<< ndiffc >>} {<< nsubdiffcont >>}}]
} -returnCodes error -match glob -result {areas: *areas_net.mag:20: layer 'nsubdiffcont' on node x is active area that is neither MOS source and drain nor gate*}

test build-areas-19 {a net with no diffusion is refused} -body {
    areasNet [file join $buildCases areas_net_bare.mag]
} -returnCodes error -match glob -result {areas: node x has no n or p diffusion in *areas_net_bare.mag}

test build-areas-20 {a garbled rectangle, an unknown layer and a missing end are refused} -body {
    lmap pair [list {{rect 0 0 30 20} {rect 0 0 30}} {{<< pdiff >>} {<< pdifff >>}} {{<< end >>} {}}] {
        catch {areasNet [areasVariant areas_net.mag $pair]} message
        regsub {^areas: \S*areas_net.mag} $message {} message
        set message
    }
} -result {{:11: a line in a layer section that is not 'rect X1 Y1 X2 Y2' of a box with an area (line 'rect 0 0 30')} {:15: layer 'pdifff' is not a type of the technology (line '<< pdifff >>')} { does not end with << end >>}}

test build-areas-21 {the technology names every type that the report maps, and one without them is refused} -body {
    set tech [file join $buildScratch nokit.tech]
    buildWrite $tech "tech\n  nokit\nend\n\ntypes\n  active ndiff,ndiffusion\nend\n"
    list [dict get [areasTypes] ndcontact] [dict get [areasTypes] pdiff] [dict get [areasTypes] metal1] \
        [catch {::tewa::areas::types $tech} message] $message
} -match glob -result {{ndiffc active} {pdiff active} {metal1 metal1} 1 {areas: the Magic technology *nokit.tech has no type ndiffc}}

test build-areas-22 {every built extracted netlist is read whole} -body {
    set failed {}
    foreach cell {acla_dyn_x1 acla_dir_x1 prop_or_kp_x1 prch_drv_x4} {
        if {[catch {::tewa::areas::circuit [file join $buildRoot build extracted $cell.spice]} message]} {
            lappend failed $message
        }
    }
    set failed
} -result {}

test build-areas-23 {the area table is in cell order whatever folder a report is in, in both orders} -body {
    buildWrite [file join $buildScratch doc b run b_cell.areas] "b_cell x 0.2 0.3\n"
    buildWrite [file join $buildScratch doc z a_cell.areas] "a_cell x 0.1 0.4\n"
    set first [file join $buildScratch doc b run b_cell.areas]
    set second [file join $buildScratch doc z a_cell.areas]
    set tables {}
    foreach reports [list [list $first $second] [list $second $first]] {
        ::tewa::areas::document $reports [file join $buildScratch doc areas.rst]
        lappend tables [lsearch -all -inline -regexp [split [buildRead [file join $buildScratch doc areas.rst]] \n] {^   \* - }]
    }
    set tables
} -result {{{   * - Cell} {   * - a_cell} {   * - b_cell}} {{   * - Cell} {   * - a_cell} {   * - b_cell}}}

test build-areas-24 {a garbled report line stops the table} -body {
    buildWrite [file join $buildScratch doc bad.areas] "a_cell x 0.1\n"
    buildWrite [file join $buildScratch doc word.areas] "a_cell x 0.1 p\n"
    list [catch {::tewa::areas::document [list [file join $buildScratch doc bad.areas]] [file join $buildScratch doc areas.rst]} one] $one \
        [catch {::tewa::areas::document [list [file join $buildScratch doc word.areas]] [file join $buildScratch doc areas.rst]} two] $two
} -match glob -result {1 {areas: bad line 'a_cell x 0.1' in *bad.areas} 1 {areas: bad line 'a_cell x 0.1 p' in *word.areas}}

test build-areas-25 {a build measures the diffusion of acla_dyn_x1 from its layout} -setup {
    set copy [buildProject areas]
} -body {
    # The rectangles of x and Y are listed with the areas-1 and areas-2 tests of retention.test; the
    # foot's figure is this build's own and has no such list
    lassign [buildTewa $copy build acla_dyn_x1] status out err
    list $status [split [string trim [buildRead [file join $copy build areas acla_dyn_x1.areas]]] \n] \
        [lsearch -all -inline [split $out \n] {tewa: acla_dyn_x1 node*}] $err
} -result {0 {{acla_dyn_x1 x 0.322500 0.402000} {acla_dyn_x1 Y 0.324600 0.312000} {acla_dyn_x1 foot 0.454500 0.000000}} {{tewa: acla_dyn_x1 node x: n diffusion 0.3225 um2, p diffusion 0.4020 um2} {tewa: acla_dyn_x1 node Y: n diffusion 0.3246 um2, p diffusion 0.3120 um2} {tewa: acla_dyn_x1 node foot: n diffusion 0.4545 um2, p diffusion 0.0000 um2}} {}}

test build-areas-26 {a dynamic node that the layout lacks stops the build and publishes nothing} -setup {
    set copy [buildProject nonode]
    set file [file join $copy cells acla_dyn_x1 char.tcl]
    set text [buildRead $file]
    if {[regsub {dynamic \{x Y foot\}} $text {dynamic {x Q foot}} text] != 1} {
        error "cells/acla_dyn_x1/char.tcl has no 'dynamic {x Y foot}'"
    }
    buildWrite $file $text
    set before [buildViews $copy]
} -body {
    lassign [buildTewa $copy build acla_dyn_x1] status out err
    list $status [regexp {^tewa: areas: node Q is on no MOS device of build/run/build-acla_dyn_x1-\d+-\d+/extracted/acla_dyn_x1.spice} $err] \
        [expr {$before eq [buildViews $copy]}]
} -result {1 1 1}

test build-pdk-1 {a missing PDK_ROOT names itself and what it must hold} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::tewa::pdk_root
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set; it must name the folder that holds the ihp-sg13g2 kit (PDK_ROOT/ihp-sg13g2/libs.tech); set it in the environment that starts Magic}

test build-pdk-2 {a PDK_ROOT without the kit is refused} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $buildScratch nokit]
    file mkdir $::env(PDK_ROOT)
} -body {
    ::tewa::pdk_root
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT is */nokit, which holds no ihp-sg13g2 kit*}

test build-pdk-3 {the schematic step and the deck name a missing PDK_ROOT} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) {}
    set folder [file join $buildScratch pdk]
    file mkdir $folder
} -body {
    set schematic [catch {::tewa::build::schematic acla_dyn_x1 $folder} first]
    set deck [catch {::tewa::char::deck acla_dyn_x1 [::tewa::char::setup acla_dyn_x1] [::tewa::corner tt] 27 x.spice $folder} second]
    list $schematic [string range $first 0 18] $deck [string range $second 0 18]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 {PDK_ROOT is not set} 1 {PDK_ROOT is not set}}

test build-folder-1 {a new run removes older folders of its tag, but not a running process's or another tag's} -setup {
    set scratch [file join $buildScratch folders]
    file delete -force $scratch
    # 1 is init, which always runs; 4194305 is above Linux's highest process number
    foreach name {char-t-tt-4194305-1 char-t-tt-4194305-2 char-t-tt-1-1 char-t-tt_27C-4194305-1 char-t-tt-old} {
        file mkdir [file join $scratch build run $name]
    }
    set ::tewa::root $scratch
} -body {
    set folder [::tewa::run_folder char-t-tt]
    list [file tail $folder] [lsort [lmap path [glob -directory [file join $scratch build run] *] {file tail $path}]]
} -cleanup {
    set ::tewa::root $buildRoot
} -result [list char-t-tt-[pid]-1 [lsort [list char-t-tt-1-1 char-t-tt-[pid]-1 char-t-tt-old char-t-tt_27C-4194305-1]]]

test build-folder-2 {a second run of this process removes its first} -setup {
    set scratch [file join $buildScratch folders2]
    file delete -force $scratch
    set ::tewa::root $scratch
} -body {
    set first [::tewa::run_folder build-t]
    set second [::tewa::run_folder build-t]
    list [file exists $first] [file exists $second]
} -cleanup {
    set ::tewa::root $buildRoot
} -result {0 1}

test build-shown-1 {paths inside the root are shown from it, others whole} -body {
    list [::tewa::shown [file join $buildRoot build lib ss t.lib]] [::tewa::shown /elsewhere/ss/t.lib] \
        [::tewa::shown $buildRoot-other/t.lib]
} -result [list build/lib/ss/t.lib /elsewhere/ss/t.lib $buildRoot-other/t.lib]

# Publishing keeps an equal file and its time, and replaces a different one
test build-publish-1 {an equal result leaves the published file and its time alone} -setup {
    set scratch [file join $buildScratch publish]
    file delete -force $scratch
    buildWrite [file join $scratch out.txt] "same\n"
    file mtime [file join $scratch out.txt] 1000000000
    buildWrite [file join $scratch new.txt] "same\n"
} -body {
    ::tewa::publish [file join $scratch new.txt] [file join $scratch out.txt]
    list [file mtime [file join $scratch out.txt]] [file exists [file join $scratch new.txt]]
} -output "tewa: kept [::tewa::shown [file join $buildScratch publish out.txt]] (unchanged)\n" -result {1000000000 0}

test build-publish-2 {a result one byte longer replaces the published file} -setup {
    set scratch [file join $buildScratch publish]
    file delete -force $scratch
    buildWrite [file join $scratch out.txt] "same\n"
    file mtime [file join $scratch out.txt] 1000000000
    buildWrite [file join $scratch new.txt] "same.\n"
} -body {
    ::tewa::publish [file join $scratch new.txt] [file join $scratch out.txt]
    list [buildRead [file join $scratch out.txt]] [expr {[file mtime [file join $scratch out.txt]] > 1000000000}]
} -output "tewa: wrote [::tewa::shown [file join $buildScratch publish out.txt]]\n" -result [list "same.\n" 1]

test build-publish-3 {a missing result is an error} -body {
    ::tewa::publish [file join $buildScratch publish none.txt] [file join $buildScratch publish out.txt]
} -returnCodes error -match glob -result {expected result *none.txt was not written}

test build-config-1 {a configuration without the xschem schematic line stops the extraction} -setup {
    set scratch [file join $buildScratch config]
    file delete -force $scratch
    buildWrite [file join $scratch signoff tewa.toml] "include = \"signoff/tewa.limits.toml\"\n\[library\]\nschematic = \"cells/{cell}.spice\"\n"
    file mkdir [file join $scratch build run x]
    set ::tewa::root $scratch
} -body {
    ::tewa::build::extract t [file join $scratch build run x]
} -cleanup {
    set ::tewa::root $buildRoot
} -returnCodes error -match glob -result {signoff/tewa.toml must have exactly one line schematic = "build/xschem/{cell}.spice"*}

test build-lvs-1 {a layout that fails LVS publishes nothing and names the extraction log} -setup {
    set copy [buildProject lvs]
    exec patch -d $copy -p1 -s -i [file join $buildRoot tests faults build_lvs_break.patch]
    set before [buildViews $copy]
} -body {
    lassign [buildTewa $copy build acla_dyn_x1] status out err
    set after [buildViews $copy]
    set changed [lmap name [dict keys $before] {expr {[dict get $before $name] eq [dict get $after $name] ? [continue] : $name}}]
    set log {}
    regexp {log (build/run/build-acla_dyn_x1-\d+-\d+/extract\.log)} $err -> log
    list $status [regexp {^tewa: extraction and LVS of acla_dyn_x1 failed} $err] $changed \
        [expr {[dict keys $before] eq [dict keys $after]}] [expr {$log ne {} && [file exists [file join $copy $log]]}]
} -result {1 1 {} 1 1}

test build-bin-1 {bin/tewa prints only its own lines and keeps Magic's output in a log} -setup {
    set copy [buildProject bin]
} -body {
    lassign [buildTewa $copy build prch_drv_x4] status out err
    set others [lsearch -all -inline -not -regexp [split $out \n] {^tewa: }]
    set log [buildRead [file join $copy build logs build-prch_drv_x4.log]]
    list $status $others $err [regexp {Magic 8} $log] [regexp -line {^tewa: (wrote|kept) build/lef/prch_drv_x4.lef( \(unchanged\))?$} $out] \
        [glob -nocomplain -directory [file join $copy build run] build-*]
} -result {0 {} {} 1 1 {}}

test build-bin-2 {a garbled layout stops bin/tewa with its file and line, the log path, and no view changed} -setup {
    set copy [buildProject garbled]
    set file [file join $copy cells prch_drv_x4 prch_drv_x4.mag]
    set text [buildRead $file]
    regsub -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text {rect \1 \2 \3} text
    buildWrite $file $text
    set before [buildViews $copy]
} -body {
    lassign [buildTewa $copy build prch_drv_x4] status out err
    list $status [regexp {^tewa: cells/prch_drv_x4/prch_drv_x4.mag:5: a line in a layer section} $err] \
        [regexp -line {^tewa: Magic's output is in build/logs/build-prch_drv_x4.log$} $err] \
        [expr {$before eq [buildViews $copy]}]
} -result {1 1 1 1}

file delete -force $buildScratch

cleanupTests
