# Diffusion areas of the dynamic nodes

namespace eval ::tewa::areas {
    # The kit's extraction takes MOS sources and drains from these types (the
    # contacts hold the diffusion under them), and gives them no resistance class,
    # so the node records of a .ext file carry no diffusion area
    variable kinds {
        ndiff n ndiffc n hvndiff n hvndiffc n
        pdiff p pdiffc p hvpdiff p hvpdiffc p
    }

    # Active types that a node reaches as a gate
    variable gates {poly polycont nmos pmos hvnmos hvpmos}

    variable models {^sg13_(?:lv|hv)_([np])mos$}
}

# Convert a SPICE number with a scale suffix
proc ::tewa::areas::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $text -> value suffix]} {
        return -code error "areas: '$text' is not a SPICE number"
    }
    if {$suffix eq {}} {
        return $value
    }
    return [expr {$value * [dict get $scales $suffix]}]
}

proc ::tewa::areas::lines {file what} {
    if {![file readable $file]} {
        return -code error "areas: cannot read the $what [::tewa::shown $file]"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

proc ::tewa::areas::fail {file number problem line} {
    return -code error "areas: [::tewa::shown $file]:$number: $problem (line '$line')"
}

# Measure each node's n and p diffusion inside Magic, with the cell loaded; um2 by node
proc ::tewa::areas::measure {cell folder netlist nodes} {
    set work [file join $folder areas]
    file mkdir $work
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        return -code error "areas: Magic has no cell $cell loaded"
    }
    load $cell -silent

    # Extract the cell with Magic's own extractor
    set file [file join $work $cell.ext]
    extract path $work
    set failed [catch {extract all} message]
    extract path none
    if {$failed || ![file exists $file]} {
        return -code error "areas: Magic wrote no [::tewa::shown $file] ($message)"
    }
    set layout [extraction $file]
    set names [match $layout [circuit $netlist] $nodes $file $netlist]

    # Find the um in a lambda; .ext lengths are lscale centimicrons an internal unit
    set pdk $::tewa::pdk
    set types [types [file join [::tewa::pdk_root] $pdk libs.tech magic $pdk.tech]]
    lassign [tech lambda] lambda internal
    set unit [expr {[dict get $layout lscale] * 0.01 * $internal / $lambda}]

    # Select each node's net from its record and save it
    set result [dict create]
    set index 0
    foreach node $nodes {
        lassign [dict get $layout records [dict get $names $node]] x y type
        set saved [file join $work node[incr index]]
        select clear
        box values ${x}i ${y}i [expr {$x + 1}]i [expr {$y + 1}]i
        select net $type
        select save $saved
        select clear
        dict set result $node [net_area $saved.mag $types $unit $node]
    }
    return $result
}

# Split a .ext line into fields, keeping the quotes of names
proc ::tewa::areas::fields {line} {
    if {![regexp {^\s*(?:(?:"[^"]*"|[^\s"]+)\s*)*$} $line]} {
        return -code error "an unbalanced quote"
    }
    return [regexp -all -inline {"[^"]*"|[^\s"]+} $line]
}

proc ::tewa::areas::name {field} {
    if {![regexp {^"([^"]+)"$} $field -> name]} {
        return -code error "'$field' is not a quoted name"
    }
    return $name
}

proc ::tewa::areas::integers {values} {
    foreach value $values {
        if {![string is integer -strict $value]} {
            return -code error "'$value' is not an integer"
        }
    }
}

