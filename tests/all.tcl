# Unit test driver

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# Test names listed as known misses in the pending list
set listed {}
set handle [open [file join $root signoff pending]]
foreach line [split [read $handle] \n] {
    if {[regexp {^tests:([A-Za-z0-9_.-]+)\s} $line -> name]} {
        lappend listed $name
    }
}
close $handle

# Stop at once when the cells are not built, since many cases read their views
set handle [open [file join $root signoff tewa.toml]]
regexp -line {^cells\s*=\s*\[(.*)\]} [read $handle] -> cellList
close $handle
set unbuilt {}
foreach cell [regexp -all -inline {[a-z0-9_]+} $cellList] {
    foreach view [list build/xschem/$cell.spice build/extracted/$cell.spice build/lef/$cell.lef] {
        if {![file exists [file join $root $view]]} {
            lappend unbuilt $view
        }
    }
}
if {[llength $unbuilt]} {
    puts "make test needs the built cells ([lindex $unbuilt 0] is missing): run make build first"
    exit 1
}

set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

# Run the files side by side, each in its own interpreter, as many at once as
# TEWA_TEST_JOBS says (default: the machine's cores)
set jobs [expr {[info exists ::env(TEWA_TEST_JOBS)] ? $::env(TEWA_TEST_JOBS) : [exec nproc]}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "TEWA_TEST_JOBS must be a whole number of at least 1, not '$jobs'"
    exit 1
}
set files [lsort [glob -directory $here *.test]]
set running {}
set outputs [dict create]
proc finish {channel file} {
    global outputs
    set output [read $channel]
    catch {close $channel}
    dict set outputs $file $output
    puts "-- [file tail $file] finished"
    flush stdout
}
foreach file $files {
    while {[llength $running] >= $jobs} {
        set running [lassign $running oldest]
        finish {*}$oldest
    }
    set channel [open "|[list [info nameofexecutable] $file -verbose pf -tmpdir $scratch] 2>@1"]
    lappend running [list $channel $file]
}
foreach entry $running {
    finish {*}$entry
}

# Collect the verdict of every test, file by file
set passed {}
set failed {}
set broken {}
foreach file $files {
    set output [dict get $outputs $file]
    puts "== [file tail $file]"
    puts $output
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
            incr seen
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend failed $name
            incr seen
        }
    }
    if {$seen == 0 || ![regexp -line {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+0\s+Failed\s+\d+} $output]} {
        lappend broken [file tail $file]
    }
}

# Judge the misses against the list; a listed case may not be written yet
set unlisted [lmap name $failed {expr {$name in $listed ? [continue] : $name}}]
set mended [lmap name $listed {expr {$name in $passed ? $name : [continue]}}]
set unwritten [lmap name $listed {expr {$name in $passed || $name in $failed ? [continue] : $name}}]
foreach name $unwritten {
    puts "listed case not written yet: $name"
}
puts ""
foreach name $failed {
    puts [expr {$name in $listed ? "listed miss: $name" : "FAILED: $name"}]
}
foreach name $mended {
    puts "listed miss that did not fail, so drop its row: tests:$name"
}
foreach file $broken {
    puts "BROKEN: $file ran no test, skipped a test or did not finish"
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] || [llength $mended] || [llength $broken] ? 1 : 0}]
