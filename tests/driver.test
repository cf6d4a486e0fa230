# Edge order of prch_drv_x4

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform} {
    source [file join $::tewa::root tcl $part.tcl]
}
set driverScratch [file join $::tewa::root build tests driver]
file delete -force $driverScratch
file mkdir $driverScratch

# Judge the order of a PRE pulse's edges: DIS rises before PRE_N falls, and PRE_N
# rises before DIS falls, all at half the supply; returns the four times in ns
proc driverOrder {file vdd} {
    set data [::tewa::waveform::read $file {pre dis pre_n}]
    set times [dict get $data time]
    set half [expr {$vdd / 2.0}]
    set preUp [::tewa::waveform::cross $times [dict get $data pre] $half rise]
    set preDown [::tewa::waveform::cross $times [dict get $data pre] $half fall $preUp]
    set disUp [::tewa::waveform::cross $times [dict get $data dis] $half rise]
    set preNDown [::tewa::waveform::cross $times [dict get $data pre_n] $half fall]
    set preNUp [::tewa::waveform::cross $times [dict get $data pre_n] $half rise $preDown]
    set disDown [::tewa::waveform::cross $times [dict get $data dis] $half fall $preDown]
    if {$disUp >= $preNDown} {
        error [format "PRE_N falls at %.4f ns, before DIS rises at %.4f ns" [expr {$preNDown * 1e9}] [expr {$disUp * 1e9}]]
    }
    if {$preNUp >= $disDown} {
        error [format "DIS falls at %.4f ns, before PRE_N rises at %.4f ns" [expr {$disDown * 1e9}] [expr {$preNUp * 1e9}]]
    }
    return [lmap time [list $disUp $preNDown $preNUp $disDown] {format %.4f [expr {$time * 1e9}]}]
}

# Write three ramps that cross half of 1.2 V at the given times (ns)
proc driverWave {name pre dis preN} {
    set file [file join $::driverScratch $name]
    set handle [open $file w]
    # Each edge swings the level to the other rail over 0.1 ns centred on its time
    set level {{t edges start} {
        set value $start
        set from $start
        foreach edge $edges {
            set to [expr {1.2 - $from}]
            set share [expr {min(1.0, max(0.0, ($t - $edge + 0.05) / 0.1))}]
            set value [expr {$value + ($to - $from) * $share}]
            set from $to
        }
        return $value
    }}
    for {set step 0} {$step <= 1000} {incr step} {
        set t [expr {$step * 0.01}]
        set values [list [apply $level $t $pre 0.0] [apply $level $t $dis 0.0] [apply $level $t $preN 1.2]]
        puts $handle [join [lmap value $values {format "%.6e %.6f" [expr {$t * 1e-9}] $value}] " "]
    }
    close $handle
    return $file
}

test driver-order-1 {edges in the right order give their times} -body {
    driverOrder [driverWave good.dat {1 5} {1.2 5.3} {1.4 5.1}] 1.2
} -result {1.2000 1.4000 5.1000 5.3000}

test driver-order-2 {PRE_N falling 0.1 ns before DIS rises is refused} -body {
    driverOrder [driverWave early.dat {1 5} {1.5 5.3} {1.4 5.1}] 1.2
} -returnCodes error -result {PRE_N falls at 1.4000 ns, before DIS rises at 1.5000 ns}

test driver-order-3 {DIS falling 0.1 ns before PRE_N rises is refused} -body {
    driverOrder [driverWave late.dat {1 5} {1.2 5.1} {1.4 5.2}] 1.2
} -returnCodes error -result {DIS falls at 5.1000 ns, before PRE_N rises at 5.2000 ns}

test driver-order-4 {a waveform without the PRE_N column is refused} -body {
    set file [file join $driverScratch short.dat]
    set handle [open $file w]
    puts $handle "0 0 0 0"
    puts $handle "1e-9 1.2 1e-9 1.2"
    close $handle
    driverOrder $file 1.2
} -returnCodes error -match glob -result {*has 4 columns, expected 6*}

# Run the extracted driver at every corner with equal and unequal loads
set driverNetlist [file join $::tewa::root build extracted prch_drv_x4.spice]
set driverModels [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

proc driverRun {corner vdd temp disLoad preNLoad} {
    if {![file exists $::driverNetlist]} {
        error "needs build/extracted/prch_drv_x4.spice: run make build"
    }
    set folder [file join $::driverScratch $corner-$disLoad-$preNLoad]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi '[file join $::driverModels osdi $model.osdi]'"
    }
    puts $handle "set num_threads=1"
    close $handle
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join [list "* prch_drv_x4 edge order, $corner $temp C" \
        ".lib \"[file join $::driverModels models cornerMOSlv.lib]\" mos_$corner" \
        ".include \"$::driverNetlist\"" \
        ".option klu method=gear reltol=1e-3" ".temp $temp" \
        "VVDD VDD 0 $vdd" \
        "VPRE PRE 0 PWL(0 0 1n 0 1.1n $vdd 5n $vdd 5.1n 0)" \
        "X1 PRE DIS PRE_N VDD 0 prch_drv_x4" \
        "CDIS DIS 0 ${disLoad}f" "CPRE_N PRE_N 0 ${preNLoad}f" \
        ".control" "set numdgt=10" "tran 2p 8n 0 5p" "wrdata order.dat v(PRE) v(DIS) v(PRE_N)" "quit" ".endc" ".end"] \n]
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& ngspice.log}]
    cd $here
    if {$status || ![file exists [file join $folder order.dat]]} {
        error "ngspice failed on [file join $folder deck.sp]:\n[::tewa::tail_of [file join $folder ngspice.log] 10]"
    }
    driverOrder [file join $folder order.dat] $vdd
}

set driverCorners {tt 1.2 27 ss 1.08 125 ff 1.32 -40 sf 1.2 125 fs 1.2 125}
foreach {corner vdd temp} $driverCorners {
    foreach {disLoad preNLoad} {50 50 300 50 50 300} {
        test driver-extracted-$corner-$disLoad-$preNLoad \
                "the extracted driver orders its edges at $corner, DIS $disLoad fF and PRE_N $preNLoad fF" -body {
            llength [driverRun $corner $vdd $temp $disLoad $preNLoad]
        } -result 4
    }
}

file delete -force $driverScratch
cleanupTests
