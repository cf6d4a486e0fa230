# Characteriser tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform liberty char verilog} {
    source [file join $::tewa::root tcl $part.tcl]
}
set charRoot $::tewa::root
set charScratch [file join $charRoot build tests char]
file mkdir $charScratch
set charSetup [::tewa::char::setup acla_dyn_x1]

# Write one wrdata file of ramps: each signal is {v0 v1 t0 t1}
proc charRamps {file signals {stop 6e-9} {count 601}} {
    set handle [open $file w]
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$stop * $k / ($count - 1)}]
        set line {}
        foreach signal $signals {
            lassign $signal v0 v1 t0 t1
            if {$time <= $t0} {
                set value $v0
            } elseif {$time >= $t1} {
                set value $v1
            } else {
                set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            }
            append line [format " %.12e %.12e " $time $value]
        }
        puts $handle $line
    }
    close $handle
}

# A fake run folder for a two-pin cell on a 2 x 2 grid
proc charFolder {arcs outputs} {
    set folder [file join $::charScratch charfake]
    file delete -force $folder
    file mkdir $folder [file join $folder build lef]
    set handle [open [file join $folder build lef t.lef] w]
    puts $handle "MACRO t\n  SIZE 0.960 BY 3.780 ;\nEND t"
    close $handle
    set plan {}
    set arcNumber 0
    foreach arc $arcs out $outputs {
        for {set i 0} {$i < 2} {incr i} {
            for {set j 0} {$j < 2} {incr j} {
                set file a${arcNumber}_${i}_$j
                charRamps [file join $folder $file] [list {*}[lindex $out $i $j] {0 0 0 1}]
                dict set plan timing $arcNumber $i $j [dict create file $file stop 6 edge 2 load 0.001]
            }
        }

        # The final state's operating point draws nothing from VDD
        set handle [open [file join $folder s_$arcNumber] w]
        puts $handle " 1.0 1.0 1.0 0.0"
        close $handle
        dict set plan static $arcNumber s_$arcNumber
        incr arcNumber
    }
    foreach pin {A E} {
        charRamps [file join $folder c_$pin] [list {0 1 2e-9 2.1e-9} {0 -2e-6 2e-9 2.1e-9}] 3e-9
        dict set plan capacitance $pin c_$pin
    }
    charRamps [file join $folder l_0] [list {1 1 0 1} {-1e-9 -1e-9 0 1} {0 0 0 1} {0 0 0 1} {1 1 0 1} {-1e-10 -1e-10 0 1}] 22e-9
    dict set plan leakage 0 l_0
    return [list $folder $plan]
}

proc charMeasure {arcs outputs {edit {}}} {
    lassign [charFolder $arcs $outputs] folder plan
    if {$edit ne {}} {
        {*}$edit $folder
    }
    set setup [dict create inputs {A E} output Y function {A & !E} precharge {E 1} evaluate {E 0} \
        arcs $arcs leakage {{when {E} phase precharge set {}}}]
    set ::tewa::root $folder
    set ::tewa::char::slews {0.0186 0.0966}
    set ::tewa::char::loads {0.001 0.0234}
    try {
        return [::tewa::char::measure t $setup {name tt process tt vdd 1.0} 27 $plan $folder]
    } finally {
        set ::tewa::root $::charRoot
        set ::tewa::char::slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
        set ::tewa::char::loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    }
}

proc charArc {lib related kind} {
    foreach pin [dict get [lindex [dict get $lib cells] 0] pins] {
        if {[dict exists $pin timing]} {
            foreach arc [dict get $pin timing] {
                if {[dict get $arc related_pin] eq $related} {
                    return [dict get $arc $kind]
                }
            }
        }
    }
    error "no arc from $related"
}

# Rising output 300 ps after the rising input, falling output 100 ps after the falling input
set charRise [lrepeat 2 [lrepeat 2 {{0 1 2e-9 2.1e-9} {0 1 2.3e-9 2.4e-9}}]]
set charFall [lrepeat 2 [lrepeat 2 {{1 0 2e-9 2.1e-9} {1 0 2.1e-9 2.2e-9}}]]
set charArcRise {pin A sense positive_unate edge rise side {}}
set charArcFall {pin E sense positive_unate edge fall side {}}

