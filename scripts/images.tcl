#!/usr/bin/env tclsh
# Test images for the reference and the arrays

namespace eval ::tewa {}
set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::tewa::root tcl image.tcl]

namespace eval ::images {
    variable sizes {8 16}
    variable usage "usage: tclsh scripts/images.tcl ?FOLDER?"

    # Name, kind, seed (0 when the shape is drawn by rule) and what each image exercises
    variable list {
        blob         reconstruction 101 "random rectangles, some joined to the marked one and some not"
        twoobjects   reconstruction 0   "a second and third object without a marker, which must stay low"
        diagonal     reconstruction 0   "squares that touch only at a corner, so the wave stops at the corner"
        spiral       reconstruction 0   "a one-pixel spiral path marked at its outer end, the longest propagation"
        offmarker    reconstruction 0   "a marker on a pixel with u = 0 beside two arms of a cross, which must not seed them"
        full         reconstruction 0   "a full image marked in a corner"
        empty        reconstruction 0   "an empty image, so the marker lies on u = 0"
        checker      reconstruction 0   "a checkerboard, every object pixel touching others only at corners"
        comb         reconstruction 0   "a comb marked at one tooth, the wave running down to the spine and up every tooth"
        scatter      reconstruction 202 "random pixels near the percolation density, many unmarked pieces"
        holes        holes          0   "rings with closed holes, one on the image edge, and a solid block"
        leak         holes          0   "a hole that touches the border through one pixel, beside a closed one"
        cornergap    holes          0   "walls that touch only at corners, which still close a hole"
        nested       holes          0   "rings inside rings, holes inside objects inside holes"
        frame        holes          0   "an object along the whole border, so every border marker lies on u = 0"
        spiralwall   holes          0   "a spiral wall whose background is a long channel from one border pixel"
        solid        holes          0   "a full image, so no background pixel exists"
        blank        holes          0   "an empty image, the background filling from the whole border"
        randomholes  holes          303 "random rings and blocks, overlapping"
        noise        holes          404 "random pixels at half density, many small holes"
    }
}

# Draw filled rectangles {top left bottom right}, inclusive
proc ::images::fill {rowsName rectangles {value 1}} {
    upvar 1 $rowsName rows
    foreach {top left bottom right} $rectangles {
        for {set row $top} {$row <= $bottom} {incr row} {
            for {set column $left} {$column <= $right} {incr column} {
                lset rows $row $column $value
            }
        }
    }
}

# Draw rectangle outlines one pixel wide
proc ::images::ring {rowsName rectangles} {
    upvar 1 $rowsName rows
    foreach {top left bottom right} $rectangles {
        fill rows [list $top $left $bottom $right]
        if {$bottom - $top >= 2 && $right - $left >= 2} {
            fill rows [list [expr {$top + 1}] [expr {$left + 1}] [expr {$bottom - 1}] [expr {$right - 1}]] 0
        }
    }
}

proc ::images::pixels {rowsName points {value 1}} {
    upvar 1 $rowsName rows
    foreach {row column} $points {
        lset rows $row $column $value
    }
}

proc ::images::empty {size} {
    return [lrepeat $size [lrepeat $size 0]]
}

