# Icarus runs of the compact arrays on the images

namespace eval ::tewa {}
namespace eval ::tewa::icarus {
    variable index tests/cases/images.txt
    variable document doc/icarus.rst
    variable command "tclsh scripts/icarus.tcl"
}

# Read the image index: name, size, kind, marker and what the image exercises
proc ::tewa::icarus::index {file} {
    if {![file isfile $file]} {
        return -code error "icarus: no image index $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set rows {}
    set seen {}
    set number 0
    foreach line $lines {
        incr number
        set where "icarus: $file:$number"
        if {[string trim $line] eq {} || [string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S.*?)\s*$} $line -> name size kind marker exercises]} {
            return -code error "$where: expected 'name size kind marker what it exercises', found '$line'"
        }
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            return -code error "$where: bad image name '$name'"
        }
        if {$size ni $::tewa::arrival::sizes} {
            return -code error "$where: size '$size' is not one of the array sizes ([join $::tewa::arrival::sizes {, }])"
        }
        if {$kind ni {reconstruction holes}} {
            return -code error "$where: kind '$kind' is neither reconstruction nor holes"
        }
        if {$kind eq "holes" && $marker ne "border"} {
            return -code error "$where: a holes image takes the marker border, not '$marker'"
        }
        if {$kind eq "reconstruction" && ![regexp {^[0-9]+,[0-9]+$} $marker]} {
            return -code error "$where: a reconstruction image takes a marker ROW,COL, not '$marker'"
        }
        if {"$name $size" in $seen} {
            return -code error "$where: $name at size $size is listed twice"
        }
        lappend seen "$name $size"
        lappend rows [dict create name $name size $size kind $kind marker $marker exercises $exercises line $number]
    }
    if {[llength $rows] == 0} {
        return -code error "icarus: $file lists no image"
    }
    return $rows
}

# Count the pixels in which two maps differ
proc ::tewa::icarus::differences {first second} {
    set first [::tewa::image::check $first "the Icarus map"]
    set second [::tewa::image::check $second "the reference map"]
    foreach key {width height} {
        if {[dict get $first $key] != [dict get $second $key]} {
            return -code error "icarus: the maps are [dict get $first width] x [dict get $first height]\
                and [dict get $second width] x [dict get $second height]"
        }
    }
    set count 0
    foreach a [concat {*}[dict get $first rows]] b [concat {*}[dict get $second rows]] {
        if {$a != $b} {
            incr count
        }
    }
    return $count
}

proc ::tewa::icarus::ones {image} {
    return [llength [lsearch -all -exact [concat {*}[dict get $image rows]] 1]]
}

# Run every listed image through its array and compare it with the reference
proc ::tewa::icarus::runs {root rows work} {
    set compiled [dict create]
    set results {}
    foreach row $rows {
        set name [dict get $row name]
        set size [dict get $row size]
        set file [file join $root tests cases $name$size.pbm]
        set image [::tewa::image::read $file]
        if {[dict get $image width] != $size || [dict get $image height] != $size} {
            return -code error "icarus: $file is [dict get $image width] x [dict get $image height],\
                but the index gives size $size"
        }
        set markers [::tewa::image::markers [dict get $row marker] $image]
        if {[dict get $markers kind] ne [dict get $row kind]} {
            return -code error "icarus: marker [dict get $row marker] of $name makes a [dict get $markers kind] run,\
                but the index says [dict get $row kind]"
        }
        if {![dict exists $compiled $size]} {
            puts "icarus: compiling acla_array$size"
            flush stdout
            dict set compiled $size [::tewa::arrival::compile $work $size]
        }
        set reference [::tewa::reference::iterate [dict get $markers u] [dict get $markers m]]
        set result [::tewa::arrival::simulate [dict get $compiled $size] $work \
            [dict get $markers u] [dict get $markers m] $name$size]
        set wrong [differences [dict get $result y] [dict get $reference y]]
        set last [dict get [::tewa::arrival::extremes [dict get $result arrival]] last]
        puts [format "icarus: %-12s %2d  %-14s %3d pixels, %3d sweeps, last arrival %s, %s" $name $size \
            [dict get $row kind] [ones [dict get $reference y]] [dict get $reference sweeps] \
            [expr {$last eq {} ? "none" : "[::tewa::arrival::Ns $last] ns"}] \
            [expr {$wrong ? "$wrong pixels differ" : "match"}]]
        flush stdout
        lappend results [dict merge $row [dict create pixels [ones [dict get $reference y]] \
            sweeps [dict get $reference sweeps] wrong $wrong]]
    }
    return $results
}

