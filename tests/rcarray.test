# Switched-RC reference array

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common waveform arraysim gamma rcarray} {
    source [file join $::tewa::root tcl $part.tcl]
}
set rcCases [file join $::tewa::root tests cases]
set rcScratch [file join $::tewa::root build tests rcarray]
file delete -force $rcScratch
file mkdir $rcScratch

proc rcNs {value} {
    return [format %.3f $value]
}

# Check times against hand values. The open switches (1 GOhm) shorten each stage by about
# 5e-5 times the time since the start, which the event model includes and the hand values
# leave out, so a few ps are allowed; the values themselves are returned when one is off.
proc rcClose {values expected {tolerance 0.005}} {
    foreach value $values want $expected {
        if {$value eq {} || abs($value - $want) > $tolerance} {
            return [lmap value $values {format %.4f $value}]
        }
    }
    return ok
}

# Copy a column and a diagonal waveform file into a fresh folder
proc rcFolder {name column diagonal} {
    set folder [file join $::rcScratch $name]
    file mkdir $folder
    file copy -force [file join $::rcCases $column] [file join $folder column.dat]
    if {$diagonal ne {}} {
        file copy -force [file join $::rcCases $diagonal] [file join $folder diagonal.dat]
    }
    return $folder
}

# One stage takes R C ln 2 = 10 kOhm x 144.27 fF x 0.6931 = 1.000 ns, and a gate two stages
test rcarray-gate-1 {a line of three gates with one input each fires at 2, 4 and 6 ns} -body {
    set time 0.0
    set arrivals {}
    foreach gate {1 2 3} {
        set time [::tewa::rcarray::gate [list $time]]
        lappend arrivals [rcNs $time]
    }
    set arrivals
} -result {2.000 4.000 6.000}

# Two switches halve the first stage: 0.5 ns and 1 ns
test rcarray-gate-2 {two inputs at once give a step of 1.5 ns} -body {
    rcNs [::tewa::rcarray::gate {0 0}]
} -result 1.500

# One input for 0.3 ns leaves exp(-0.3 / 1.4427) = 0.8123 of the swing; two inputs then take
# 1.4427 / 2 x ln(0.8123 / 0.5) = 0.350 ns, so C_NOR crosses at 0.650 ns and P at 1.650 ns
test rcarray-gate-3 {unequal inputs give the piecewise solution in both orders} -body {
    list [rcNs [::tewa::rcarray::gate {0 0.3}]] [rcNs [::tewa::rcarray::gate {0.3 0}]]
} -result {1.650 1.650}

test rcarray-gate-4 {an input after C_NOR has crossed changes nothing} -body {
    expr {[::tewa::rcarray::gate {0 1.2}] == [::tewa::rcarray::gate {0}]}
} -result 1

test rcarray-gate-5 {six inputs and a garbled time are refused} -body {
    list [catch {::tewa::rcarray::gate {0 0 0 0 0 0}} a] $a [catch {::tewa::rcarray::gate {0 1.x}} b] $b
} -result {1 {rcarray: a gate has 5 inputs, not 6} 1 {rcarray: an input closes at '1.x', not a time of 0 ns or later}}

test rcarray-events-1 {a column of markers moves 2 ns a column, the anti-diagonal 1.5 ns} -body {
    set column [::tewa::rcarray::events 5 [::tewa::rcarray::markers 5 column]]
    set diagonal [::tewa::rcarray::events 5 [::tewa::rcarray::markers 5 diagonal]]
    list [rcClose [lindex $column 2] {2 4 6 8 10}] [rcClose [lindex $diagonal 2] {5 3.5 2 3.5 5}]
} -result {ok ok}

# From the centre of a 5 x 5 array: 2 ns at the marker, 2 ns a cardinal step, and the
# diagonal neighbour is fed by two cells at once, 1.5 ns after them
test rcarray-events-2 {a centre marker fires its diagonal neighbour through two inputs at once} -body {
    set map [::tewa::rcarray::events 5 {{2 2}}]
    rcClose [list [lindex $map 2 2] [lindex $map 2 3] [lindex $map 3 3] [lindex $map 1 1]] {2 4 5.5 5.5}
} -result ok