# Draw a one-pixel path that winds inward clockwise from the top left corner. A
# step is taken only onto a pixel whose other neighbours are all clear, so the
# path never touches itself and its length is its pixel count.
proc ::images::spiral_path {size} {
    set rows [empty $size]
    set row 0
    set column 0
    lset rows 0 0 1
    set steps {0 1 1 0 0 -1 -1 0}
    set direction 0
    set turned 0
    while 1 {
        set dRow [lindex $steps [expr {2 * $direction}]]
        set dColumn [lindex $steps [expr {2 * $direction + 1}]]
        set nextRow [expr {$row + $dRow}]
        set nextColumn [expr {$column + $dColumn}]
        set free [expr {$nextRow >= 0 && $nextRow < $size && $nextColumn >= 0 && $nextColumn < $size}]
        if {$free && [lindex $rows $nextRow $nextColumn]} {
            set free 0
        }
        if {$free} {
            foreach {r c} [list [expr {$nextRow - 1}] $nextColumn [expr {$nextRow + 1}] $nextColumn \
                    $nextRow [expr {$nextColumn - 1}] $nextRow [expr {$nextColumn + 1}]] {
                if {($r == $row && $c == $column) || $r < 0 || $r >= $size || $c < 0 || $c >= $size} {
                    continue
                }
                if {[lindex $rows $r $c]} {
                    set free 0
                }
            }
        }
        if {$free} {
            set row $nextRow
            set column $nextColumn
            lset rows $row $column 1
            set turned 0
            continue
        }
        if {$turned} {
            break
        }
        set direction [expr {($direction + 1) % 4}]
        set turned 1
    }
    return $rows
}

# Pick a whole number from 0 to count - 1 with Tcl's own generator
proc ::images::pick {count} {
    return [expr {int(rand() * $count)}]
}

# Random rectangles of at least least x least pixels, cut at the image edge
proc ::images::random_rectangles {size count {least 2}} {
    set rectangles {}
    for {set index 0} {$index < $count} {incr index} {
        set top [pick $size]
        set left [pick $size]
        set bottom [expr {min($size - 1, $top + $least - 1 + [pick [expr {$size / 2}]])}]
        set right [expr {min($size - 1, $left + $least - 1 + [pick [expr {$size / 2}]])}]
        lappend rectangles $top $left $bottom $right
    }
    return $rectangles
}

proc ::images::random_pixels {size density} {
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        set pixels {}
        for {set column 0} {$column < $size} {incr column} {
            lappend pixels [expr {rand() < $density}]
        }
        lappend rows $pixels
    }
    return $rows
}