# Read a flat cell's .ext file: its scale, ports, node records and MOS devices
proc ::tewa::areas::extraction {file} {
    variable models
    set lines [lines $file "layout extraction"]
    set lscale {}
    set classes unread
    set ports {}
    set records [dict create]
    set equivalent {}
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {[catch {extraction_line $line $models $classes $lscale} parsed]} {
            fail $file $number $parsed $line
        }
        lassign $parsed keyword value
        switch -- $keyword {
            scale { set lscale $value }
            resistclasses { set classes $value }
            port { lappend ports [list $value $number $line] }
            node { dict set records [lindex $value 0] [list {*}[lrange $value 1 end] $number] }
            equiv { lappend equivalent [list {*}$value $number $line] }
            device { lappend devices [list {*}$value $number $line] }
        }
    }
    if {$lscale eq {}} {
        return -code error "areas: [::tewa::shown $file] has no scale line"
    }

    # Name every net by the record that holds it
    set aliases [dict create]
    foreach item $equivalent {
        lassign $item first second number line
        if {[dict exists $records $first]} {
            dict set aliases $second $first
        } elseif {[dict exists $records $second]} {
            dict set aliases $first $second
        } else {
            fail $file $number "neither net has a node record" $line
        }
    }
    set resolve {{aliases name} {
        if {[dict exists $aliases $name]} {
            return [dict get $aliases $name]
        }
        return $name
    }}
    set named {}
    foreach item $ports {
        lassign $item port number line
        set port [apply $resolve $aliases $port]
        if {![dict exists $records $port]} {
            fail $file $number "port $port has no node record" $line
        }
        lappend named $port
    }
    set circuit {}
    foreach item $devices {
        lassign $item model width length gate pair bulk number line
        set nets [lmap net [list $gate {*}$pair $bulk] {apply $resolve $aliases $net}]
        foreach net $nets {
            if {![dict exists $records $net]} {
                fail $file $number "net $net has no node record" $line
            }
        }
        set key [list [string tolower $model] [expr {round($width * $lscale * 10)}] [expr {round($length * $lscale * 10)}]]
        lappend circuit [list $key [lindex $nets 0] [lrange $nets 1 2] [lindex $nets 3]]
    }
    if {[llength $circuit] == 0} {
        return -code error "areas: no sg13 MOS device in [::tewa::shown $file]"
    }
    return [dict create lscale $lscale ports $named records $records devices $circuit]
}

# Read one .ext line; gives {keyword value}, an empty keyword for a line that adds nothing
proc ::tewa::areas::extraction_line {line models classes lscale} {
    set fields [fields $line]
    set keyword [lindex $fields 0]
    set rest [lrange $fields 1 end]
    switch -- $keyword {
        timestamp - version - tech - style {
            if {[llength $rest] != 1} {
                return -code error "a $keyword line with other than one value"
            }
            return {}
        }
        parameters {
            if {[llength $rest] < 1} {
                return -code error "a parameters line with no device"
            }
            return {}
        }
        scale {
            if {[llength $rest] != 3 || ![string is double -strict [lindex $rest 2]] || [lindex $rest 2] <= 0} {
                return -code error "a scale line that is not 'scale R C L' with L above zero"
            }
            return [list scale [lindex $rest 2]]
        }
        resistclasses {
            foreach value $rest {
                if {![string is double -strict $value]} {
                    return -code error "a resistance class '$value' that is not a number"
                }
            }
            return [list resistclasses $rest]
        }
        port {
            if {[llength $rest] != 7} {
                return -code error "a port line that is not 'port NAME INDEX X1 Y1 X2 Y2 TYPE'"
            }
            integers [lrange $rest 1 5]
            return [list port [name [lindex $rest 0]]]
        }
        node - substrate {
            if {$classes eq "unread"} {
                return -code error "a $keyword record before the resistclasses line"
            }
            if {[llength $rest] != 6 + 2 * [llength $classes]} {
                return -code error "a $keyword record that is not NAME R C X Y TYPE with an area and a perimeter\
                    for each of the [llength $classes] resistance classes"
            }
            integers [lrange $rest 3 4]
            foreach value [list {*}[lrange $rest 1 2] {*}[lrange $rest 6 end]] {
                if {![string is double -strict $value]} {
                    return -code error "'$value' is not a number"
                }
            }
            return [list node [list [name [lindex $rest 0]] {*}[lrange $rest 3 5]]]
        }
        equiv {
            if {[llength $rest] != 2} {
                return -code error "an equiv line that is not 'equiv NAME NAME'"
            }
            return [list equiv [list [name [lindex $rest 0]] [name [lindex $rest 1]]]]
        }
        cap {
            if {[llength $rest] != 3 || ![string is double -strict [lindex $rest 2]]} {
                return -code error "a cap line that is not 'cap NAME NAME VALUE'"
            }
            name [lindex $rest 0]
            name [lindex $rest 1]
            return {}
        }
        device {
            return [list device [extraction_device $rest $models $lscale]]
        }
        use - merge {
            return -code error "a subcell, and the area report reads flat cells only"
        }
    }
    return -code error "a line of no kind that the area report reads"
}