test rcarray-events-3 {a marker outside the array or given twice is refused} -body {
    list [catch {::tewa::rcarray::events 5 {{5 0}}} a] $a [catch {::tewa::rcarray::events 5 {{1 1} {1 1}}} b] $b
} -result {1 {rcarray: marker '5 0' lies outside the 5 x 5 array} 1 {rcarray: marker 1,1 is given twice}}

test rcarray-events-4 {the event model gives steps of 2 and 1.5 ns, gamma = 4 / 3 and p = 1.71} -body {
    set figures [::tewa::rcarray::event_figures 7]
    rcClose [dict values $figures] {2 1.5 1.3333 1.7095} 0.003
} -result ok

test rcarray-size-1 {the limits 5 and 65 are taken} -body {
    list [::tewa::rcarray::check_size 5] [::tewa::rcarray::check_size 65]
} -result {5 65}

test rcarray-size-2 {3, 67, an even size and a word are refused} -body {
    lmap size {3 67 6 big} {
        catch {::tewa::rcarray::check_size $size} message
        set message
    }
} -result {{rcarray: the array size '3' is not an odd number from 5 to 65} {rcarray: the array size '67' is not an odd number from 5 to 65} {rcarray: the array size '6' is not an odd number from 5 to 65} {rcarray: the array size 'big' is not an odd number from 5 to 65}}

test rcarray-probes-1 {the steps are read east of the centre, at most four columns} -body {
    list [::tewa::rcarray::probes 5] [::tewa::rcarray::probes 33]
} -result {{{2 3} {2 4}} {{16 17} {16 18} {16 19} {16 20} {16 21}}}

test rcarray-step-1 {a bent front is refused, whichever step strays} -body {
    list [catch {::tewa::rcarray::step {0 2 4.5 6}} a] $a [catch {::tewa::rcarray::step {0 1.5 4 6}} b] $b
} -result {1 {rcarray: the front is not flat: a step of 2.5000 ns against a mean of 2.0000 ns} 1 {rcarray: the front is not flat: a step of 1.5000 ns against a mean of 2.0000 ns}}

test rcarray-step-2 {a front that does not move east is refused} -body {
    ::tewa::rcarray::step {6 4 2}
} -returnCodes error -result {rcarray: the front does not move east along the centre row (6.0000, 4.0000, 2.0000 ns)}

test rcarray-figures-1 {hand-made waveforms with steps of 2 and 1.5 ns give gamma 1.3333} -body {
    set figures [::tewa::rcarray::figures [rcFolder good rcarray_column.dat rcarray_diagonal.dat] 5]
    list [rcNs [dict get $figures cardinal_ns]] [rcNs [dict get $figures diagonal_ns]] [format %.4f [dict get $figures gamma]]
} -result {2.000 1.500 1.3333}

test rcarray-figures-2 {a cardinal and a diagonal file swapped give gamma 0.75, which is refused} -body {
    set folder [file join $rcScratch swapped]
    file mkdir $folder
    file copy -force [file join $rcCases rcarray_diagonal.dat] [file join $folder column.dat]
    file copy -force [file join $rcCases rcarray_column.dat] [file join $folder diagonal.dat]
    ::tewa::rcarray::figures $folder 5
} -returnCodes error -result {gamma: 0.75 lies outside 1 to 2, where equation (4) gives no norm}

test rcarray-figures-3 {a missing waveform file fails and names the file} -body {
    set folder [rcFolder missing rcarray_column.dat {}]
    catch {::tewa::rcarray::figures $folder 5} message
    string map [list $folder FOLDER] $message
} -result {wave read: FOLDER/diagonal.dat does not exist}

test rcarray-figures-4 {a garbled waveform file fails and names the file and line} -body {
    set file [file join $rcCases rcarray_garbled.dat]
    catch {::tewa::rcarray::read_probes $file 5} message
    string map [list $file FILE] $message
} -result {wave read: FILE line 3 has "0.0x0000000e+00", which is not a finite number}

test rcarray-figures-5 {a probe that fires before the markers is refused} -body {
    set file [file join $rcCases rcarray_early.dat]
    catch {::tewa::rcarray::read_probes $file 5} message
    string map [list $file FILE] $message
} -result {rcarray: FILE: P of pixel 2,3 reaches 0.5 V at 0.0500 ns, before the markers at 1.005 ns}