test char-integral-1 {a ramp integrates to its hand value} -body {
    ::tewa::char::integral {0 1 2 3} {0 1 1 0} 0 3
} -result 2.0

test char-integral-2 {a window that cuts samples interpolates at both ends} -body {
    format %.6f [::tewa::char::integral {0 1 2} {0 2 2} 0.5 1.5]
} -result 1.750000

test char-levels-1 {an evaluation arc precharges, evaluates and switches its pin} -body {
    ::tewa::char::levels $charSetup M {U 1} M
} -result {0 0 0 1}

test char-levels-2 {a side input rises before the edge} -body {
    ::tewa::char::levels $charSetup U {U 1} M
} -result {0 0 1 1}

test char-levels-3 {an arc into precharge raises DIS at the edge} -body {
    ::tewa::char::levels $charSetup DIS {U 1 M 1} {DIS PRE_N}
} -result {1 0 0 1}

test char-levels-4 {an arc out of precharge holds DIS until the edge} -body {
    list [::tewa::char::levels $charSetup DIS {U 1 M 1} {DIS PRE_N} precharge] \
        [::tewa::char::levels $charSetup PRE_N {U 1 M 1} {DIS PRE_N} precharge]
} -result {{1 1 1 0} {0 0 0 1}}

test char-measure-1 {delays and slews of a rise and a fall arc against hand values} -body {
    set lib [charMeasure [list $charArcRise $charArcFall] [list $charRise $charFall]]
    list [format %.4f [lindex [charArc $lib A cell_rise] 1 1]] \
        [format %.4f [lindex [charArc $lib A rise_transition] 0 0]]
} -result {0.3000 0.0600}

test char-measure-2 {the same arcs in the other order give the same tables} -body {
    set first [charMeasure [list $charArcRise $charArcFall] [list $charRise $charFall]]
    set second [charMeasure [list $charArcFall $charArcRise] [list $charFall $charRise]]
    expr {[charArc $first A cell_rise] eq [charArc $second A cell_rise]}
} -result 1

test char-measure-3 {a negative-unate arc measures from the falling input} -body {
    set arc {pin E sense negative_unate edge rise side {}}
    set out [lrepeat 2 [lrepeat 2 {{1 0 2e-9 2.1e-9} {0 1 2.2e-9 2.3e-9}}]]
    set lib [charMeasure [list $charArcRise $arc] [list $charRise $out]]
    format %.4f [lindex [charArc $lib E cell_rise] 0 0]
} -result 0.2000

test char-measure-4 {an output that stops just short of 80 % has no slew} -body {
    set out [lrepeat 2 [lrepeat 2 {{0 1 2e-9 2.1e-9} {0 0.79 2.3e-9 2.4e-9}}]]
    charMeasure [list $charArcRise] [list $out]
} -returnCodes error -match glob -result {*arc A, slew 0.0186 ns, load 0.001 pF: no rising crossing of 0.8*}

# An output that stops at 0.81 V: input 0 to 1 V from 2.0 to 2.1 ns, output 0 to 0.81 V
# from 2.3 to 2.4 ns, at VDD 1 V. The input crosses 0.5 V at 2.0 + 0.1 * 0.5 ns and the
# output at 2.3 + 0.1 * 0.5 / 0.81 ns, so the delay is 0.3117 ns; the output passes
# 0.2 V and 0.8 V 0.1 * (0.8 - 0.2) / 0.81 = 0.0741 ns apart
set charTop 0.81
test char-measure-5 {an output just past 80 % is measured: delay and slew from its ramp} -body {
    set out [lrepeat 2 [lrepeat 2 [list {0 1 2e-9 2.1e-9} [list 0 $charTop 2.3e-9 2.4e-9]]]]
    set lib [charMeasure [list $charArcRise] [list $out]]
    list [format %.4f [lindex [charArc $lib A cell_rise] 0 0]] [format %.4f [lindex [charArc $lib A rise_transition] 0 0]]
} -result [list [format %.4f [expr {(2.3 + 0.1 * 0.5 / $charTop) - (2.0 + 0.1 * 0.5)}]] \
    [format %.4f [expr {0.1 * (0.8 - 0.2) / $charTop}]]]

