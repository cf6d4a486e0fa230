# Reference iteration and test image tests

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
foreach part {common image reference} {
    source [file join $::tewa::root tcl $part.tcl]
}
set referenceScratch [file join $::tewa::root build tests reference]
file delete -force $referenceScratch
file mkdir $referenceScratch
set referenceCases [file join $::tewa::root tests cases]
set referenceGenerator [file join $::tewa::root scripts images.tcl]

proc referenceImage {rows} {
    return [dict create width [llength [lindex $rows 0]] height [llength $rows] rows $rows]
}

# Run the reference on an image file and a marker
proc referenceRun {file marker {limit {}}} {
    set image [::tewa::image::read $file]
    set markers [::tewa::image::markers $marker $image]
    return [::tewa::reference::iterate [dict get $markers u] [dict get $markers m] $limit]
}

proc referenceOnes {image} {
    return [llength [lsearch -all [concat {*}[dict get $image rows]] 1]]
}

proc referenceBytes {file} {
    set handle [open $file rb]
    set data [read $handle]
    close $handle
    return $data
}

# Read the index of the generated images
proc referenceIndex {} {
    set handle [open [file join $::referenceCases images.txt]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set entries {}
    foreach line [lrange $lines 2 end] {
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.+)$} $line -> name size kind marker about]} {
            return -code error "cannot read index line '$line'"
        }
        lappend entries [dict create name $name size $size kind $kind marker $marker about $about]
    }
    return [list [lindex $lines 0] $entries]
}

# Hand-labelled maps

test reference-label-1 {the reference gives every map labelled pixel by pixel} -body {
    set handle [open [file join $referenceCases labels.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set report {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            continue
        }
        lassign $line name marker
        if {[file extension $marker] eq ".pbm"} {
            set marker [file join $referenceCases $marker]
        }
        set result [referenceRun [file join $referenceCases label_${name}_image.pbm] $marker]
        set label [::tewa::image::read [file join $referenceCases label_${name}_y.pbm]]
        lappend report $name [expr {[dict get $result y] eq $label ? "equal" : "differs: [dict get $result y rows]"}]
    }
    set report
} -result {line equal offmarker equal cornergap equal}

test reference-r3-1 {the 1 x 3 object marked in the middle settles full, where the paper's form alternates} -body {
    # Iterate the paper's form, y = u & (yW | yE), from the marker for four steps
    set literal {0 1 0}
    set states [list [join $literal {}]]
    for {set step 0} {$step < 3} {incr step} {
        set literal [list [lindex $literal 1] [expr {[lindex $literal 0] | [lindex $literal 2]}] [lindex $literal 1]]
        lappend states [join $literal {}]
    }
    set result [::tewa::reference::iterate [referenceImage {{1 1 1}}] [referenceImage {{0 1 0}}]]
    list $states [dict get $result y rows] [dict get $result sweeps]
} -result {{010 101 010 101} {{1 1 1}} 3}

test reference-r3-2 {a marker on u = 0 seeds none of its four object neighbours} -body {
    set u [referenceImage {{0 1 0} {1 0 1} {0 1 0}}]
    set m [referenceImage {{0 0 0} {0 1 0} {0 0 0}}]
    set result [::tewa::reference::iterate $u $m]
    list [dict get $result y rows] [dict get $result sweeps]
} -result {{{0 0 0} {0 0 0} {0 0 0}} 1}

test reference-jacobi {every sweep reads only the previous map, so a line of four takes five sweeps} -body {
    dict get [::tewa::reference::iterate [referenceImage {{1 1 1 1}}] [referenceImage {{1 0 0 0}}]] sweeps
} -result 5

# Sweep limit

test reference-limit-1 {a row of seven marked at one end needs exactly rows x columns + 1 sweeps} -body {
    set result [::tewa::reference::iterate [referenceImage {{1 1 1 1 1 1 1}}] [referenceImage {{1 0 0 0 0 0 0}}]]
    list [dict get $result sweeps] [dict get $result y rows]
} -result {8 {{1 1 1 1 1 1 1}}}

test reference-limit-2 {a limit one below what the row needs is an error} -body {
    catch {::tewa::reference::iterate [referenceImage {{1 1 1 1 1 1 1}}] [referenceImage {{1 0 0 0 0 0 0}}] 7} message
    set message
} -result {the reference did not settle within 7 sweeps on a 7 x 1 image}

test reference-limit-3 {a column of seven marked at the bottom settles at a limit of 8 and not at 7} -body {
    set u [referenceImage [lrepeat 7 1]]
    set m [referenceImage {0 0 0 0 0 0 1}]
    set passed [dict get [::tewa::reference::iterate $u $m 8] sweeps]
    set failed [catch {::tewa::reference::iterate $u $m 7} message]
    list $passed $failed $message
} -result {8 1 {the reference did not settle within 7 sweeps on a 1 x 7 image}}

test reference-limit-4 {a limit that is not a positive whole number} -body {
    set image [referenceImage {{1}}]
    list [catch {::tewa::reference::iterate $image $image 0} first] $first \
        [catch {::tewa::reference::iterate $image $image x} second] $second
} -result {1 {bad sweep limit '0' (a whole number of at least 1)} 1 {bad sweep limit 'x' (a whole number of at least 1)}}

# Long paths and generated images

test reference-spiral-1 {the 16 x 16 spiral fills exactly, one pixel a sweep} -body {
    set file [file join $referenceCases spiral16.pbm]
    set image [::tewa::image::read $file]
    set result [referenceRun $file 0,0]
    list [expr {[dict get $result y] eq $image}] [expr {[dict get $result sweeps] == [referenceOnes $image] + 1}] \
        [expr {[referenceOnes $image] > 100}]
} -result {1 1 1}

test reference-spiral-2 {the 16 x 16 spiral marked at its inner end fills in the same count} -body {
    set file [file join $referenceCases spiral16.pbm]
    set image [::tewa::image::read $file]
    set outer [dict get [referenceRun $file 0,0] sweeps]

    # Find the inner end, the one pixel besides 0,0 with a single neighbour on the path
    set rows [dict get $image rows]
    set ends {}
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            if {![lindex $rows $row $column]} {
                continue
            }
            set count 0
            foreach {r c} [list [expr {$row - 1}] $column [expr {$row + 1}] $column $row [expr {$column - 1}] $row [expr {$column + 1}]] {
                if {$r >= 0 && $r < 16 && $c >= 0 && $c < 16 && [lindex $rows $r $c]} {
                    incr count
                }
            }
            if {$count == 1} {
                lappend ends $row,$column
            }
        }
    }
    set inner [lindex [lsearch -all -inline -not -exact $ends 0,0] 0]
    list [llength $ends] [expr {[dict get [referenceRun $file $inner] sweeps] == $outer}]
} -result {2 1}