# Read a device record: {model width length gate {terminal terminal} substrate}
proc ::tewa::areas::extraction_device {fields models lscale} {
    if {$lscale eq {}} {
        return -code error "a device before the scale line"
    }
    lassign $fields class model
    if {$class ne "msubckt" || ![regexp $models $model]} {
        return -code error "a device '$class $model', which the area report does not read"
    }
    integers [lrange $fields 2 5]
    set rest [lrange $fields 6 end]
    set values [dict create]
    while {[regexp {^(\w+)=(\S+)$} [lindex $rest 0] -> key value]} {
        dict set values $key $value
        set rest [lrange $rest 1 end]
    }
    foreach key {w l} {
        if {![dict exists $values $key] || ![string is integer -strict [dict get $values $key]]} {
            return -code error "a device with no whole $key"
        }
    }
    if {[llength $rest] != 10} {
        return -code error "a MOS device that is not a substrate, a gate and two terminals, each a name, a length and attributes"
    }
    set nets [list [name [lindex $rest 0]]]
    foreach {net length attributes} [lrange $rest 1 end] {
        integers [list $length]
        lappend nets [name $net]
    }
    lassign $nets bulk gate first second
    return [list $model [dict get $values w] [dict get $values l] $gate [list $first $second] $bulk]
}

# Read the MOS devices and ports of an extracted netlist
proc ::tewa::areas::circuit {file} {
    variable models
    set lines [lines $file "extracted netlist"]

    # Join continuation lines to the line they continue, keeping its number
    set statements {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                fail $file $number "a continuation line with no line before it" $line
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }

    set ports {}
    set devices {}
    foreach statement $statements {
        lassign $statement number line
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[catch {circuit_line $line $models} parsed]} {
            fail $file $number $parsed $line
        }
        lassign $parsed kind value
        if {$kind eq "subckt"} {
            if {$ports ne {}} {
                fail $file $number "a second .subckt line" $line
            }
            set ports $value
        } elseif {$kind eq "device"} {
            lappend devices $value
        }
    }
    if {$ports eq {}} {
        return -code error "areas: [::tewa::shown $file] has no .subckt line"
    }
    if {[llength $devices] == 0} {
        return -code error "areas: no sg13 MOS device in [::tewa::shown $file]"
    }
    return [dict create ports $ports devices $devices]
}

# Read one netlist line; a MOS device gives {device {key gate pair bulk}}
proc ::tewa::areas::circuit_line {line models} {
    set first [string tolower [string index $line 0]]
    if {$first eq "."} {
        if {[regexp -nocase {^\.subckt\s+\S+((?:\s+\S+)+)$} $line -> ports]} {
            return [list subckt [string trim $ports]]
        }
        if {![regexp -nocase {^\.(ends|end)(\s|$)} $line]} {
            return -code error "a control line that an extracted cell does not hold"
        }
        return {}
    }
    if {$first eq "c"} {
        if {![regexp {^\S+\s+\S+\s+\S+\s+(\S+)$} $line -> value]} {
            return -code error "a capacitor line that is not NAME NODE NODE VALUE"
        }
        if {[catch {number $value}]} {
            return -code error "a value '$value' that is not a SPICE number"
        }
        return {}
    }
    if {$first eq "r"} {
        return -code error "a resistor, which splits a net; the area report reads netlists extracted without resistance"
    }
    if {$first ne "x"} {
        return -code error "a line of no kind that the area report reads"
    }
    if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\S+)*)$} $line -> drain gate source bulk model parameters]} {
        return -code error "a device line with fewer than four terminals and a model"
    }
    if {![regexp -nocase $models $model]} {
        return -code error "a device of model '$model', which the area report does not know"
    }
    set values [dict create]
    foreach item $parameters {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $item -> key value]} {
            return -code error "a parameter '$item' that is not NAME=VALUE"
        }
        if {[catch {number $value} parsed]} {
            return -code error "parameter $key has a value '$value' that is not a SPICE number"
        }
        dict set values [string tolower $key] $parsed
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            return -code error "a device with no $key"
        }
    }
    set key [list [string tolower $model] [expr {round([dict get $values w] * 1e9)}] [expr {round([dict get $values l] * 1e9)}]]
    return [list device [list $key $gate [list $drain $source] $bulk]]
}