# Pin A draws a current that ramps from 0 to 3 uA over 2.0 to 2.2 ns and holds until the
# run ends at 3 ns; the window opens at 1.95 ns, before the ramp. The charge is
# 3 uA * 0.2 ns / 2 + 3 uA * 0.8 ns = 0.3 fC + 2.4 fC, over a 1 V swing 2.7 fF
set charPinCurrent 3e-6
proc charPinRamp {folder} {
    charRamps [file join $folder c_A] [list {0 1 2e-9 2.1e-9} [list 0 -$::charPinCurrent 2e-9 2.2e-9]] 3e-9
}
test char-measure-6 {input capacitance is charge over swing, from a ramp and a hold of pin current} -body {
    set lib [charMeasure [list $charArcRise] [list $charRise] charPinRamp]
    set pin [lindex [dict get [lindex [dict get $lib cells] 0] pins] 0]
    list [dict get $pin name] [format %.4f [expr {[dict get $pin capacitance] * 1e3}]]
} -result [list A [format %.4f [expr {($charPinCurrent * 0.2e-9 / 2 + $charPinCurrent * 0.8e-9) / 1.0 * 1e15}]]]

test char-measure-leakage {leakage sums every source: 1 nW from VDD and 0.1 nW from E} -body {
    set lib [charMeasure [list $charArcRise] [list $charRise]]
    lassign [lindex [dict get [lindex [dict get $lib cells] 0] leakage] 0] when value
    format "%s %.1f" $when $value
} -result {E 1100.0}

test char-measure-energy-1 {a rise that VDD pulls up loses the load's CV2: 2 uA for 1 ns less 1 fF at 1 V} -body {
    set out [lrepeat 2 [lrepeat 2 {{0 1 2e-9 2.1e-9} {0 1 2.3e-9 2.4e-9}}]]
    lassign [charFolder [list $charArcRise] [list $out]] folder plan
    foreach i {0 1} {
        foreach j {0 1} {
            charRamps [file join $folder a0_${i}_$j] [list {0 1 2e-9 2.1e-9} {0 1 2.3e-9 2.4e-9} {-2e-6 0 3e-9 3e-9}]
        }
    }
    set setup [dict create inputs {A E} output Y function {A} precharge {E 1} evaluate {E 0} \
        arcs [list $charArcRise] leakage {{when {E} phase precharge set {}}}]
    set ::tewa::char::slews {0.0186 0.0966}
    set ::tewa::char::loads {0.001 0.0234}
    set ::tewa::root $folder
    try {
        set lib [::tewa::char::measure t $setup {name tt process tt vdd 1.0} 27 $plan $folder]
    } finally {
        set ::tewa::root $::charRoot
        set ::tewa::char::slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
        set ::tewa::char::loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    }
    set pin [lindex [dict get [lindex [dict get $lib cells] 0] pins] end]
    format %.4f [lindex [dict get [lindex [dict get $pin internal_power] 0] rise_power] 0 0]
} -result 0.0010

test char-output-1 {an arc of a two-output cell goes to the output it names} -body {
    set setup {output {DIS PRE_N} function {DIS PRE PRE_N !PRE}}
    list [::tewa::char::arc_output $setup {pin PRE to PRE_N}] [::tewa::char::output_function $setup PRE_N]
} -result {PRE_N !PRE}

test char-output-2 {an arc of a two-output cell that names no output is refused} -body {
    ::tewa::char::arc_output {output {DIS PRE_N}} {pin PRE}
} -returnCodes error -match glob -result {*must name its output*}

