# Reference iteration of equation (1)

namespace eval ::tewa::reference {
    variable usage "usage: tewa reference -image FILE -marker ROW,COL|FILE|border -out FILE.pbm"
}

# Iterate y = u & (m | y | yN | yE | yW | yS) from y = 0 until it settles. Every
# sweep reads the previous map only. The marker and the pixel's own state are in
# the equation because the cell holds its state in x and cannot fire with u = 0;
# the paper's form oscillates and lets a marker on u = 0 seed its neighbours.
proc ::tewa::reference::iterate {u m {limit {}}} {
    set u [::tewa::image::check $u "u"]
    set m [::tewa::image::check $m "m"]
    set width [dict get $u width]
    set height [dict get $u height]
    if {[dict get $m width] != $width || [dict get $m height] != $height} {
        return -code error "m is [dict get $m width] x [dict get $m height], but u is $width x $height\
            (width x height)"
    }
    if {$limit eq {}} {
        set limit [expr {$width * $height + 1}]
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        return -code error "bad sweep limit '$limit' (a whole number of at least 1)"
    }

    # Flatten the maps and list each pixel's neighbours, zeros outside
    set uFlat [concat {*}[dict get $u rows]]
    set mFlat [concat {*}[dict get $m rows]]
    set neighbours {}
    for {set row 0} {$row < $height} {incr row} {
        for {set column 0} {$column < $width} {incr column} {
            set near {}
            foreach {dRow dColumn} {-1 0 0 1 0 -1 1 0} {
                set r [expr {$row + $dRow}]
                set c [expr {$column + $dColumn}]
                if {$r >= 0 && $r < $height && $c >= 0 && $c < $width} {
                    lappend near [expr {$r * $width + $c}]
                }
            }
            lappend neighbours $near
        }
    }

    # Sweep until a sweep changes nothing
    set y [lrepeat [expr {$width * $height}] 0]
    for {set sweep 1} {$sweep <= $limit} {incr sweep} {
        set next {}
        foreach up $uFlat mark $mFlat own $y near $neighbours {
            set value 0
            if {$up} {
                if {$mark || $own} {
                    set value 1
                } else {
                    foreach index $near {
                        if {[lindex $y $index]} {
                            set value 1
                            break
                        }
                    }
                }
            }
            lappend next $value
        }
        if {$next eq $y} {
            set rows {}
            for {set first 0} {$first < [llength $y]} {incr first $width} {
                lappend rows [lrange $y $first [expr {$first + $width - 1}]]
            }
            return [dict create y [dict create width $width height $height rows $rows] sweeps $sweep]
        }
        set y $next
    }
    return -code error "the reference did not settle within $limit sweeps on a $width x $height image"
}

# Write the final y map, and for hole filling the filled image as well
proc ::tewa::reference::run {args} {
    variable usage
    set options [::tewa::options $usage {-image {} -marker {} -out {}} $args]
    foreach key {-image -marker -out} {
        if {[dict get $options $key] eq {}} {
            return -code error "$key is missing; $usage"
        }
    }
    set out [dict get $options -out]
    if {[file extension $out] ne ".pbm"} {
        return -code error "-out $out must name a .pbm file; $usage"
    }
    set out [file normalize $out]
    if {[file isdirectory $out]} {
        return -code error "-out $out is a folder; $usage"
    }

    # Read and check every input before anything is written
    set image [::tewa::image::read [dict get $options -image]]
    set markers [::tewa::image::markers [dict get $options -marker] $image]
    set result [iterate [dict get $markers u] [dict get $markers m]]
    set sweeps [dict get $result sweeps]
    set kind [dict get $markers kind]

    # Write into a run folder, then publish
    set folder [::tewa::run_folder reference]
    set comment "Written by tewa reference, y map of [file tail [dict get $options -image]]\
        ($kind, marker [dict get $options -marker], $sweeps sweeps)"
    ::tewa::image::write [file join $folder y.pbm] [dict get $result y] -comment $comment
    if {$kind eq "holes"} {
        set filled [file rootname $out].filled.pbm
        set comment "Written by tewa reference, [file tail [dict get $options -image]] with its holes filled"
        ::tewa::image::write [file join $folder filled.pbm] [::tewa::image::complement [dict get $result y]] \
            -comment $comment
    }
    ::tewa::publish [file join $folder y.pbm] $out
    if {$kind eq "holes"} {
        ::tewa::publish [file join $folder filled.pbm] $filled
    }
    file delete -force $folder
    ::tewa::say "reference settled after $sweeps sweeps, the last of which changed nothing\
        ($kind, [dict get $image width] x [dict get $image height])"
    return $sweeps
}
