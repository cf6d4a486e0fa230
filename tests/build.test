# Build, area and batch front end tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common wave liberty areas build char verilog} {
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

test build-areas-1 {areas sum each node's drains and sources, with a continued line, by kind} -body {
    # x: n from X0's drain (ad 0.1 um2), p from X1's drain (ad 0.3 um2, on the continuation line)
    # Y: p from X2's drain (ad 50 fm2 = 0.05 um2), n from X3's source (as 25 fm2 = 0.025 um2)
    set areas [::tewa::areas::measure [file join $buildCases build_areas_good.spice] {x Y}]
    lmap {node area} $areas {list $node [format %.4f [dict get $area n]] [format %.4f [dict get $area p]]}
} -result {{x 0.1000 0.3000} {Y 0.0250 0.0500}}

test build-areas-2 {a device line with three terminals is an error that names the file and line} -body {
    ::tewa::areas::measure [file join $buildCases build_areas_garbled.spice] {x Y}
} -returnCodes error -match glob -result {areas: *build_areas_garbled.spice:6: a device of model 'ad=50f', which the area report does not know in 'X2 Y x VDD sg13_lv_pmos*}

test build-areas-3 {a line of a kind that an extracted netlist does not hold is an error} -body {
    ::tewa::areas::measure [buildVariant build_areas_good.spice {R0 x xa 12.5} {M0 x A VSS VSS nmos w=1u}] {x Y}
} -returnCodes error -match glob -result {areas: *:8: a line of no kind that the area report reads in 'M0 x A VSS VSS nmos w=1u'}

test build-areas-4 {a device with no drain area is an error, even off the dynamic nodes} -body {
    ::tewa::areas::measure [buildVariant build_areas_good.spice \
        {X3 VSS Y Y VSS sg13_lv_nmos ad=0.2p pd=1.2u as=25f ps=1.2u w=0.15u l=0.13u pre_layout=0} \
        {X3 VSS Y Y VSS sg13_lv_nmos pd=1.2u as=25f ps=1.2u w=0.15u l=0.13u pre_layout=0}] {x}
} -returnCodes error -match glob -result {areas: *:7: a device with no ad in*}

test build-areas-5 {a garbled area value is an error} -body {
    ::tewa::areas::measure [buildVariant build_areas_good.spice \
        {X2 Y x VDD VDD sg13_lv_pmos ad=50f pd=1.1u as=0.4p ps=1.6u w=0.3u l=0.13u pre_layout=0} \
        {X2 Y x VDD VDD sg13_lv_pmos ad=5x0f pd=1.1u as=0.4p ps=1.6u w=0.3u l=0.13u pre_layout=0}] {x Y}
} -returnCodes error -match glob -result {areas: *:6: parameter ad has a value '5x0f' that is not a SPICE number in*}

test build-areas-6 {a continuation line at the top is an error} -body {
    ::tewa::areas::measure [buildVariant build_areas_good.spice {* t, a hand-written netlist in the form of an extracted one} {+ w=1u}] {x Y}
} -returnCodes error -match glob -result {areas: *:1: a continuation line with no line before it}

test build-areas-7 {a capacitor line with a fifth field is an error} -body {
    ::tewa::areas::measure [buildVariant build_areas_good.spice {Cw0 x VSS 1.5e-17} {Cw0 x VSS 1.5e-17 m=2}] {x Y}
} -returnCodes error -match glob -result {areas: *:9: a capacitor line that is not NAME NODE NODE VALUE*}

test build-areas-8 {every committed cell's extracted netlist is read whole} -body {
    set failed {}
    foreach cell {acla_dyn_x1 acla_dir_x1 prop_or_kp_x1 prch_drv_x4} {
        set setup [::tewa::char::setup $cell]
        set nodes [expr {[dict exists $setup dynamic] ? [dict get $setup dynamic] : {}}]
        if {[catch {::tewa::areas::measure [file join $buildRoot build extracted $cell.spice] $nodes} message]} {
            lappend failed $message
        }
    }
    set failed
} -result {}

test build-areas-9 {the area table is in cell order whatever folder a report is in, in both orders} -body {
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

test build-areas-10 {a garbled report line stops the table} -body {
    buildWrite [file join $buildScratch doc bad.areas] "a_cell x 0.1\n"
    ::tewa::areas::document [list [file join $buildScratch doc bad.areas]] [file join $buildScratch doc areas.rst]
} -returnCodes error -match glob -result {areas: bad line 'a_cell x 0.1' in *bad.areas}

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
    list $status $others $err [regexp {Magic 8} $log] [regexp -line {^tewa: wrote build/lef/prch_drv_x4.lef$} $out] \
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