test char-output-3 {an arc to a pin that is no output is refused} -body {
    ::tewa::char::arc_output {output {DIS PRE_N}} {pin PRE to Y}
} -returnCodes error -match glob -result {*goes to Y, which is not an output}

test char-output-4 {a load charged from an input keeps the supply's energy whole} -body {
    list [::tewa::char::load_supply {load_supply {Y U}} Y] [::tewa::char::load_supply {} P]
} -result {U VDD}

test char-measure-energy-2 {the final state's static current is not counted: 2 uA for 1 ns over a static 1 uA, at 1 V} -body {
    lassign [charFolder [list $charArcFall] [list $charFall]] folder plan
    foreach i {0 1} {
        foreach j {0 1} {
            charRamps [file join $folder a0_${i}_$j] [list {1 0 2e-9 2.1e-9} {1 0 2.1e-9 2.2e-9} {-2e-6 -1e-6 3e-9 3e-9}]
        }
    }
    set handle [open [file join $folder s_0] w]
    puts $handle " 1.0 1.0 1.0 -1e-6"
    close $handle
    set setup [dict create inputs {A E} output Y function {A} precharge {E 1} evaluate {E 0} \
        arcs [list $charArcFall] leakage {{when {E} phase precharge set {}}}]
    set ::tewa::char::slews {0.0186 0.0966}
    set ::tewa::char::loads {0.001 0.0234}
    set ::tewa::root $folder
    try {
        set lib [::tewa::char::measure t $setup {name tt process tt vdd 1.0} 27 $plan $folder]
    } finally {
        set ::tewa::root $::charRoot
        set ::tewa::char::slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
        set ::tewa::char::loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    }
    set pin [lindex [dict get [lindex [dict get $lib cells] 0] pins] end]
    format %.4f [lindex [dict get [lindex [dict get $pin internal_power] 0] fall_power] 1 1]
} -result 0.0010

test char-measure-7 {a garbled ngspice output fails} -body {
    lassign [charFolder [list $charArcRise] [list $charRise]] folder plan
    set handle [open [file join $folder a0_1_1] a]
    puts $handle " 7.0e-09 1.0 7.0e-09 nan 7.0e-09 0"
    close $handle
    set setup [dict create inputs {A E} output Y function {A} precharge {E 1} evaluate {E 0} \
        arcs [list $charArcRise] leakage {{when {E} phase precharge set {}}}]
    set ::tewa::char::slews {0.0186 0.0966}
    set ::tewa::char::loads {0.001 0.0234}
    set ::tewa::root $folder
    try {
        ::tewa::char::measure t $setup {name tt process tt vdd 1.0} 27 $plan $folder
    } finally {
        set ::tewa::root $::charRoot
        set ::tewa::char::slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
        set ::tewa::char::loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    }
} -returnCodes error -match glob -result {*not a finite number*}

test char-measure-8 {a missing ngspice output fails} -body {
    lassign [charFolder [list $charArcRise] [list $charRise]] folder plan
    file delete [file join $folder a0_0_1]
    set setup [dict create inputs {A E} output Y function {A} precharge {E 1} evaluate {E 0} \
        arcs [list $charArcRise] leakage {{when {E} phase precharge set {}}}]
    set ::tewa::char::slews {0.0186 0.0966}
    set ::tewa::char::loads {0.001 0.0234}
    set ::tewa::root $folder
    try {
        ::tewa::char::measure t $setup {name tt process tt vdd 1.0} 27 $plan $folder
    } finally {
        set ::tewa::root $::charRoot
        set ::tewa::char::slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
        set ::tewa::char::loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    }
} -returnCodes error -match glob -result {*does not exist*}

test char-simulate-1 {a deck that ngspice rejects fails the run} -body {
    set folder [file join $::charScratch charbad]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle "* bad deck\nR1 a 0 1k\nV1 a 0 1\nX9 a nosuchcell\n.control\ntran 1n 10n\n.endc\n.end"
    close $handle
    ::tewa::char::simulate $folder
} -returnCodes error -match glob -result {ngspice*}

