# Arrival table tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common image reference wave} {
    source [file join $::tewa::root tcl $part.tcl]
}
set arrivalsScratch [file join $::tewa::root build tests arrivals]
file mkdir $arrivalsScratch

# Write a table of a square array from rows of arrival times ({} where none)
proc arrivalsTable {name rows {header "row column u m y arrival_ns"}} {
    set lines [list "# Arrival times, written for a test" $header]
    set row 0
    foreach values $rows {
        set col 0
        foreach time $values {
            lappend lines "$row $col 1 0 [expr {$time eq {} ? 0 : 1}] [expr {$time eq {} ? "none" : $time}]"
            incr col
        }
        incr row
    }
    set file [file join $::arrivalsScratch $name]
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
    return $file
}

proc arrivalsWrite {name text} {
    set file [file join $::arrivalsScratch $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

test arrivals-read-1 {a table gives its rows, with none as no arrival} -body {
    ::tewa::arrival::read_table [arrivalsTable a.txt {{0.228 1.5} {{} 2.25}}]
} -result {{0.228 1.5} {{} 2.25}}

test arrivals-read-2 {a missing table is an error} -body {
    ::tewa::arrival::read_table [file join $arrivalsScratch none.txt]
} -returnCodes error -match glob -result {wave: no arrival table *none.txt}

test arrivals-read-3 {a garbled time is an error with its line} -body {
    ::tewa::arrival::read_table [arrivalsWrite garbled.txt "row column u m y arrival_ns\n0 0 1 1 1 0.2\n0 1 1 1 1 1.x\n"]
} -returnCodes error -match glob -result {wave: *garbled.txt:3: cannot read '0 1 1 1 1 1.x'}

test arrivals-read-4 {a table without its header is refused} -body {
    ::tewa::arrival::read_table [arrivalsTable noheader.txt {{0.2 0.3} {0.4 0.5}} "row col arrival"]
} -returnCodes error -match glob -result {wave: *noheader.txt:2: expected the header 'row column u m y arrival_ns'}

test arrivals-read-5 {pixels out of order are refused} -body {
    ::tewa::arrival::read_table [arrivalsWrite order.txt "row column u m y arrival_ns\n0 0 1 1 1 0.2\n0 2 1 1 1 0.3\n"]
} -returnCodes error -match glob -result {wave: *order.txt:3: pixel 0,2 is out of order}

test arrivals-read-6 {a table that is not square is refused} -body {
    ::tewa::arrival::read_table [arrivalsTable wide.txt {{0.2 0.3 0.4} {0.4 0.5 0.6}}]
} -returnCodes error -match glob -result {wave: *wide.txt is not square: 2 rows of 3 pixels}

test arrivals-read-7 {a table with only its header is refused} -body {
    ::tewa::arrival::read_table [arrivalsWrite empty.txt "# nothing\nrow column u m y arrival_ns\n"]
} -returnCodes error -match glob -result {wave: *empty.txt holds no arrival table}

test arrivals-compare-1 {the last pixel of the first table is picked, in either place} -body {
    set b [arrivalsTable b.txt {{1.0 1.5} {2.0 2.5}}]
    list [::tewa::arrival::compare_tables [arrivalsTable late01.txt {{0.2 3.0} {2.0 {}}}] $b] \
        [::tewa::arrival::compare_tables [arrivalsTable late10.txt {{0.2 2.0} {3.0 {}}}] $b]
} -result {{row 0 col 1 first 3.0 second 1.5} {row 1 col 0 first 3.0 second 2.0}}

test arrivals-compare-2 {a pixel that never fires in the second table is an error} -body {
    ::tewa::arrival::compare_tables [arrivalsTable c.txt {{0.2 3.0} {2.0 {}}}] [arrivalsTable d.txt {{1.0 {}} {2.0 2.5}}]
} -returnCodes error -match glob -result {wave: pixel 0,1 fires at 3.0 ns in *c.txt and never in *d.txt}

test arrivals-compare-3 {tables of two sizes are refused} -body {
    ::tewa::arrival::compare_tables [arrivalsTable e.txt {{0.2 3.0} {2.0 1.0}}] [arrivalsTable f.txt {{1.0}}]
} -returnCodes error -match glob -result {wave: *e.txt is 2 x 2 and *f.txt is 1 x 1}

test arrivals-compare-4 {a first table in which nothing fired is an error} -body {
    ::tewa::arrival::compare_tables [arrivalsTable g.txt {{{} {}} {{} {}}}] [arrivalsTable h.txt {{1.0 1.0} {1.0 1.0}}]
} -returnCodes error -match glob -result {wave: no pixel fired in *g.txt}

cleanupTests