test rcarray-figures-6 {a probe that never fires is refused} -body {
    set file [file join $rcCases rcarray_never.dat]
    catch {::tewa::rcarray::read_probes $file 5} message
    string map [list $file FILE] $message
} -result {rcarray: FILE: P of pixel 2,4 never reaches 0.5 V in the 8.005 ns of the run}

test rcarray-map-1 {a garbled arrival map fails and names the file and line} -body {
    set file [file join $rcCases rcarray_garbled.map]
    catch {::tewa::rcarray::read_map $file 5} message
    string map [list $file FILE] $message
} -result {rcarray: FILE:3: cannot read 'a_0_2 = 7.00494.70000e-09'}

test rcarray-map-2 {a missing arrival map and a map without every pixel fail} -body {
    set missing [file join $rcScratch none.map]
    set short [file join $rcCases rcarray_short.map]
    catch {::tewa::rcarray::read_map $missing 5} a
    catch {::tewa::rcarray::read_map $short 5} b
    string map [list $missing MISSING $short SHORT] [list $a $b]
} -result {{rcarray: no arrival map MISSING} {rcarray: SHORT has no arrival for pixel 1,0}}

test rcarray-compare-1 {the larger of two unequal differences is found, in both orders} -body {
    set reference {{1.0 2.0} {2.0 3.0}}
    set first [::tewa::rcarray::compare {{1.0 2.02} {2.0 3.09}} $reference]
    set second [::tewa::rcarray::compare {{1.0 2.06} {2.0 3.03}} $reference]
    lmap found [list $first $second] {
        list [dict get $found row] [dict get $found col] [format %.3f [dict get $found relative]]
    }
} -result {{1 1 0.030} {0 1 0.030}}

test rcarray-compare-2 {a pixel that fires in one map only is an error} -body {
    ::tewa::rcarray::compare {{1.0 {}} {2.0 3.0}} {{1.0 2.0} {2.0 3.0}}
} -returnCodes error -result {rcarray: pixel 0,1 fires in the event model only}

test rcarray-deck-1 {the committed bench deck is what its generator writes} -body {
    source [file join $::tewa::root bench gamma_rc_deck.tcl]
    expr {[::tewa::gammarc::text] eq [::tewa::Content [file join $::tewa::root bench gamma_rc.sp]]}
} -result 1

test rcarray-deck-2 {a pattern given twice or unknown is refused} -body {
    list [catch {::tewa::rcarray::deck 5 {column column} "* t"} a] $a [catch {::tewa::rcarray::deck 5 {row} "* t"} b] $b
} -result {1 {rcarray: pattern 'column' is given twice} 1 {rcarray: unknown marker pattern 'row' (patterns column, diagonal, centre)}}

# One short ngspice run: every pixel of three 5 x 5 runs within 1 % of the event model
test rcarray-spice-1 {ngspice and the event model agree on a 5 x 5 array} -body {
    set folder [file join $rcScratch spice]
    file mkdir $folder
    set maps [::tewa::rcarray::simulate $folder 5 {column diagonal centre}]
    set worst 0.0
    foreach pattern {column diagonal centre} {
        set events [::tewa::rcarray::events 5 [::tewa::rcarray::markers 5 $pattern]]
        set worst [expr {max($worst, [dict get [::tewa::rcarray::compare [dict get $maps $pattern] $events] relative])}]
    }
    set figures [::tewa::rcarray::figures $folder 5]
    list [expr {$worst < 0.01}] [format %.3f [dict get $figures gamma]]
} -result {1 1.333}

test rcarray-spice-2 {a pixel that does not fire within the run is an error that names it} -body {
    set folder [file join $rcScratch short]
    file mkdir $folder
    rename ::tewa::rcarray::stop ::tewa::rcarray::full_stop
    proc ::tewa::rcarray::stop {size} {
        return 6.0
    }
    catch {::tewa::rcarray::simulate $folder 5 {column}} message
    rename ::tewa::rcarray::stop {}
    rename ::tewa::rcarray::full_stop ::tewa::rcarray::stop
    regsub { \(log .*$} $message {}
} -result {rcarray: P of pixel 0,2 does not reach the threshold in the 6 ns of the run}

cleanupTests
