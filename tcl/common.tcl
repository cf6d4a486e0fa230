# Shared helpers

namespace eval ::tewa {
    variable pdk ihp-sg13g2
}

proc ::tewa::path {args} {
    variable root
    return [file join $root {*}$args]
}

# Show a path from the project root when it lies inside it
proc ::tewa::shown {file} {
    variable root
    set file [file normalize $file]
    set base [file normalize $root]
    if {[string first $base/ $file] == 0} {
        return [string range $file [string length $base/] end]
    }
    return $file
}

# Find the kit, or say what PDK_ROOT must hold
proc ::tewa::pdk_root {} {
    variable pdk
    if {![info exists ::env(PDK_ROOT)] || [string trim $::env(PDK_ROOT)] eq {}} {
        return -code error "PDK_ROOT is not set; it must name the folder that holds the $pdk kit\
            (PDK_ROOT/$pdk/libs.tech); set it in the environment that starts Magic"
    }
    set kit [file join $::env(PDK_ROOT) $pdk libs.tech]
    if {![file isdirectory $kit]} {
        return -code error "PDK_ROOT is $::env(PDK_ROOT), which holds no $pdk kit ($kit is missing)"
    }
    return $::env(PDK_ROOT)
}

proc ::tewa::say {text} {
    puts stdout "tewa: $text"
    flush stdout
}

# Read -key value options over their defaults
proc ::tewa::options {usage defaults arguments} {
    if {[llength $arguments] % 2} {
        return -code error $usage
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            return -code error "unknown option '$key'; $usage"
        }
        dict set options $key $value
    }
    return $options
}

# Check a cell name against the drawn cells
proc ::tewa::cell_check {cell} {
    if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
        return -code error "bad cell name '$cell'"
    }
    if {![file exists [path cells $cell $cell.mag]]} {
        set known [lsort [lmap folder [glob -nocomplain -directory [path cells] -type d *] {file tail $folder}]]
        return -code error "unknown cell '$cell' (no cells/$cell/$cell.mag; drawn cells: [join $known {, }])"
    }
}

# Read the corner table of the specification
proc ::tewa::corners {{file {}}} {
    if {$file eq {}} {
        set file [path signoff tewa.limits.toml]
    }
    if {![file readable $file]} {
        return -code error "cannot read the specification's corners from $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle

    set corners [dict create]
    set inside 0
    set current {}
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                if {![dict exists $current name]} {
                    return -code error "$file: a corner before line $number has no name"
                }
                dict set corners [dict get $current name] $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            return -code error "$file:$number: cannot parse corner line '$line'"
        }
        dict set current $key [string trim $value \"]
    }
    dict for {name corner} $corners {
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                return -code error "$file: corner $name has no $key"
            }
        }
    }
    if {[dict size $corners] == 0} {
        return -code error "$file: no corner found"
    }
    return $corners
}

proc ::tewa::corner {name} {
    set corners [corners]
    if {![dict exists $corners $name]} {
        return -code error "unknown corner '$name' (the specification has [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# Make a fresh run folder under build/run
proc ::tewa::run_folder {tag} {
    set base [path build run]
    file mkdir $base

    # Remove earlier folders of this tag, so only the newest failed one stays; a folder
    # whose process still runs is kept, because that process is still using it
    foreach folder [glob -nocomplain -directory $base -type d $tag-*] {
        if {![regexp {^(\d+)-\d+$} [string range [file tail $folder] [string length $tag-] end] -> owner]} {
            continue
        }
        if {$owner == [pid] || ![file exists /proc/$owner]} {
            file delete -force $folder
        }
    }

    variable runs
    set stamp [pid]-[incr runs]
    set folder [file join $base $tag-$stamp]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Milliseconds since the epoch; Magic's interpreter has no clock command
proc ::tewa::now_ms {} {
    if {[llength [info commands ::clock]]} {
        return [clock milliseconds]
    }
    return [exec date +%s%3N]
}

# Move a finished result into place
proc ::tewa::publish {source destination} {
    if {![file exists $source]} {
        return -code error "expected result $source was not written"
    }
    file mkdir [file dirname $destination]

    # Keep an equal file as it is, so that make sees no change
    if {[file isfile $destination] && [file size $source] == [file size $destination]
            && [Content $source] eq [Content $destination]} {
        file delete $source
        say "kept [shown $destination] (unchanged)"
        return
    }
    file rename -force $source $destination
    say "wrote [shown $destination]"
}

# Move the views of a run folder into place once every one exists, then drop the folder;
# VIEWS pairs a file of the folder with its destination
proc ::tewa::publish_views {folder views command} {
    foreach {source destination} $views {
        if {![file exists [file join $folder $source]]} {
            return -code error "$command wrote no $source in [shown $folder]"
        }
    }
    foreach {source destination} $views {
        publish [file join $folder $source] $destination
    }
    file delete -force $folder
}

# Run a gnuplot SCRIPT in its own folder and check that it wrote PNG; PREFIX starts each
# error message
proc ::tewa::gnuplot {script png {prefix {}}} {
    set here [pwd]
    cd [file dirname $script]
    set status [catch {exec gnuplot [file tail $script] 2>@1} message]
    cd $here
    if {$status} {
        return -code error "${prefix}gnuplot failed on [shown $script]: $message"
    }
    if {![file isfile $png]} {
        return -code error "${prefix}gnuplot wrote no [shown $png]"
    }
}

proc ::tewa::Content {file} {
    set handle [open $file rb]
    set data [read $handle]
    close $handle
    return $data
}

# Run a program and fail with its output on a non-zero exit
proc ::tewa::run_program {log args} {
    set status [catch {exec {*}$args >& $log} message options]
    if {$status} {
        set tail [tail_of $log 20]
        return -code error "[file tail [lindex $args 0]] failed (log [shown $log]):\n$tail"
    }
}

proc ::tewa::tail_of {file count} {
    if {![file exists $file]} {
        return "(no log)"
    }
    set handle [open $file]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}