# Find each node of the netlist in the layout extraction. Both circuits start with
# their ports named and every other net alike, and each round splits the nets by
# the devices around them until no class splits further. A node must end in a class
# of its own on both sides, and the two circuits must end with the same classes.
proc ::tewa::areas::match {layout drawn nodes layoutFile netlistFile} {
    set layoutShown [::tewa::shown $layoutFile]
    set netlistShown [::tewa::shown $netlistFile]
    set sides [list $layout $drawn]

    # Name the ports and nothing else
    foreach side {0 1} {
        set ports [lmap port [dict get [lindex $sides $side] ports] {string tolower $port}]
        set colors($side) [dict create]
        foreach device [dict get [lindex $sides $side] devices] {
            lassign $device key gate pair bulk
            foreach net [list $gate {*}$pair $bulk] {
                set lower [string tolower $net]
                dict set colors($side) $net [expr {$lower in $ports ? "port $lower" : "net"}]
            }
        }
    }

    # Split the classes by the devices on each net
    set count 0
    while 1 {
        set signatures {}
        foreach side {0 1} {
            set around($side) {}
            set incidences [dict create]
            foreach device [dict get [lindex $sides $side] devices] {
                lassign $device key gate pair bulk
                set colored [list $key [dict get $colors($side) $gate] \
                    [lsort [lmap net $pair {dict get $colors($side) $net}]] [dict get $colors($side) $bulk]]
                lappend around($side) $colored
                dict lappend incidences $gate [list gate $colored]
                foreach net $pair {
                    dict lappend incidences $net [list channel $colored]
                }
                dict lappend incidences $bulk [list bulk $colored]
            }
            set signature($side) [dict create]
            dict for {net color} $colors($side) {
                dict set signature($side) $net [list $color [lsort [dict get $incidences $net]]]
            }
            lappend signatures {*}[dict values $signature($side)]
        }
        set table [lsort -unique $signatures]
        foreach side {0 1} {
            dict for {net text} $signature($side) {
                dict set colors($side) $net [lsearch -exact -sorted $table $text]
            }
        }
        if {[llength $table] == $count} {
            break
        }
        set count [llength $table]
    }

    # Take each node's class from the netlist and find it in the layout
    set result [dict create]
    foreach node $nodes {
        set found [lsearch -all -inline -exact -nocase [dict keys $colors(1)] $node]
        if {[llength $found] == 0} {
            return -code error "areas: node $node is on no MOS device of $netlistShown"
        }
        if {[llength $found] > 1} {
            return -code error "areas: node $node names nets [join $found {, }] of $netlistShown, which differ only in case"
        }
        set color [dict get $colors(1) [lindex $found 0]]
        set twins [dict keys [dict filter $colors(1) script {net value} {expr {$value == $color}}]]
        set candidates [dict keys [dict filter $colors(0) script {net value} {expr {$value == $color}}]]
        if {[llength $candidates] == 0} {
            return -code error "areas: $layoutShown has no net that matches node $node of $netlistShown"
        }
        if {[llength $candidates] > 1 || [llength $twins] > 1} {
            return -code error "areas: nets [join [lsort $candidates] {, }] of $layoutShown all match node $node\
                of $netlistShown (with [join [lsort $twins] {, }]), so its diffusion cannot be told apart"
        }
        dict set result $node [lindex $candidates 0]
    }
    if {[lsort [dict values $colors(0)]] ne [lsort [dict values $colors(1)]] || [lsort $around(0)] ne [lsort $around(1)]} {
        return -code error "areas: the devices of $layoutShown do not match those of $netlistShown net for net"
    }
    return $result
}

# Plane and full name of every type and alias of a Magic technology
proc ::tewa::areas::types {tech} {
    variable kinds
    variable gates
    set types [dict create]
    set inside 0
    foreach line [lines $tech "Magic technology"] {
        set line [string trim $line]
        if {$line eq "types"} {
            set inside 1
        } elseif {$inside && $line eq "end"} {
            break
        } elseif {$inside && [regexp {^-?(\S+)\s+(\S+)$} $line -> plane names]} {
            set names [split $names ,]
            foreach name $names {
                dict set types $name [list [lindex $names 0] $plane]
            }
        }
    }
    foreach name [list {*}[dict keys $kinds] {*}$gates] {
        if {![dict exists $types $name]} {
            return -code error "areas: the Magic technology [::tewa::shown $tech] has no type $name"
        }
    }
    return $types
}

