# Binary images and markers

namespace eval ::tewa::image {
    variable writer "Written by tewa (::tewa::image::write)"

    # Plain rows are wrapped at this many pixels, the format's line limit
    variable wrap 70

    # White space as the format defines it
    variable blanks " \t\r\n\v\f"
}

# Read a PBM image, plain (P1) or raw (P4)
proc ::tewa::image::read {file} {
    if {![file exists $file]} {
        return -code error "cannot read image $file: no such file"
    }
    if {![file isfile $file] || [catch {open $file rb} handle]} {
        return -code error "cannot read image $file: not a readable file"
    }
    set data [::read $handle]
    close $handle

    if {$data eq {}} {
        return -code error "$file:1: empty file, not a PBM image"
    }
    set magic [string range $data 0 1]
    if {$magic ni {P1 P4}} {
        set shown [string map {\n \\n \r \\r} [string range $data 0 1]]
        return -code error "$file:1: starts with '$shown', not P1 or P4, so it is not a PBM image"
    }

    # Take width and height from the header
    set state [dict create file $file data $data position 2 line 1]
    set sizes {}
    foreach name {width height} {
        Space state $name
        set start [dict get $state position]
        set line [dict get $state line]
        regexp -start $start {\A[^ \t\r\n\v\f]*} $data token
        dict incr state position [string length $token]
        if {$token eq {}} {
            return -code error "$file:$line: the header ends before the $name"
        }
        if {![regexp {^[0-9]+$} $token]} {
            if {[string first # $token] >= 0} {
                return -code error "$file:$line: comment in a bad place, touching the $name '$token'\
                    (a comment must follow white space in the header)"
            }
            return -code error "$file:$line: bad $name '$token' (a whole number of pixels)"
        }
        scan $token %d value
        if {$value < 1 || $value > 100000} {
            return -code error "$file:$line: $name $token is out of range (1 to 100000 pixels)"
        }
        lappend sizes $value
    }
    lassign $sizes width height

    if {$magic eq "P1"} {
        Space state raster
        set rows [Plain state $width $height]
    } else {
        set rows [Raw state $width $height]
    }
    return [dict create width $width height $height rows $rows]
}

# Skip white space and comments before a header field; a comment must follow white space
proc ::tewa::image::Space {stateName name} {
    variable blanks
    upvar 1 $stateName state
    set data [dict get $state data]
    set position [dict get $state position]
    set file [dict get $state file]
    set character [string index $data $position]
    if {$character ne {} && [string first $character $blanks] < 0} {
        set line [dict get $state line]
        if {[string index $data $position] eq "#"} {
            return -code error "$file:$line: comment in a bad place, touching the field before the $name"
        }
        return -code error "$file:$line: no white space before the $name"
    }
    while 1 {
        set character [string index $data $position]
        if {$character eq "\n"} {
            dict incr state line
        } elseif {$character eq "#"} {
            set end [string first \n $data $position]
            if {$end < 0} {
                set position [string length $data]
                continue
            }
            set position $end
            continue
        } elseif {$character eq {} || [string first $character $blanks] < 0} {
            break
        }
        incr position
    }
    dict set state position $position
}

# Read the plain raster: digits 0 and 1, white space between them optional
proc ::tewa::image::Plain {stateName width height} {
    variable blanks
    upvar 1 $stateName state
    set data [dict get $state data]
    set file [dict get $state file]
    set line [dict get $state line]
    set position [dict get $state position]
    set total [expr {$width * $height}]
    set pixels {}
    set count 0
    set length [string length $data]
    set lastLine $line

    # Step through the raster
    for {} {$position < $length} {incr position} {
        set character [string index $data $position]
        switch -- $character {
            0 - 1 {
                if {$count == $total} {
                    return -code error "$file:$line: extra pixels after the $total of a $width x $height image"
                }
                lappend pixels $character
                incr count
                set lastLine $line
            }
            \n {
                incr line
            }
            "#" {
                return -code error "$file:$line: comment in a bad place, inside the raster"
            }
            default {
                if {[string first $character $blanks] >= 0} {
                    continue
                }
                if {[string is digit $character]} {
                    return -code error "$file:$line: pixel value '$character' is not 0 or 1"
                }
                set shown $character
                if {![regexp {^[\x21-\x7e]$} $character]} {
                    set shown [format \\x%02x [scan $character %c]]
                }
                return -code error "$file:$line: unexpected character '$shown' in the raster"
            }
        }
    }
    if {$count < $total} {
        return -code error "$file:$lastLine: missing pixels, the raster ends after $count of the\
            $total of a $width x $height image"
    }
    return [Rows $pixels $width]
}

# Read the raw raster: one white space after the height, then rows packed eight pixels a byte
proc ::tewa::image::Raw {stateName width height} {
    upvar 1 $stateName state
    set data [dict get $state data]
    set file [dict get $state file]
    set line [dict get $state line]
    set position [dict get $state position]
    if {$position >= [string length $data]} {
        return -code error "$file:$line: missing pixels, the file ends after the header"
    }
    incr position

    set bytes [expr {($width + 7) / 8}]
    set need [expr {$bytes * $height}]
    set have [expr {[string length $data] - $position}]
    if {$have != $need && [string index $data $position] eq "#"} {
        return -code error "$file:$line: comment in a bad place, after the white space that ends a raw\
            header, where the raster begins"
    }
    if {$have < $need} {
        return -code error "$file:$line: missing pixels, the raw raster holds $have of the $need bytes\
            of a $width x $height image"
    }
    if {$have > $need} {
        return -code error "$file:$line: extra bytes, the raw raster holds $have bytes where a\
            $width x $height image has $need"
    }

    # Unpack each row; the bits that pad the last byte are not read
    binary scan [string range $data $position end] B* bits
    set rows {}
    for {set row 0} {$row < $height} {incr row} {
        set first [expr {$row * $bytes * 8}]
        lappend rows [split [string range $bits $first [expr {$first + $width - 1}]] {}]
    }
    return $rows
}

proc ::tewa::image::Rows {pixels width} {
    set rows {}
    for {set first 0} {$first < [llength $pixels]} {incr first $width} {
        lappend rows [lrange $pixels $first [expr {$first + $width - 1}]]
    }
    return $rows
}

# Check an image dict and return it in its canonical form
proc ::tewa::image::check {image {what image}} {
    if {[catch {dict size $image} size] || $size != 3
            || ![dict exists $image width] || ![dict exists $image height] || ![dict exists $image rows]} {
        return -code error "$what is not an image (a dict of width, height and rows)"
    }
    set width [dict get $image width]
    set height [dict get $image height]
    foreach name {width height} {
        set value [set $name]
        if {![regexp {^[0-9]+$} $value] || [scan $value %d number] != 1 || $number < 1} {
            return -code error "$what has $name '$value', not a whole number of pixels"
        }
        set $name $number
    }
    set rows [dict get $image rows]
    if {[catch {llength $rows} count]} {
        return -code error "$what has rows that are not a list"
    }
    if {$count != $height} {
        return -code error "$what has height $height but $count rows"
    }
    set clean {}
    set index 0
    foreach row $rows {
        if {[catch {llength $row} length]} {
            return -code error "$what has a row $index that is not a list"
        }
        if {$length != $width} {
            return -code error "$what has width $width but row $index holds $length pixels"
        }
        foreach pixel $row {
            if {$pixel ni {0 1}} {
                return -code error "$what has pixel '$pixel' in row $index, not 0 or 1"
            }
        }
        lappend clean [lmap pixel $row {expr {$pixel eq "1"}}]
        incr index
    }
    return [dict create width $width height $height rows $clean]
}

# Write an image as PBM, plain unless -raw is given
proc ::tewa::image::write {file image args} {
    variable writer
    variable wrap
    set raw 0
    set comment $writer
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -raw {
                set raw 1
            }
            -comment {
                if {[llength $args] == 0} {
                    return -code error "image::write: -comment needs a text"
                }
                set args [lassign $args comment]
                if {[string match *\n* $comment] || [string match *\r* $comment]} {
                    return -code error "image::write: the comment must be one line"
                }
            }
            default {
                return -code error "image::write: unknown option '$option' (-raw or -comment TEXT)"
            }
        }
    }
    set image [check $image "image for $file"]
    set width [dict get $image width]
    set height [dict get $image height]

    # Build the whole file before opening it
    set text [expr {$raw ? "P4" : "P1"}]\n
    append text [string trimright "# $comment"] \n "$width $height" \n
    if {$raw} {
        foreach row [dict get $image rows] {
            append text [binary format B* [join $row {}]]
        }
    } else {
        foreach row [dict get $image rows] {
            set digits [join $row {}]
            for {set first 0} {$first < $width} {incr first $wrap} {
                append text [string range $digits $first [expr {$first + $wrap - 1}]] \n
            }
        }
    }
    if {[catch {open $file wb} handle]} {
        return -code error "cannot write image $file: $handle"
    }
    puts -nonewline $handle $text
    close $handle
    return $file
}