test reference-images-1 {the rule-drawn images give the maps and sweeps worked out from their shapes} -body {
    set report {}
    foreach size {8 16} {
        set last [expr {$size - 1}]
        set full [::tewa::image::blank $size $size 1]
        set none [::tewa::image::blank $size $size 0]

        # Full from a corner: the far corner is 2 (size - 1) steps away
        set result [referenceRun [file join $referenceCases full$size.pbm] $last,0]
        lappend report full$size [expr {[dict get $result y] eq $full && [dict get $result sweeps] == 2 * $size}]

        # Comb from a tooth tip: down, along the spine and up, 3 (size - 2) steps
        set file [file join $referenceCases comb$size.pbm]
        set result [referenceRun $file 1,[expr {$size - 2}]]
        lappend report comb$size [expr {[dict get $result y] eq [::tewa::image::read $file]
            && [dict get $result sweeps] == 3 * ($size - 2) + 2}]

        # Checkerboard, empty and off-object markers: only the marked object pixel or nothing
        set result [referenceRun [file join $referenceCases checker$size.pbm] [expr {$size / 2}],[expr {$size / 2}]]
        lappend report checker$size [list [referenceOnes [dict get $result y]] [dict get $result sweeps]]
        foreach name {empty offmarker} marker [list [expr {$size / 2}],[expr {$size / 2}] [expr {$size == 8 ? "2,2" : "5,5"}]] {
            set result [referenceRun [file join $referenceCases $name$size.pbm] $marker]
            lappend report $name$size [expr {[dict get $result y] eq $none && [dict get $result sweeps] == 1}]
        }

        # Blank and solid from the border, frame with every border marker on u = 0
        set result [referenceRun [file join $referenceCases blank$size.pbm] border]
        lappend report blank$size [expr {[dict get $result y] eq $full && [dict get $result sweeps] == $size / 2 + 1}]
        foreach name {solid frame} {
            set result [referenceRun [file join $referenceCases $name$size.pbm] border]
            lappend report $name$size [expr {[dict get $result y] eq $none && [dict get $result sweeps] == 1}]
        }
    }
    set report
} -result {full8 1 comb8 1 checker8 {1 2} empty8 1 offmarker8 1 blank8 1 solid8 1 frame8 1 full16 1 comb16 1 checker16 {1 2} empty16 1 offmarker16 1 blank16 1 solid16 1 frame16 1}