# ngspice prints an Error line for an alter of a device that does not exist and goes on to exit 0
test char-simulate-2 {an Error line in a run that ends normally fails the run} -body {
    set folder [file join $::charScratch charerror]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle "* deck with an error\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nalter R9 = 1k\n.endc\n.end"
    close $handle
    list [catch {exec ngspice -b [file join $folder deck.sp] 2>@1} out] \
        [catch {::tewa::char::simulate $folder} message] [string match {ngspice failed*} $message]
} -result {0 1 1}

test char-run-1 {an unknown cell is refused} -body {
    ::tewa::char::run nosuchcell -corner tt -temp 27
} -returnCodes error -match glob -result {unknown cell 'nosuchcell'*}

test char-run-2 {a corner that the specification lacks is refused} -body {
    ::tewa::char::run acla_dyn_x1 -corner nokit -temp 27
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test char-run-3 {a missing netlist is refused and the Liberty is left alone} -setup {
    set scratch [file join $::charScratch charroot]
    file delete -force $scratch
    file mkdir [file join $scratch cells acla_dyn_x1] [file join $scratch signoff] [file join $scratch out tt]
    foreach file {acla_dyn_x1.mag char.tcl} {
        file copy [file join $charRoot cells acla_dyn_x1 $file] [file join $scratch cells acla_dyn_x1]
    }
    file copy [file join $charRoot signoff tewa.limits.toml] [file join $scratch signoff]
    set handle [open [file join $scratch out tt acla_dyn_x1.lib] w]
    puts -nonewline $handle "earlier result"
    close $handle
    set ::tewa::root $scratch
} -body {
    set status [catch {::tewa::char::run acla_dyn_x1 -corner tt -temp 27 -out [file join $scratch out]} message]
    set handle [open [file join $scratch out tt acla_dyn_x1.lib]]
    set kept [read $handle]
    close $handle
    list $status [string match {no extracted netlist*} $message] $kept
} -cleanup {
    set ::tewa::root $charRoot
} -result {1 1 {earlier result}}

test char-run-4 {a temperature that is no number is refused} -body {
    ::tewa::char::run acla_dyn_x1 -corner tt -temp hot
} -returnCodes error -match glob -result {bad temperature 'hot'*}

test char-run-5 {the usage line shows which options are optional} -body {
    ::tewa::char::run
} -returnCodes error -result {usage: tewa char CELL -corner CORNER ?-temp T? ?-out FOLDER?}

# A project root with one cell and a stand-in extracted netlist
proc charProject {} {
    set scratch [file join $::charScratch charproject]
    file delete -force $scratch
    file mkdir [file join $scratch cells acla_dyn_x1] [file join $scratch signoff] [file join $scratch build extracted] \
        [file join $scratch build lib ss]
    foreach file {acla_dyn_x1.mag char.tcl} {
        file copy [file join $::charRoot cells acla_dyn_x1 $file] [file join $scratch cells acla_dyn_x1]
    }
    file copy [file join $::charRoot signoff tewa.limits.toml] [file join $scratch signoff]
    foreach {file text} {build/extracted/acla_dyn_x1.spice "* stand-in" build/lib/ss/acla_dyn_x1.lib "earlier result"} {
        set handle [open [file join $scratch $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $scratch
}

# Run tewa char with ngspice, measurement and Liberty writing stubbed; returns the lines it printed
proc charStubbedRun {root args} {
    rename ::tewa::char::simulate ::charSavedSimulate
    rename ::tewa::char::measure ::charSavedMeasure
    rename ::tewa::liberty::write ::charSavedWrite
    rename ::tewa::say ::charSavedSay
    proc ::tewa::char::simulate {folder {label {}}} {}
    proc ::tewa::char::measure {args} {
        return {}
    }
    proc ::tewa::liberty::write {file lib} {
        set handle [open $file w]
        puts -nonewline $handle "stub [dict get $lib name]"
        close $handle
    }
    proc ::tewa::say {text} {
        lappend ::charSaid $text
    }
    set ::charSaid {}
    set ::tewa::root $root
    try {
        ::tewa::char::run {*}$args
        return $::charSaid
    } finally {
        set ::tewa::root $::charRoot
        foreach name {::tewa::char::simulate ::tewa::char::measure ::tewa::liberty::write ::tewa::say} \
                saved {::charSavedSimulate ::charSavedMeasure ::charSavedWrite ::charSavedSay} {
            rename $name {}
            rename $saved $name
        }
    }
}

proc charText {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

test char-temp-1 {a temperature other than the corner's goes to its own folder and says so} -body {
    set root [charProject]
    set said [charStubbedRun $root acla_dyn_x1 -corner ss -temp 27]
    list [lsearch -inline -all -regexp $said {^(27 C|wrote)}] [charText [file join $root build lib ss acla_dyn_x1.lib]] \
        [charText [file join $root build lib ss_27C acla_dyn_x1.lib]]
} -result {{{27 C is not the ss corner's 125 C, so the Liberty goes to build/lib/ss_27C} {wrote build/lib/ss_27C/acla_dyn_x1.lib}} {earlier result} {stub tewa_ss_1p08V_27C_acla_dyn_x1}}

test char-temp-2 {the corner's own temperature, written as 125.0, replaces the corner's Liberty} -body {
    set root [charProject]
    set said [charStubbedRun $root acla_dyn_x1 -corner ss -temp 125.0]
    list [lsearch -inline -all -regexp $said {^(125 C|wrote)}] [charText [file join $root build lib ss acla_dyn_x1.lib]]
} -result {{{wrote build/lib/ss/acla_dyn_x1.lib}} {stub tewa_ss_1p08V_125C_acla_dyn_x1}}

test char-temp-3 {a temperature 0.1 C from the corner's is another temperature} -body {
    set root [charProject]
    set said [charStubbedRun $root acla_dyn_x1 -corner ss -temp 124.9]
    lsearch -inline -all -regexp $said {^wrote}
} -result {{wrote build/lib/ss_124.9C/acla_dyn_x1.lib}}

test char-temp-4 {folders and names of negative and fractional temperatures} -body {
    set tt [::tewa::corner tt]
    list [::tewa::char::corner_folder tt $tt -40] [::tewa::char::corner_folder tt $tt 27.0] \
        [::tewa::char::temperature 27.0] [::tewa::char::temperature -40] [::tewa::char::temperature 85.5]
} -result {tt_-40C tt 27 -40 85.5}

test char-out-1 {-out outside the project prints the whole path that was written} -body {
    set root [charProject]
    set out [file join $::charScratch elsewhere]
    set said [charStubbedRun $root acla_dyn_x1 -corner ss -out $out]
    list [lsearch -inline -all -regexp $said {^wrote}] [file exists [file join $out ss acla_dyn_x1.lib]]
} -result [list [list "wrote [file join $charScratch elsewhere ss acla_dyn_x1.lib]"] 1]

test char-out-2 {-out inside the project prints the path from its root} -body {
    set root [charProject]
    set said [charStubbedRun $root acla_dyn_x1 -corner tt -out out]
    lsearch -inline -all -regexp $said {^wrote}
} -result {{wrote out/tt/acla_dyn_x1.lib}}

test char-deck-1 {the deck reports each arc done, and the input capacitance runs} -body {
    set folder [file join $::charScratch deck]
    file delete -force $folder
    file mkdir $folder
    ::tewa::char::deck acla_dyn_x1 $charSetup [::tewa::corner tt] 27 x.spice $folder
    set lines [split [charText [file join $folder deck.sp]] \n]
    lsearch -inline -all -glob $lines {echo @tewa*}
} -result {{echo @tewa arc 1 of 8 done} {echo @tewa arc 2 of 8 done} {echo @tewa arc 3 of 8 done} {echo @tewa arc 4 of 8 done} {echo @tewa arc 5 of 8 done} {echo @tewa arc 6 of 8 done} {echo @tewa arc 7 of 8 done} {echo @tewa arc 8 of 8 done} {echo @tewa input capacitance done}}

# Levels of the other pins in a capacitance run
test char-capacitance-1 {a capacitance state holds its pins only while its own pin ramps} -body {
    set folder [file join $::charScratch capacitance]
    file delete -force $folder
    file mkdir $folder
    ::tewa::char::deck acla_dyn_x1 [dict replace $charSetup capacitance {U {M 1}}] [::tewa::corner tt] 27 x.spice $folder
    set lines [split [charText [file join $folder deck.sp]] \n]
    set runs [lrange $lines [lsearch -exact $lines {alter CLY = 1f}] end]
    set result {}
    foreach pin {U YN} {
        set at [lsearch -exact $runs "wrdata c_$pin v($pin) i(V$pin)"]
        set block [lrange $runs [expr {$at - 9}] [expr {$at - 2}]]
        regexp {VM\[pwl\] = \[ (.*) \]} [lsearch -inline -glob $block {alter @VM*}] -> points
        lappend result $pin [lindex $points end]
    }
    set result
} -result {U 1.2 YN 0.0}

test char-capacitance-2 {without a state the other pins wait while U ramps} -body {
    set folder [file join $::charScratch capacitance]
    file delete -force $folder
    file mkdir $folder
    ::tewa::char::deck acla_dyn_x1 $charSetup [::tewa::corner tt] 27 x.spice $folder
    set lines [split [charText [file join $folder deck.sp]] \n]
    set runs [lrange $lines [lsearch -exact $lines {alter CLY = 1f}] end]
    set at [lsearch -exact $runs "wrdata c_U v(U) i(VU)"]
    regexp {VM\[pwl\] = \[ (.*) \]} [lsearch -inline -glob [lrange $runs [expr {$at - 9}] $at] {alter @VM*}] -> points
    lsort -unique [lmap {time value} $points {set value}]
} -result 0.0

test char-capacitance-3 {a state that names an unknown pin, the ramping pin or a level other than 0 or 1 is refused} -body {
    lmap state {{U {Q 1}} {U {U 1}} {U {M 2}} {U {M}}} {
        catch {::tewa::char::capacitance_side [dict replace $charSetup capacitance $state] U} message
        set message
    }
} -result {{the capacitance state of U must pair other inputs with 0 or 1, not 'Q 1'} {the capacitance state of U must pair other inputs with 0 or 1, not 'U 1'} {the capacitance state of U must pair other inputs with 0 or 1, not 'M 2'} {the capacitance state of U must pair inputs with 0 or 1, not 'M'}}

# Phase times of a cell over the defaults
test char-phases-1 {a cell without phases takes the defaults} -body {
    ::tewa::char::phases {}
} -result {precharge_end 0.5 side_time 1.0 edge_time 2.0 step 0.02}

test char-phases-2 {a cell's phases reach the deck's ramps and the capacitance runs} -body {
    set folder [file join $::charScratch phases]
    file delete -force $folder
    file mkdir $folder
    set setup [dict replace $charSetup phases {precharge_end 2.0 side_time 3.7 edge_time 4.7}]
    ::tewa::char::phases $setup
    ::tewa::char::deck acla_dyn_x1 $setup [::tewa::corner tt] 27 x.spice $folder
    set lines [split [charText [file join $folder deck.sp]] \n]
    list [regexp {^VDIS DIS 0 PWL\(0 1\.2 2\.0n 1\.2 2\.02n 0\.0 3\.7n } [lsearch -inline -glob $lines {VDIS *}]] \
        [llength [lsearch -all -exact $lines {tran 0.5p 5.7n 0 5p}]]
} -cleanup {
    ::tewa::char::phases {}
} -result {1 8}

test char-phases-3 {an unknown phase is refused} -body {
    ::tewa::char::phases {phases {precharge 2.0}}
} -returnCodes error -result {unknown phase 'precharge' in the set-up (phases: precharge_end, side_time, edge_time, step)}

test char-phases-4 {a phase that is not a positive number is refused} -body {
    ::tewa::char::phases {phases {side_time 0}}
} -returnCodes error -result {phase side_time must be a positive number of ns, not '0'}

test char-phases-5 {a side time one step after the end of precharge is refused, 0.01 ns later is taken} -body {
    list [catch {::tewa::char::phases {phases {side_time 0.52}}} message] $message \
        [::tewa::char::phases {phases {side_time 0.53}}]
} -cleanup {
    ::tewa::char::phases {}
} -result {1 {phases must run precharge_end < side_time < edge_time, each a step apart, not 0.5, 0.52, 2.0 with a step of 0.02} {precharge_end 0.5 side_time 0.53 edge_time 2.0 step 0.02}}

# Starting levels of the held nodes
test char-nodeset-1 {the deck starts x at VDD and Y at 0 V} -body {
    set folder [file join $::charScratch nodeset]
    file delete -force $folder
    file mkdir $folder
    ::tewa::char::deck acla_dyn_x1 $charSetup [::tewa::corner tt] 27 x.spice $folder
    lsearch -inline -all -glob [split [charText [file join $folder deck.sp]] \n] {.nodeset *}
} -result {{.nodeset v(X1.x)=1.2} {.nodeset v(X1.Y)=0.0}}

test char-nodeset-2 {a nodeset level other than 0 or 1 is refused} -body {
    set folder [file join $::charScratch nodeset]
    file mkdir $folder
    ::tewa::char::deck acla_dyn_x1 [dict replace $charSetup nodeset {x 0.5}] [::tewa::corner tt] 27 x.spice $folder
} -returnCodes error -result {nodeset of acla_dyn_x1 must pair inner nodes with 0 or 1, not 'x 0.5'}

# A stand-in ngspice that prints two progress lines and exits with FAKE_STATUS
proc charFakeSpice {} {
    set bin [file join $::charScratch fakebin]
    file mkdir $bin
    set handle [open [file join $bin ngspice] w]
    puts $handle "#!/bin/sh\necho 'Circuit: stand-in'\necho '@tewa arc 1 of 2 done'\necho 'warning on stderr' >&2\necho '@tewa arc 2 of 2 done'\nexit \${FAKE_STATUS:-0}"
    close $handle
    file attributes [file join $bin ngspice] -permissions 0755
    set folder [file join $::charScratch fakerun]
    file delete -force $folder
    file mkdir $folder
    return [list $bin $folder]
}

test char-simulate-2 {progress lines are shown as read and everything goes to ngspice.log} -setup {
    lassign [charFakeSpice] bin folder
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
} -body {
    ::tewa::char::simulate $folder "t at tt"
    split [string trim [charText [file join $folder ngspice.log]]] \n
} -cleanup {
    set ::env(PATH) $path
} -output "tewa: t at tt: arc 1 of 2 done\ntewa: t at tt: arc 2 of 2 done\n" \
    -result {{Circuit: stand-in} {@tewa arc 1 of 2 done} {warning on stderr} {@tewa arc 2 of 2 done}}

test char-simulate-3 {a non-zero exit of ngspice fails the run and names the log} -setup {
    lassign [charFakeSpice] bin folder
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    set ::env(FAKE_STATUS) 3
} -body {
    ::tewa::char::simulate $folder
} -cleanup {
    set ::env(PATH) $path
    unset ::env(FAKE_STATUS)
} -output "tewa: arc 1 of 2 done\ntewa: arc 2 of 2 done\n" -returnCodes error -match glob -result {ngspice failed (log */fakerun/ngspice.log):*}

test char-simulate-4 {a missing ngspice fails the run} -setup {
    lassign [charFakeSpice] bin folder
    set path $::env(PATH)
    set ::env(PATH) [file join $::charScratch nobin]
} -body {
    ::tewa::char::simulate $folder
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -match glob -result {cannot start ngspice: *}

file delete -force $charScratch

cleanupTests