# Make an image of one value
proc ::tewa::image::blank {width height {value 0}} {
    set row [lrepeat $width $value]
    return [dict create width $width height $height rows [lrepeat $height $row]]
}

proc ::tewa::image::complement {image} {
    set image [check $image]
    dict set image rows [lmap row [dict get $image rows] {lmap pixel $row {expr {!$pixel}}}]
    return $image
}

# Parse a marker: ROW,COL, a marker PBM of the image's size, or border
proc ::tewa::image::markers {spec image} {
    set image [check $image]
    set width [dict get $image width]
    set height [dict get $image height]
    set forms "give ROW,COL (0-based), a PBM file of the image's size, or border"

    # Mark every border pixel of the background
    if {$spec eq "border"} {
        set rows {}
        for {set row 0} {$row < $height} {incr row} {
            if {$row == 0 || $row == $height - 1} {
                lappend rows [lrepeat $width 1]
            } else {
                lappend rows [lreplace [lrepeat $width 0] 0 0 1]
                lset rows end end 1
            }
        }
        set marker [dict create width $width height $height rows $rows]
        return [dict create u [complement $image] m $marker kind holes]
    }

    # Mark one pixel
    if {[regexp {^\s*([-+]?[0-9]+)\s*,\s*([-+]?[0-9]+)\s*$} $spec -> rowText columnText]} {
        scan $rowText %d row
        scan $columnText %d column
        if {$row < 0 || $row >= $height || $column < 0 || $column >= $width} {
            return -code error "marker $row,$column lies outside the $width x $height image\
                (rows 0 to [expr {$height - 1}], columns 0 to [expr {$width - 1}])"
        }
        set marker [blank $width $height 0]
        set rows [dict get $marker rows]
        lset rows $row $column 1
        dict set marker rows $rows
        return [dict create u $image m $marker kind reconstruction]
    }

    # Take every set pixel of a marker image
    if {$spec eq {} || ![file exists $spec]} {
        if {[string match *,* $spec] || $spec eq {}} {
            return -code error "bad marker '$spec': $forms"
        }
        return -code error "bad marker '$spec': no such file; $forms"
    }
    set marker [read $spec]
    set markerWidth [dict get $marker width]
    set markerHeight [dict get $marker height]
    if {$markerWidth != $width || $markerHeight != $height} {
        return -code error "marker $spec is $markerWidth x $markerHeight, but the image is $width x $height\
            (width x height)"
    }
    return [dict create u $image m $marker kind reconstruction]
}