test reference-images-2 {unmarked objects and objects met only at a corner stay low} -body {
    set report {}
    foreach {name marker} {twoobjects8 2,2 twoobjects16 4,4 diagonal8 5,5 diagonal16 8,8} {
        set file [file join $referenceCases $name.pbm]
        set image [::tewa::image::read $file]
        set y [dict get [referenceRun $file $marker] y]
        lappend report $name [referenceOnes $image] [referenceOnes $y]
    }
    set report
} -result {twoobjects8 20 9 twoobjects16 101 25 diagonal8 19 9 diagonal16 70 25}

test reference-images-3 {hole filling keeps the closed holes and opens the leaking ones} -body {
    set report {}
    foreach {name probes} {leak8 {3 2 2 6}  leak16 {6 4 14 5 6 12}  cornergap8 {2 2 5 5}  cornergap16 {4 4 11 11 4 12}} {
        set y [dict get [referenceRun [file join $referenceCases $name.pbm] border] y rows]
        foreach {row column} $probes {
            lappend report $name:$row,$column [lindex $y $row $column]
        }
    }
    set report
} -result {leak8:3,2 1 leak8:2,6 0 leak16:6,4 1 leak16:14,5 1 leak16:6,12 0 cornergap8:2,2 0 cornergap8:5,5 0 cornergap16:4,4 0 cornergap16:11,11 0 cornergap16:4,12 0}

test reference-bad-1 {u and m of different widths, in both orders} -body {
    set narrow [referenceImage {{1 1} {1 1}}]
    set wide [referenceImage {{1 1 1} {1 1 1}}]
    list [catch {::tewa::reference::iterate $narrow $wide} first] $first \
        [catch {::tewa::reference::iterate $wide $narrow} second] $second
} -result {1 {m is 3 x 2, but u is 2 x 2 (width x height)} 1 {m is 2 x 2, but u is 3 x 2 (width x height)}}

test reference-bad-2 {u and m of different heights, in both orders} -body {
    set short [referenceImage {{1 1}}]
    set tall [referenceImage {{1 1} {1 1}}]
    list [catch {::tewa::reference::iterate $short $tall} first] $first \
        [catch {::tewa::reference::iterate $tall $short} second] $second
} -result {1 {m is 2 x 2, but u is 2 x 1 (width x height)} 1 {m is 2 x 1, but u is 2 x 2 (width x height)}}

test reference-bad-3 {a garbled u} -body {
    catch {::tewa::reference::iterate {width 2 height 1 rows {{1 2}}} [referenceImage {{1 0}}]} message
    set message
} -result {u has pixel '2' in row 0, not 0 or 1}

test reference-bad-4 {a missing m} -body {
    catch {::tewa::reference::iterate [referenceImage {{1 0}}] {}} message
    set message
} -result {m is not an image (a dict of width, height and rows)}

# The command

test reference-command-1 {tewa reference with border writes the y map and the filled image} -body {
    set out [file join $referenceScratch holes.pbm]
    set sweeps [::tewa::reference::run -image [file join $referenceCases holes16.pbm] -marker border -out $out]
    set image [::tewa::image::read [file join $referenceCases holes16.pbm]]
    set y [::tewa::image::read $out]
    set filled [::tewa::image::read [file join $referenceScratch holes.filled.pbm]]

    # The filled image holds the image and is the complement of y
    set covers 1
    foreach imageRow [dict get $image rows] filledRow [dict get $filled rows] {
        foreach pixel $imageRow value $filledRow {
            if {$pixel && !$value} {
                set covers 0
            }
        }
    }
    list $sweeps [expr {$filled eq [::tewa::image::complement $y]}] $covers \
        [expr {[referenceOnes $filled] > [referenceOnes $image]}] \
        [string match "# Written by tewa reference*" [lindex [split [referenceBytes $out] \n] 1]]
} -result {9 1 1 1 1}

test reference-command-2 {a reconstruction writes the y map only} -body {
    set out [file join $referenceScratch twoobjects.pbm]
    ::tewa::reference::run -image [file join $referenceCases twoobjects8.pbm] -marker 2,2 -out $out
    list [referenceOnes [::tewa::image::read $out]] [file exists [file join $referenceScratch twoobjects.filled.pbm]]
} -result {9 0}