# The name of the test case that stands for one run
proc ::tewa::icarus::case {name size} {
    return arrays-icarus-$name-$size
}

# Write the results page
proc ::tewa::icarus::document {results} {
    variable index
    variable command
    set header {image size kind pixels sweeps match}
    set table {}
    foreach result $results {
        lappend table [list [dict get $result name] [dict get $result size] [dict get $result kind] \
            [dict get $result pixels] [dict get $result sweeps] \
            [expr {[dict get $result wrong] ? "no, [dict get $result wrong] pixels differ" : "yes"}]]
    }
    set widths {}
    foreach column [lsearch -all $header *] {
        set width [string length [lindex $header $column]]
        foreach line $table {
            set width [expr {max($width, [string length [lindex $line $column]])}]
        }
        lappend widths $width
    }
    set rule [join [lmap width $widths {string repeat = $width}] { }]
    set rows [list $rule [Line $header $widths] $rule]
    foreach line $table {
        lappend rows [Line $line $widths]
    }
    lappend rows $rule

    set misses [lmap result $results {expr {[dict get $result wrong] ? $result : [continue]}}]
    set total [llength $results]
    if {[llength $misses] == 0} {
        set verdict "All $total runs give the reference's map."
    } else {
        set verdict "[llength $misses] of $total runs differ from the reference:\
            [join [lmap result $misses {string cat [dict get $result name] " at " [dict get $result size]}] {, }].\
            The test case of each, arrays-icarus-NAME-SIZE, fails in the unit tests as well."
    }
    set text [list \
        ".. Generated by scripts/icarus.tcl from $index; do not edit" \
        {} \
        "Icarus runs of the compact arrays" \
        "=================================" \
        {} \
        "Every image of the image index runs through acla_array8 or acla_array16 in Icarus, with the" \
        "Verilog model of acla_dyn_x1 and its specify delays. Each run starts with a precharge, applies U" \
        "and M together and waits for the longest path that the array can hold. The final Y map is then" \
        "compared with the reference iteration of equation (1). The pixels column counts the pixels that" \
        "the reference sets, and sweeps is the number of sweeps it takes to settle." \
        {} \
        "$verdict To write this page again, run \`\`$command\`\`." \
        {} \
        {*}$rows]
    return [join $text \n]\n
}

proc ::tewa::icarus::Line {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format %-${width}s $cell]
    }
    return [string trimright [join $parts { }]]
}

proc ::tewa::icarus::main {root} {
    variable index
    variable document
    set started [clock milliseconds]
    cd $root
    set rows [index [file join $root $index]]
    set work [::tewa::run_folder icarus]
    set results [runs $root $rows $work]

    # Write the page, keeping an unchanged one as it is
    set fresh [file join $work icarus.rst]
    set handle [open $fresh w]
    puts -nonewline $handle [document $results]
    close $handle
    ::tewa::publish $fresh [file join $root $document]
    file delete -force $work

    set misses [misses $results]
    foreach line $misses {
        puts $line
    }
    puts "icarus: [llength $results] runs, [llength $misses] differ from the reference,\
        [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

# Name each miss as a test case row of the pending list
proc ::tewa::icarus::misses {results} {
    set lines {}
    foreach result $results {
        if {[dict get $result wrong]} {
            set name [dict get $result name]
            set size [dict get $result size]
            lappend lines [format "tests:%-40s the Icarus map of %s at %d x %d differs from the reference in %d pixels" \
                [case $name $size] $name $size $size [dict get $result wrong]]
        }
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set ::tewa::root [file dirname [file dirname [file normalize [info script]]]]
    foreach part {common image reference wave} {
        source [file join $::tewa::root tcl $part.tcl]
    }
    if {[catch {::tewa::icarus::main $::tewa::root} message]} {
        puts stderr $message
        exit 1
    }
}
