# Cell frame measurement tests

package require tcltest
namespace import ::tcltest::*

# Print each test name as it starts and ends
configure -verbose [lsort -unique [concat [verbose] start pass]]

# Make a scratch folder outside the work tree
set frameHandle [file tempfile frameAnchor frame]
close $frameHandle
set frameScratch ${frameAnchor}_cases
file mkdir $frameScratch

# Run frame.py and return its exit status and output
proc frameRun {args} {
    set status 0
    if {[catch {exec $::env(PYTHON_EXE) scripts/frame.py {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Split the report rows into a dict keyed by cell|layer|band|figure
proc frameRows {output} {
    set rows [dict create]
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+(?: \S+)*} $line]
        if {[llength $fields] == 7} {
            dict set rows [join [lrange $fields 0 3] |] [lrange $fields 4 6]
        }
    }
    return $rows
}

# List the layer|band|figure of every failing row
proc frameFailing {output} {
    set failing {}
    dict for {key row} [frameRows $output] {
        if {[string match FAIL* [lindex $row 2]]} {
            lappend failing [join [lrange [split $key |] 1 end] |]
        }
    }
    return $failing
}

# Check one layout in cell mode and give the status and failing rows
proc frameCase {name} {
    lassign [frameRun cell [file join $::frameScratch $name.gds]] status output
    return [list $status [frameFailing $output]]
}

# Write a copy of the specification with one change
proc frameSpec {name change} {
    set handle [open doc/spec.rst]
    set original [read $handle]
    close $handle
    set text [apply [list text $change] $original]
    if {$text eq $original} {
        error "spec variant $name changed nothing"
    }
    set path [file join $::frameScratch $name.rst]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Drop the lines of the list-table directive, or of the rows of one layer
proc dropTable {text} {
    set kept {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match ".. list-table::*" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp {^\S} $line]} {
            set inside 0
        }
        if {!$inside} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

proc dropLayerRows {text layer} {
    set kept {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s+\* - (\S+)} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {[regexp {^\S} $line]} {
            set inside 0
        }
        if {!$inside} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# Second measurement of the kit frame, taken apart from frame.py
set kitWidths {sg13g2_inv_1 1.44 sg13g2_nor2_1 1.92 sg13g2_dfrbp_1 13.92}
set secondMeasurement {
    NWell|well|y {1.75 to 4.17}
    NWell|well|x {-0.24 to w + 0.24}
    {pSD|substrate tie|y} {-0.18 to 0.18}
    {pSD|substrate tie|x} {-0.07 to w + 0.07}
    pSD|pmos|y {1.76 to 3.60}
    pSD|pmos|x {-0.07 to w + 0.07}
    {Activ|substrate tie|y} {-0.15 to 0.15}
    {Activ|substrate tie|x} {0.00 to w}
    {Activ|well tie|y} {3.63 to 3.93}
    {Activ|well tie|x} {0.00 to w}
    {Cont|substrate tie|y} {-0.08 to 0.08}
    {Cont|well tie|y} {3.70 to 3.86}
    {Metal1|ground rail|y} {-0.22 to 0.22}
    {Metal1|ground rail|x} {0.00 to w}
    {Metal1|supply rail|y} {3.56 to 4.00}
    {Metal1|supply rail|x} {0.00 to w}
    prBoundary|cell|y {0.00 to 3.78}
}

# The second measurement gave w + 0.07 for both pSD bands of sg13g2_dfrbp_1,
# but the kit layout ends them at 14.00, which is w + 0.08.
set secondDfrbp {
    NWell|well|y {1.74 to 4.17}
    pSD|pmos|y {1.66 to 3.60}
    {pSD|substrate tie|x} {-0.07 to w + 0.08}
    pSD|pmos|x {-0.07 to w + 0.08}
}

test frame-kit-1 {kit cells match the specification} -body {
    lassign [frameRun kit] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {frame: PASS}}

test frame-kit-2 {kit measurement agrees with the second measurement} -body {
    lassign [frameRun kit] status output
    set rows [frameRows $output]
    set differences {}
    dict for {cell width} $kitWidths {
        set reference $secondMeasurement
        if {$cell eq "sg13g2_dfrbp_1"} {
            set reference [dict merge $reference $secondDfrbp]
        }
        set last [expr {int(round($width / 0.48)) - 1}]
        dict set reference Cont|substrate\ tie|x "0.16 + 0.48k to 0.32 + 0.48k, k = 0 to $last"
        dict set reference Cont|well\ tie|x "0.16 + 0.48k to 0.32 + 0.48k, k = 0 to $last"
        dict set reference prBoundary|cell|x "0.00 to $width"
        dict for {figure value} $reference {
            lassign [split $figure |] layer band axis
            set key "$cell|$layer|$band|$axis range"
            if {![dict exists $rows $key]} {
                lappend differences "$key missing"
            } elseif {[lindex [dict get $rows $key] 0] ne $value} {
                lappend differences "$key [lindex [dict get $rows $key] 0] instead of $value"
            }
        }
    }
    list [dict size $rows] $differences
} -result {60 {}}

test frame-case-1 {write the test layouts} -body {
    exec $::env(PYTHON_EXE) tests/make_frame_case.py $frameScratch
    llength [glob -directory $frameScratch *.gds]
} -result 81

test frame-case-2 {unchanged inv_1 copy passes as a TEWA cell} -body {
    frameCase inv_copy
} -result {0 {}}

test frame-case-3 {unchanged nor2_1 copy passes as a TEWA cell} -body {
    frameCase nor2_copy
} -result {0 {}}

test frame-case-4 {dfrbp_1 copy fails because its own values are for the kit only} -body {
    frameCase dfrbp_copy
} -result {1 {{NWell|well|y range} {pSD|substrate tie|x range} {pSD|pmos|y range} {pSD|pmos|x range}}}

# One edge of one band moved by 0.01 um, outward and inward
set frameBands {
    nwell {NWell|well}
    psd_tie {pSD|substrate tie}
    psd_pmos {pSD|pmos}
    activ_tie {Activ|substrate tie}
    activ_well {Activ|well tie}
    rail_ground {Metal1|ground rail}
    rail_supply {Metal1|supply rail}
    boundary {prBoundary|cell}
}
dict for {band label} $frameBands {
    foreach {edge axis} {bottom y top y left x right x} {
        if {$band eq "boundary" && $edge eq "right"} {
            continue
        }
        foreach direction {out in} {
            test frame-edge-${band}_${edge}_$direction "$label $edge edge moved $direction by 0.01 um fails" \
                -body [list frameCase ${band}_${edge}_$direction] \
                -result [list 1 [list "$label|$axis range"]]
        }
    }
}

# One tie contact moved by 0.01 um, or left out
foreach {row label} {cont_tie {Cont|substrate tie} cont_well {Cont|well tie}} {
    foreach {move axis} {left x right x down y up y missing x} {
        test frame-contact-${row}_$move "$label contact $move fails" \
            -body [list frameCase ${row}_$move] \
            -result [list 1 [list "$label|$axis range"]]
    }
}

test frame-width-1 {width 0.01 um over whole sites fails} -body {
    frameCase width_out
} -result {1 {{prBoundary|cell|x range}}}

test frame-width-2 {width 0.01 um under whole sites fails} -body {
    frameCase width_in
} -result {1 {{prBoundary|cell|x range}}}

test frame-width-3 {width failure names the site width} -body {
    lassign [frameRun cell [file join $frameScratch width_out.gds]] status output
    regexp {width is not a whole number of 0\.48 um sites} $output
} -result 1

test frame-local-1 {NWell dipping 0.01 um below the band on part of the cell fails} -body {
    frameCase nwell_dip
} -result {1 {{NWell|well|y range}}}

test frame-local-2 {NWell split in two fails} -body {
    frameCase nwell_split
} -result {1 {{NWell|well|y range} {NWell|well|x range}}}

test frame-local-3 {notch of 0.01 um in the ground rail fails} -body {
    frameCase rail_notch
} -result {1 {{Metal1|ground rail|y range}}}

test frame-files-1 {one failing layout among passing ones fails} -body {
    lassign [frameRun cell [file join $frameScratch inv_copy.gds] [file join $frameScratch nwell_top_out.gds] \
        [file join $frameScratch nor2_copy.gds]] status output
    list $status [regexp {frame: FAIL, differences in nwell_top_out$} [string trim $output]]
} -result {1 1}

test frame-error-1 {missing layout is an error} -body {
    lindex [frameRun cell [file join $frameScratch absent.gds]] 0
} -result 2

test frame-error-2 {text file given as a layout is an error} -body {
    set path [file join $frameScratch garbled.gds]
    set handle [open $path w]
    puts $handle "this is not a GDS stream"
    close $handle
    lindex [frameRun cell $path] 0
} -result 2

test frame-error-3 {layout without a top cell named after the file is an error} -body {
    file copy -force [file join $frameScratch inv_copy.gds] [file join $frameScratch renamed.gds]
    lindex [frameRun cell [file join $frameScratch renamed.gds]] 0
} -result 2

test frame-error-4 {layout without pSD is an error} -body {
    lindex [frameRun cell [file join $frameScratch psd_removed.gds]] 0
} -result 2

test frame-error-5 {missing layout among good ones is an error} -body {
    lindex [frameRun cell [file join $frameScratch inv_copy.gds] [file join $frameScratch absent.gds]] 0
} -result 2

test frame-spec-1 {specification without the frame table is an error} -body {
    set spec [frameSpec no_table {dropTable $text}]
    list [lindex [frameRun --spec $spec kit] 0] \
        [lindex [frameRun --spec $spec cell [file join $frameScratch inv_copy.gds]] 0]
} -result {2 2}

test frame-spec-2 {unparsed value in the frame table is an error} -body {
    set spec [frameSpec bad_value {string map {"- -0.22 to 0.22" "- -0.22 to O.22"} $text}]
    lindex [frameRun --spec $spec cell [file join $frameScratch inv_copy.gds]] 0
} -result 2

test frame-spec-3 {stray line in the frame table is an error} -body {
    set spec [frameSpec stray_line {string map {":header-rows: 1\n" ":header-rows: 1\n  stray text\n"} $text}]
    lindex [frameRun --spec $spec cell [file join $frameScratch inv_copy.gds]] 0
} -result 2

test frame-spec-4 {frame table without the Metal1 rows is an error} -body {
    set spec [frameSpec no_metal1 {dropLayerRows $text Metal1}]
    lindex [frameRun --spec $spec cell [file join $frameScratch inv_copy.gds]] 0
} -result 2

test frame-spec-5 {missing specification is an error} -body {
    lindex [frameRun --spec [file join $frameScratch absent.rst] kit] 0
} -result 2

file delete -force $frameScratch $frameAnchor
cleanupTests