test reference-command-3 {bad input stops with a message and writes nothing} -body {
    set image [file join $referenceCases holes8.pbm]
    set out [file join $referenceScratch bad.pbm]
    set garbled [file join $referenceScratch garbled.pbm]
    set handle [open $garbled w]
    puts -nonewline $handle "P1\n2 2\n1 0\n1\n"
    close $handle
    set report {}
    foreach arguments [list \
            [list -image $image -out $out] \
            [list -image $image -marker border -out [file join $referenceScratch bad.txt]] \
            [list -image $image -marker 8,0 -out $out] \
            [list -image $garbled -marker border -out $out] \
            [list -image $image -marker border -out $out -raw] \
            [list -image $image -marker border -out $out -limit 3]] {
        set status [catch {::tewa::reference::run {*}$arguments} message]
        lappend report $status [string map [list $referenceScratch/ {} $referenceCases/ {}] $message]
    }
    lappend report [llength [glob -nocomplain -directory $referenceScratch bad*]]
} -result {1 {-marker is missing; usage: tewa reference -image FILE -marker ROW,COL|FILE|border -out FILE.pbm} 1 {-out bad.txt must name a .pbm file; usage: tewa reference -image FILE -marker ROW,COL|FILE|border -out FILE.pbm} 1 {marker 8,0 lies outside the 8 x 8 image (rows 0 to 7, columns 0 to 7)} 1 {garbled.pbm:4: missing pixels, the raster ends after 3 of the 4 of a 2 x 2 image} 1 {usage: tewa reference -image FILE -marker ROW,COL|FILE|border -out FILE.pbm} 1 {unknown option '-limit'; usage: tewa reference -image FILE -marker ROW,COL|FILE|border -out FILE.pbm} 0}

# Generator and index

test reference-index-1 {the index lists ten images of each kind at both sizes, each file present} -body {
    lassign [referenceIndex] first entries
    set kinds {}
    set missing {}
    foreach entry $entries {
        dict incr kinds [dict get $entry kind]/[dict get $entry size]
        set file [file join $referenceCases [dict get $entry name][dict get $entry size].pbm]
        if {![file isfile $file]} {
            lappend missing $file
        }
    }
    list [string match "# Generated by scripts/images.tcl*" $first] [lsort -stride 2 $kinds] $missing
} -result {1 {holes/16 10 holes/8 10 reconstruction/16 10 reconstruction/8 10} {}}

test reference-index-2 {every listed image says in its comment that it was generated and by what} -body {
    lassign [referenceIndex] first entries
    set wrong {}
    foreach entry $entries {
        set file [file join $referenceCases [dict get $entry name][dict get $entry size].pbm]
        set comment [lindex [split [referenceBytes $file] \n] 1]
        if {![string match "# Generated by scripts/images.tcl (*" $comment]} {
            lappend wrong [file tail $file]
        }
        if {[dict get $entry kind] eq "holes" && [dict get $entry marker] ne "border"} {
            lappend wrong [file tail $file]:marker
        }
    }
    set wrong
} -result {}

test reference-index-3 {every reconstruction marker lies inside its image} -body {
    lassign [referenceIndex] first entries
    set wrong {}
    foreach entry $entries {
        set file [file join $referenceCases [dict get $entry name][dict get $entry size].pbm]
        if {[catch {referenceRun $file [dict get $entry marker]} message]} {
            lappend wrong [file tail $file] $message
        }
    }
    set wrong
} -result {}

test reference-generator-1 {two runs of the generator write the committed bytes} -body {
    set report {}
    foreach run {first second} {
        set folder [file join $referenceScratch generated_$run]
        exec [info nameofexecutable] $referenceGenerator $folder
    }
    set names [lsort [lmap file [glob -directory [file join $referenceScratch generated_first] *] {file tail $file}]]
    set differ {}
    foreach name $names {
        set first [referenceBytes [file join $referenceScratch generated_first $name]]
        set second [referenceBytes [file join $referenceScratch generated_second $name]]
        set committed [referenceBytes [file join $referenceCases $name]]
        if {$first ne $second || $first ne $committed} {
            lappend differ $name
        }
    }
    list [llength $names] $differ
} -result {41 {}}

test reference-generator-2 {a seed gives the same random image each time and another seed another} -setup {
    namespace eval ::images {}
    source $referenceGenerator
} -body {
    set first [::images::draw noise 16 404]
    set again [::images::draw noise 16 404]
    set other [::images::draw noise 16 405]
    list [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1}

test reference-generator-3 {the generator refuses a second argument} -body {
    list [catch {exec [info nameofexecutable] $referenceGenerator a b} message] $message
} -result {1 {usage: tclsh scripts/images.tcl ?FOLDER?}}

cleanupTests