# Sum the n and p diffusion of one node's net, saved by Magic from a selection, in um2
proc ::tewa::areas::net_area {file types unit node} {
    variable kinds
    variable gates
    set sums [dict create n 0 p 0]
    set scale 1.0
    set section header
    set number 0
    foreach line [lines $file "net of node $node"] {
        incr number
        if {$number == 1} {
            if {$line ne "magic"} {
                fail $file $number "the first line must be 'magic'" $line
            }
            continue
        }
        if {[string trim $line] eq {}} {
            continue
        }
        if {$section eq "end"} {
            fail $file $number "a line after << end >>" $line
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$name in {labels properties end}} {
                set section $name
            } elseif {$name eq "checkpaint"} {
                set section skip
            } elseif {![dict exists $types $name]} {
                fail $file $number "layer '$name' is not a type of the technology" $line
            } else {
                lassign [dict get $types $name] full plane
                if {[dict exists $kinds $full]} {
                    set section [dict get $kinds $full]
                } elseif {$plane ne "active" || $full in $gates} {
                    set section skip
                } else {
                    fail $file $number "layer '$name' on node $node is active area that is neither\
                        MOS source and drain nor gate, so it is neither n nor p diffusion" $line
                }
            }
            continue
        }
        switch -- $section {
            header {
                if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator] && $numerator > 0 && $denominator > 0} {
                    set scale [expr {double($numerator) / $denominator}]
                } elseif {![regexp {^tech \S+$} $line] && ![regexp {^timestamp -?\d+$} $line]} {
                    fail $file $number "a header line that is not tech, timestamp or magscale" $line
                }
            }
            n - p - skip {
                if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2] || $x1 >= $x2 || $y1 >= $y2} {
                    fail $file $number "a line in a layer section that is not 'rect X1 Y1 X2 Y2' of a box with an area" $line
                }
                if {$section ne "skip"} {
                    dict incr sums $section [expr {($x2 - $x1) * ($y2 - $y1)}]
                }
            }
            labels {
                if {![regexp {^(rlabel|flabel|port) } $line]} {
                    fail $file $number "a line in << labels >> that is no rlabel, flabel or port line" $line
                }
            }
            properties {
                if {![regexp {^string \S+} $line]} {
                    fail $file $number "a line in << properties >> that is not 'string KEY VALUE'" $line
                }
            }
        }
    }
    if {$section ne "end"} {
        return -code error "areas: [::tewa::shown $file] does not end with << end >>"
    }
    if {[dict get $sums n] == 0 && [dict get $sums p] == 0} {
        return -code error "areas: node $node has no n or p diffusion in [::tewa::shown $file]"
    }
    set factor [expr {($scale * $unit) ** 2}]
    return [dict create n [expr {[dict get $sums n] * $factor}] p [expr {[dict get $sums p] * $factor}]]
}

# Write the table that doc/spec.rst includes, from every cell's report
proc ::tewa::areas::document {reports file} {
    set lines [list ".. Generated by tewa build from the cell layouts; do not edit." "" \
        ".. list-table:: Diffusion areas of the dynamic nodes (um2)" \
        "   :header-rows: 1" "" \
        "   * - Cell" "     - Node" "     - n diffusion" "     - p diffusion"]
    foreach report [lsort -command {apply {{a b} {string compare [file tail $a] [file tail $b]}}} $reports] {
        set handle [open $report]
        set rows [split [string trim [read $handle]] \n]
        close $handle
        foreach row $rows {
            if {[llength $row] != 4 || ![string is double -strict [lindex $row 2]] || ![string is double -strict [lindex $row 3]]} {
                return -code error "areas: bad line '$row' in $report"
            }
            lassign $row cell node n p
            lappend lines "   * - $cell" "     - $node" "     - [format %.4f $n]" "     - [format %.4f $p]"
        }
    }
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
}