# Draw one image at one size; returns its rows and its marker
proc ::images::draw {name size seed} {
    set rows [empty $size]
    set last [expr {$size - 1}]
    set middle [expr {$size / 2}]
    set big [expr {$size == 16}]
    set marker border
    if {$seed} {
        expr {srand($seed + $size)}
    }
    switch -- $name {
        blob {
            # Put the marker inside the first rectangle
            set top [expr {$middle - 1 - [pick 2]}]
            set left [expr {$middle - 1 - [pick 2]}]
            fill rows [list $top $left [expr {$middle + [pick 2]}] [expr {$middle + [pick 2]}]]
            fill rows [random_rectangles $size [expr {$size / 3}]]
            set marker $middle,$middle
        }
        twoobjects {
            if {$big} {
                fill rows {2 2 6 6  9 6 13 13  2 11 13 13  10 1 14 3}
                set marker 4,4
            } else {
                fill rows {1 1 3 3  5 3 6 6  2 6 6 6}
                set marker 2,2
            }
        }
        diagonal {
            if {$big} {
                fill rows {1 1 5 5  6 6 10 10  11 11 14 14}
                pixels rows {11 5  12 4  13 3  14 2}
                set marker 8,8
            } else {
                fill rows {1 1 3 3  4 4 6 6}
                pixels rows {7 7}
                set marker 5,5
            }
        }
        spiral {
            set rows [spiral_path $size]
            set marker 0,0
        }
        offmarker {
            if {$big} {
                fill rows {2 6 12 8  6 2 8 12}
                set marker 5,5
            } else {
                fill rows {1 3 5 3  3 1 3 5}
                set marker 2,2
            }
        }
        full {
            fill rows [list 0 0 $last $last]
            set marker $last,0
        }
        empty {
            set marker $middle,$middle
        }
        checker {
            for {set row 0} {$row < $size} {incr row} {
                for {set column 0} {$column < $size} {incr column} {
                    lset rows $row $column [expr {($row + $column + 1) % 2}]
                }
            }
            set marker $middle,$middle
        }
        comb {
            fill rows [list $last 0 $last $last]
            for {set column 0} {$column < $size} {incr column 2} {
                fill rows [list 1 $column $last $column]
            }
            set marker 1,[expr {$size - 2}]
        }
        scatter {
            set rows [random_pixels $size 0.55]
            lset rows $middle $middle 1
            set marker $middle,$middle
        }
        holes {
            if {$big} {
                ring rows {1 1 6 6  1 10 7 15}
                fill rows {8 2 14 8}
                fill rows {10 4 12 6} 0
                fill rows {10 11 13 13}
            } else {
                ring rows {1 1 4 4  1 5 3 7}
                fill rows {5 5 6 6}
            }
        }
        leak {
            if {$big} {
                ring rows {2 0 10 8  3 10 9 14}
                pixels rows {6 0} 0
                ring rows {12 3 15 7}
                pixels rows {15 5} 0
            } else {
                ring rows {1 0 5 4  1 5 4 7}
                pixels rows {3 0} 0
            }
        }
        cornergap {
            # Clear the corners of a ring and draw diamonds, whose walls meet only diagonally
            set diamonds [expr {$big ? {11 11 3  4 12 2} : {5 5 1}}]
            set box [expr {$big ? {1 1 7 7} : {1 1 4 4}}]
            ring rows $box
            lassign $box top left bottom right
            pixels rows [list $top $left $top $right $bottom $left $bottom $right] 0
            foreach {centreRow centreColumn radius} $diamonds {
                for {set row 0} {$row < $size} {incr row} {
                    for {set column 0} {$column < $size} {incr column} {
                        if {abs($row - $centreRow) + abs($column - $centreColumn) == $radius} {
                            lset rows $row $column 1
                        }
                    }
                }
            }
        }
        nested {
            if {$big} {
                ring rows {1 1 14 14  3 3 12 12  5 5 10 10}
                fill rows {7 7 8 8}
            } else {
                ring rows {1 0 7 6  3 2 5 4}
            }
        }
        frame {
            ring rows [list 0 0 $last $last]
            if {$big} {
                ring rows {3 3 8 8}
                fill rows {10 10 12 12}
            } else {
                ring rows {2 2 5 5}
            }
        }
        spiralwall {
            set rows [spiral_path $size]
        }
        solid {
            fill rows [list 0 0 $last $last]
        }
        blank {
        }
        randomholes {
            ring rows [random_rectangles $size [expr {$size / 3}] 3]
            fill rows [random_rectangles $size [expr {$size / 8}]]
        }
        noise {
            set rows [random_pixels $size 0.5]
        }
        default {
            return -code error "no drawing for image '$name'"
        }
    }
    return [list $rows $marker]
}

# Write every image at both sizes and the index
proc ::images::write_all {folder} {
    variable list
    variable sizes
    file mkdir $folder
    set lines [list "# Generated by scripts/images.tcl; do not edit" \
        "# name size kind marker exercises (the images are NAME8.pbm and NAME16.pbm)"]
    foreach {name kind seed about} $list {
        foreach size $sizes {
            lassign [draw $name $size $seed] rows marker
            set comment "Generated by scripts/images.tcl ($name, $kind"
            if {$seed} {
                append comment ", seed [expr {$seed + $size}]"
            }
            append comment "); do not edit"
            set image [dict create width $size height $size rows $rows]
            ::tewa::image::write [file join $folder $name$size.pbm] $image -comment $comment
            lappend lines [format "%-12s %-3s %-15s %-6s %s" $name $size $kind $marker $about]
        }
        puts "images: $name ($kind)"
    }
    set handle [open [file join $folder images.txt] w]
    puts $handle [join $lines \n]
    close $handle
    puts "images: wrote [expr {[llength $list] / 4 * [llength $sizes]}] images and images.txt in $folder"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 1} {
        puts stderr $::images::usage
        exit 1
    }
    set folder [expr {[llength $::argv] ? [lindex $::argv 0] : [file join $::tewa::root tests cases]}]
    if {[catch {::images::write_all $folder} message]} {
        puts stderr "images: $message"
        exit 1
    }
}
