# Liberty tables, writer and reader

namespace eval ::tewa::liberty {
    namespace export table write read arc specify_delay

    variable delayTables {cell_rise rise_transition cell_fall fall_transition}
    variable powerTables {rise_power fall_power}
}

# Check a finite decimal number
proc ::tewa::liberty::IsNumber {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs($text) < Inf}]
}

# Print a number with six significant digits
proc ::tewa::liberty::Number {value context} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite]
            || !$finite} {
        return -code error "liberty write: $context: \"$value\" is not a finite number"
    }
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# Check an index list
proc ::tewa::liberty::CheckIndex {command name values} {
    if {[llength $values] < 2} {
        return -code error "liberty $command: $name needs at least two values,\
            got [llength $values]"
    }
    set previous {}
    foreach value $values {
        if {![string is double -strict $value] || !($value >= 0 && $value < Inf)} {
            return -code error "liberty $command: $name value \"$value\" is not\
                a finite number at or above zero"
        }
        if {$previous ne "" && $value <= $previous} {
            return -code error "liberty $command: $name does not increase\
                at \"$value\""
        }
        set previous $value
    }
}

proc ::tewa::liberty::table {rows cols points {sign positive}} {
    if {$sign ni {positive signed}} {
        return -code error "liberty table: sign must be positive or signed, not \"$sign\""
    }
    set least [expr {$sign eq "signed" ? -Inf : 0}]
    CheckIndex table "row index" $rows
    CheckIndex table "column index" $cols
    if {[catch {dict size $points}]} {
        return -code error "liberty table: the points are not a dict"
    }
    set rowCount [llength $rows]
    set colCount [llength $cols]

    # Collect keys that name no grid point
    set unexpected {}
    dict for {key value} $points {
        if {![regexp {^(0|[1-9][0-9]*),(0|[1-9][0-9]*)$} $key -> row col]
                || $row >= $rowCount || $col >= $colCount} {
            lappend unexpected $key
        }
    }
    if {[llength $unexpected] > 0} {
        return -code error "liberty table: points outside the\
            ${rowCount}x$colCount grid: [join $unexpected {, }]"
    }

    # Collect missing and bad points, then report them all at once
    set missing {}
    set bad {}
    set table {}
    for {set row 0} {$row < $rowCount} {incr row} {
        set line {}
        for {set col 0} {$col < $colCount} {incr col} {
            set key $row,$col
            if {![dict exists $points $key]} {
                lappend missing $key
                continue
            }
            set value [dict get $points $key]
            if {![string is double -strict $value] || !($value >= $least && $value > -Inf && $value < Inf)} {
                lappend bad "$key = $value"
                continue
            }
            lappend line $value
        }
        lappend table $line
    }
    if {[llength $missing] > 0} {
        return -code error "liberty table: missing points [join $missing {, }]"
    }
    if {[llength $bad] > 0} {
        return -code error "liberty table: negative or non-finite points\
            [join $bad {, }]"
    }
    return $table
}

# Fetch a required key
proc ::tewa::liberty::Need {dict key context} {
    if {![dict exists $dict $key]} {
        return -code error "liberty write: $context has no $key"
    }
    return [dict get $dict $key]
}

# Reject keys that the writer does not know
proc ::tewa::liberty::CheckKeys {dict known context} {
    if {[catch {dict size $dict}]} {
        return -code error "liberty write: $context is not a dict"
    }
    foreach key [dict keys $dict] {
        if {$key ni $known} {
            return -code error "liberty write: $context has unknown key \"$key\""
        }
    }
}

# Quote a string attribute
proc ::tewa::liberty::Quote {text context} {
    if {[string first \" $text] >= 0 || [string first \n $text] >= 0} {
        return -code error "liberty write: $context: \"$text\" holds a quote or a newline"
    }
    return "\"$text\""
}

# Format an index list as Liberty wants it
proc ::tewa::liberty::IndexText {values context} {
    set out {}
    foreach value $values {
        lappend out [Number $value $context]
    }
    return "\"[join $out {, }]\""
}

# Format a two-dimensional table group
proc ::tewa::liberty::Table2 {kind template rows slews loads indent context} {
    if {[llength $rows] != [llength $slews]} {
        return -code error "liberty write: $context $kind has [llength $rows] rows,\
            expected [llength $slews]"
    }
    set lines [list "$indent$kind ($template) \{"]
    lappend lines "$indent  index_1 ([IndexText $slews $context]);"
    lappend lines "$indent  index_2 ([IndexText $loads $context]);"
    lappend lines "$indent  values ( \\"
    set count 0
    foreach row $rows {
        incr count
        if {[llength $row] != [llength $loads]} {
            return -code error "liberty write: $context $kind row $count has\
                [llength $row] values, expected [llength $loads]"
        }
        set text {}
        foreach value $row {
            lappend text [Number $value "$context $kind"]
        }
        set end [expr {$count < [llength $rows] ? ", \\" : " \\"}]
        lappend lines "$indent    \"[join $text {, }]\"$end"
    }
    lappend lines "$indent  );" "$indent\}"
    return $lines
}

# Format a one-dimensional table group
proc ::tewa::liberty::Table1 {kind template values slews indent context} {
    if {[llength $values] != [llength $slews]} {
        return -code error "liberty write: $context $kind has [llength $values]\
            values, expected [llength $slews]"
    }
    set text {}
    foreach value $values {
        lappend text [Number $value "$context $kind"]
    }
    return [list "$indent$kind ($template) \{" \
        "$indent  index_1 ([IndexText $slews $context]);" \
        "$indent  values (\"[join $text {, }]\");" \
        "$indent\}"]
}

# Check that a table read back sits on the library's own grid
proc ::tewa::liberty::CheckTableIndex {entry kind slews loads context} {
    if {![dict exists $entry index $kind]} {
        return
    }
    set expected [list $slews]
    if {[llength [dict get $entry index $kind]] == 2} {
        lappend expected $loads
    }
    foreach given [dict get $entry index $kind] wanted $expected {
        if {[llength $given] != [llength $wanted]} {
            return -code error "liberty write: $context $kind index differs from\
                the library's"
        }
        foreach a $given b $wanted {
            if {$a != $b} {
                return -code error "liberty write: $context $kind index differs\
                    from the library's"
            }
        }
    }
}

# Round a positive number down to six significant digits
proc ::tewa::liberty::FloorDigits {value} {
    if {$value <= 0} {
        return $value
    }
    set scale [expr {10.0 ** (5 - int(floor(log10($value))))}]

    # Allow a millionth of the last digit for rounding noise, so that an exact
    # crossing such as 0.144 is not printed as 0.143999
    return [expr {floor($value * $scale + 1e-6) / $scale}]
}

# Find the largest load at which an output's transitions stay within the largest slew
proc ::tewa::liberty::MaxLoad {timing slews loads context} {
    set limit [lindex $slews end]
    set result [lindex $loads end]
    foreach arc $timing {
        foreach kind {rise_transition fall_transition} {
            if {![dict exists $arc $kind]} {
                continue
            }
            set row [lindex [dict get $arc $kind] end]
            if {[lindex $row 0] > $limit} {
                return -code error "liberty write: $context arc from\
                    [dict get $arc related_pin] $kind is [lindex $row 0] at the\
                    least load, above max_transition $limit"
            }

            # Take the first crossing, so that every smaller load is within the limit
            set crossing [lindex $loads end]
            for {set column 1} {$column < [llength $loads]} {incr column} {
                set high [lindex $row $column]
                if {$high <= $limit} {
                    continue
                }
                set low [lindex $row $column-1]
                set start [lindex $loads $column-1]
                set span [expr {[lindex $loads $column] - $start}]
                set crossing [expr {max($start, [FloorDigits [expr {$start
                    + ($limit - $low) / ($high - $low) * $span}]])}]
                break
            }
            if {$crossing < $result} {
                set result $crossing
            }
        }
    }
    return $result
}

# Format one pin
proc ::tewa::liberty::Pin {pin pinNames slews loads cellName} {
    variable delayTables
    variable powerTables
    CheckKeys $pin {name direction capacitance function three_state timing
        internal_power} "cell $cellName pin"
    set pinName [Need $pin name "cell $cellName pin"]
    set context "cell $cellName pin $pinName"
    set direction [Need $pin direction $context]
    if {$direction ni {input output inout}} {
        return -code error "liberty write: $context direction \"$direction\"\
            is not input, output or inout"
    }
    set delayTemplate TIMING_DELAY_[llength $slews]x[llength $loads]
    set powerTemplate POWER_[llength $slews]x[llength $loads]
    set passiveTemplate passive_POWER_[llength $slews]x1

    set lines [list "    pin ($pinName) \{" "      direction : \"$direction\";"]
    if {$direction in {output inout}} {
        if {[dict exists $pin function]} {
            lappend lines "      function : [Quote [dict get $pin function] $context];"
        } elseif {$direction eq "output"} {
            Need $pin function $context
        }
    }
    if {[dict exists $pin three_state]} {
        lappend lines "      three_state : [Quote [dict get $pin three_state] $context];"
    }
    if {$direction in {input inout}} {
        set capacitance [Need $pin capacitance $context]
        lappend lines "      capacitance : [Number $capacitance "$context capacitance"];"
        lappend lines "      max_transition : [Number [lindex $slews end] $context];"
    } elseif {[dict exists $pin capacitance]} {
        lappend lines "      capacitance : [Number [dict get $pin capacitance]\
            "$context capacitance"];"
    }

    # Hold a place for max_capacitance, which needs the checked transition tables
    set capacitanceLine [llength $lines]
    if {$direction in {output inout}} {
        lappend lines {}
    }
    lappend lines "      related_power_pin : VDD;" "      related_ground_pin : VSS;"

    # Write the timing arcs
    set timing [expr {[dict exists $pin timing] ? [dict get $pin timing] : {}}]
    if {[llength $timing] > 0 && $direction eq "input"} {
        return -code error "liberty write: $context is an input with timing arcs"
    }
    foreach arc $timing {
        CheckKeys $arc [list related_pin timing_sense timing_type when index \
            {*}$delayTables] "$context arc"
        set related [Need $arc related_pin "$context arc"]
        set arcContext "$context arc from $related"
        if {$related ni $pinNames} {
            return -code error "liberty write: $arcContext: $related is not a pin\
                of the cell"
        }
        set type combinational
        if {[dict exists $arc timing_type]} {
            set type [dict get $arc timing_type]
        }
        lappend lines "      timing () \{" "        related_pin : \"$related\";"
        if {[dict exists $arc timing_sense]} {
            set sense [dict get $arc timing_sense]
            if {$sense ni {positive_unate negative_unate non_unate}} {
                return -code error "liberty write: $arcContext timing_sense\
                    \"$sense\" is not positive_unate, negative_unate or non_unate"
            }
            lappend lines "        timing_sense : $sense;"
        } elseif {$type eq "combinational"} {
            Need $arc timing_sense $arcContext
        }
        if {![regexp {^[a-z_]+$} $type]} {
            return -code error "liberty write: $arcContext timing_type \"$type\"\
                is not a Liberty word"
        }
        lappend lines "        timing_type : $type;"
        if {[dict exists $arc when]} {
            lappend lines "        when : [Quote [dict get $arc when] $arcContext];"
        }
        set found 0
        foreach kind $delayTables {
            if {[dict exists $arc $kind]} {
                CheckTableIndex $arc $kind $slews $loads $arcContext
                lappend lines {*}[Table2 $kind $delayTemplate [dict get $arc $kind] \
                    $slews $loads "        " $arcContext]
                incr found
            }
        }
        if {$found == 0} {
            return -code error "liberty write: $arcContext has no table"
        }

        # Pair each delay table with its transition, which OpenSTA expects
        foreach {delay transition} {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict exists $arc $delay] && ![dict exists $arc $transition]} {
                return -code error "liberty write: $arcContext has $delay but no\
                    $transition"
            }
        }
        lappend lines "      \}"
    }
    if {$direction in {output inout}} {
        set maxLoad [MaxLoad $timing $slews $loads $context]
        lset lines $capacitanceLine "      max_capacitance : [Number $maxLoad $context];"
    }

    # Write the internal power groups
    set powers [expr {[dict exists $pin internal_power]
        ? [dict get $pin internal_power] : {}}]
    foreach power $powers {
        CheckKeys $power [list related_pin when index {*}$powerTables] \
            "$context internal_power"
        set powerContext "$context internal_power"
        if {[dict exists $power related_pin]} {
            set related [dict get $power related_pin]
            append powerContext " from $related"
            if {$related ni $pinNames} {
                return -code error "liberty write: $powerContext: $related is not\
                    a pin of the cell"
            }
        }
        lappend lines "      internal_power () \{"
        if {[dict exists $power related_pin]} {
            lappend lines "        related_pin : \"$related\";"
        }
        if {[dict exists $power when]} {
            lappend lines "        when : [Quote [dict get $power when] $powerContext];"
        }
        set found 0
        foreach kind $powerTables {
            if {![dict exists $power $kind]} {
                continue
            }
            incr found
            set values [dict get $power $kind]
            CheckTableIndex $power $kind $slews $loads $powerContext

            # Tell a passive 7x1 list from a 7x7 table by its rows
            set flat 1
            foreach row $values {
                if {[llength $row] != 1} {
                    set flat 0
                }
            }
            if {$flat} {
                if {$direction eq "output"} {
                    return -code error "liberty write: $powerContext $kind is a\
                        one-dimensional table on an output"
                }
                lappend lines {*}[Table1 $kind $passiveTemplate $values $slews \
                    "        " $powerContext]
            } else {
                if {$direction eq "input"} {
                    return -code error "liberty write: $powerContext $kind is a\
                        two-dimensional table on an input"
                }
                if {![dict exists $power related_pin]} {
                    Need $power related_pin $powerContext
                }
                lappend lines {*}[Table2 $kind $powerTemplate $values $slews \
                    $loads "        " $powerContext]
            }
        }
        if {$found == 0} {
            return -code error "liberty write: $powerContext has no table"
        }
        lappend lines "      \}"
    }
    lappend lines "    \}"
    return $lines
}

# Format one cell
proc ::tewa::liberty::Cell {cell slews loads} {
    CheckKeys $cell {name area leakage cell_leakage_power pins} "cell"
    set cellName [Need $cell name cell]
    set context "cell $cellName"
    set lines [list "  cell ($cellName) \{" \
        "    area : [Number [Need $cell area $context] "$context area"];"]

    # Average the leakage states
    set leakage [Need $cell leakage $context]
    if {[llength $leakage] == 0} {
        return -code error "liberty write: $context has no leakage state"
    }
    set sum 0.0
    set groups {}
    foreach state $leakage {
        if {[llength $state] != 2} {
            return -code error "liberty write: $context leakage state \"$state\"\
                is not a pair of when and value"
        }
        lassign $state when value
        set text [Number $value "$context leakage"]
        set sum [expr {$sum + $value}]
        lappend groups "    leakage_power () \{" "      value : $text;"
        if {$when ne ""} {
            lappend groups "      when : [Quote $when "$context leakage"];"
        }
        lappend groups "    \}"
    }
    lappend lines "    cell_leakage_power : [Number [expr {$sum / [llength $leakage]}]\
        "$context leakage"];"
    lappend lines {*}$groups
    lappend lines "    pg_pin (VDD) \{" "      pg_type : primary_power;" \
        "      voltage_name : \"VDD\";" "    \}" \
        "    pg_pin (VSS) \{" "      pg_type : primary_ground;" \
        "      voltage_name : \"VSS\";" "    \}"

    # Write the pins
    set pins [Need $cell pins $context]
    if {[llength $pins] == 0} {
        return -code error "liberty write: $context has no pins"
    }
    set pinNames {}
    foreach pin $pins {
        if {[catch {dict get $pin name} pinName]} {
            return -code error "liberty write: $context has a pin without a name"
        }
        if {$pinName in $pinNames || $pinName in {VDD VSS}} {
            return -code error "liberty write: $context pin $pinName is given twice\
                or is a supply"
        }
        lappend pinNames $pinName
    }
    foreach pin $pins {
        lappend lines {*}[Pin $pin $pinNames $slews $loads $cellName]
    }
    lappend lines "  \}"
    return $lines
}

proc ::tewa::liberty::write {file lib} {
    CheckKeys $lib {name process voltage temperature index_slew index_load cells
        attributes templates} library
    set name [Need $lib name library]
    set process [Need $lib process library]
    set voltage [Number [Need $lib voltage library] "library voltage"]
    set temperature [Number [Need $lib temperature library] "library temperature"]
    set slews [Need $lib index_slew library]
    set loads [Need $lib index_load library]
    CheckIndex write index_slew $slews
    CheckIndex write index_load $loads
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        return -code error "liberty write: library name \"$name\" is not a Liberty word"
    }
    set rows [llength $slews]
    set cols [llength $loads]

    # Write the header in the kit's style
    set lines [list "/* Generated by tewa char. Do not edit by hand. */" \
        "library ($name) \{"]
    foreach line [list \
            "delay_model : table_lookup;" \
            "capacitive_load_unit (1,pf);" \
            "current_unit : \"1uA\";" \
            "leakage_power_unit : \"1pW\";" \
            "pulling_resistance_unit : \"1kohm\";" \
            "time_unit : \"1ns\";" \
            "voltage_unit : \"1V\";" \
            "input_threshold_pct_fall : 50;" \
            "input_threshold_pct_rise : 50;" \
            "nom_process : 1;" \
            "nom_temperature : $temperature;" \
            "nom_voltage : $voltage;" \
            "output_threshold_pct_fall : 50;" \
            "output_threshold_pct_rise : 50;" \
            "slew_derate_from_library : 1;" \
            "slew_lower_threshold_pct_fall : 20;" \
            "slew_lower_threshold_pct_rise : 20;" \
            "slew_upper_threshold_pct_fall : 80;" \
            "slew_upper_threshold_pct_rise : 80;" \
            "voltage_map (VDD, $voltage);" \
            "voltage_map (VSS, 0);"] {
        lappend lines "  $line"
    }

    # Keep nom_process numeric as the kit does, and name the model corner beside it
    lappend lines "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    process_label : [Quote $process "library process"];" \
        "    temperature : $temperature;" \
        "    voltage : $voltage;" \
        "  \}" \
        "  default_operating_conditions : $name;"

    # Write the templates
    set slewText [IndexText $slews "library index_slew"]
    set loadText [IndexText $loads "library index_load"]
    lappend lines "  lu_table_template (TIMING_DELAY_${rows}x$cols) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ($slewText);" \
        "    index_2 ($loadText);" \
        "  \}" \
        "  power_lut_template (POWER_${rows}x$cols) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ($slewText);" \
        "    index_2 ($loadText);" \
        "  \}" \
        "  power_lut_template (passive_POWER_${rows}x1) \{" \
        "    variable_1 : input_transition_time;" \
        "    index_1 ($slewText);" \
        "  \}"

    # Write the cells
    set cellNames {}
    foreach cell [Need $lib cells library] {
        lappend lines {*}[Cell $cell $slews $loads]
        set cellName [dict get $cell name]
        if {$cellName in $cellNames} {
            return -code error "liberty write: cell $cellName is given twice"
        }
        lappend cellNames $cellName
    }
    lappend lines "\}"

    # Replace the file only once the whole text is written
    if {[catch {
        set channel [open $file.tmp w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $file.tmp $file
    } message]} {
        catch {close $channel}
        file delete $file.tmp
        return -code error "liberty write: $file: $message"
    }
    return $file
}

# Split Liberty text into groups and attributes
proc ::tewa::liberty::Parse {file keep} {
    if {![file isfile $file]} {
        return -code error "liberty read: $file does not exist"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    # Blank out comments, keeping the line count
    set clean {}
    set position 0
    while {[set start [string first "/*" $text $position]] >= 0} {
        set end [string first "*/" $text $start+2]
        if {$end < 0} {
            set line [expr {[regexp -all \n [string range $text 0 $start]] + 1}]
            return -code error "liberty read: $file line $line: comment is not closed"
        }
        append clean [string range $text $position $start-1]
        append clean [string repeat \n [regexp -all \n [string range $text $start $end]]]
        set position [expr {$end + 2}]
    }
    append clean [string range $text $position end]

    set names [list WORD {[A-Za-z_][A-Za-z0-9_.]*} ARGUMENT {((?:[^()"]|"[^"]*")*)}]
    set groupPattern [string map $names {^\s*(WORD)\s*\(ARGUMENT\)\s*\{}]
    set simplePattern [string map $names \
        {^\s*(WORD)\s*:\s*("[^"]*"|[^;"{}\n]*[^;"{}\s])[ \t]*(?:;|\n)}]
    set complexPattern [string map $names {^\s*(WORD)\s*\(ARGUMENT\)\s*;}]
    set depth 0
    set skip 0
    set buffer {}
    set bufferLine 0
    set lineNumber 0
    set library {}
    set lines [split $clean \n]
    lappend lines {}
    set lineCount [llength $lines]
    foreach line $lines {
        incr lineNumber

        # Join continued lines
        if {[string trim $buffer] eq ""} {
            set buffer {}
            set bufferLine $lineNumber
        }
        if {[regexp {^(.*)\\\s*$} $line -> body]} {
            append buffer $body " "
            continue
        }
        append buffer $line \n

        # Take every complete statement off the buffer
        while {1} {
            if {[regexp {^\s*$} $buffer]} {
                set buffer {}
                break
            }
            if {[regexp {^\s*\}\s*;?} $buffer all]} {
                if {$depth == 0} {
                    return -code error "liberty read: $file line $bufferLine:\
                        unbalanced \"\}\""
                }
                set node [dict create type $head($depth) args $arguments($depth) \
                    line $opened($depth) attributes $attributes($depth) \
                    groups $groups($depth)]
                incr depth -1
                if {$skip > $depth} {
                    set skip 0
                } elseif {$depth == 0} {
                    set library $node
                } elseif {!$skip} {
                    lappend groups($depth) $node
                }
            } elseif {[regexp $groupPattern $buffer all type args]} {
                if {$depth == 0 && ($type ne "library" || $library ne "")} {
                    return -code error "liberty read: $file line $bufferLine:\
                        \"$type\" outside the library group"
                }
                incr depth
                set head($depth) $type
                set arguments($depth) [Arguments $args]
                set opened($depth) $bufferLine
                set attributes($depth) {}
                set groups($depth) {}
                if {!$skip && $depth == 2 && $type eq "cell" && [llength $keep] > 0
                        && [lindex $arguments($depth) 0] ni $keep} {
                    set skip $depth
                }
            } elseif {[regexp $simplePattern $buffer all name value]} {
                if {$depth == 0} {
                    return -code error "liberty read: $file line $bufferLine:\
                        \"$name\" outside the library group"
                }
                if {!$skip} {
                    set value [string trim $value]
                    if {[string index $value 0] eq "\""} {
                        set value [string range $value 1 end-1]
                    }
                    lappend attributes($depth) [list $name $value $bufferLine]
                }
            } elseif {[regexp $complexPattern $buffer all name args]} {
                if {$depth == 0} {
                    return -code error "liberty read: $file line $bufferLine:\
                        \"$name\" outside the library group"
                }
                if {!$skip} {
                    lappend attributes($depth) [list $name [Arguments $args] $bufferLine]
                }
            } else {
                # Stop at a finished statement that matched nothing
                set tail [string trimright $buffer]
                if {[string index $tail end] in {; \{ \}} || $lineNumber == $lineCount} {
                    set shown [string range [regsub -all {\s+} [string trim $buffer] " "] 0 60]
                    return -code error "liberty read: $file line $bufferLine: cannot\
                        parse \"$shown\""
                }
                break
            }
            set buffer [string range $buffer [string length $all] end]
            set bufferLine $lineNumber
        }
    }
    if {[string trim $buffer] ne ""} {
        return -code error "liberty read: $file line $bufferLine: statement is\
            not finished at the end of the file"
    }
    if {$depth > 0} {
        return -code error "liberty read: $file line $opened($depth): group\
            $head($depth) ([join $arguments($depth) {, }]) is not closed"
    }
    if {$library eq ""} {
        return -code error "liberty read: $file holds no library group"
    }
    return $library
}

# Split the arguments of a group or complex attribute
proc ::tewa::liberty::Arguments {text} {
    set result {}
    foreach item [regexp -all -inline {"[^"]*"|[^,"]+} $text] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {[string index $item 0] eq "\""} {
            set item [string range $item 1 end-1]
        }
        lappend result $item
    }
    return $result
}

# Fetch the last value of an attribute, or a default
proc ::tewa::liberty::Attribute {node name {default {}}} {
    set result $default
    foreach entry [dict get $node attributes] {
        if {[lindex $entry 0] eq $name} {
            set result [lindex $entry 1]
        }
    }
    return $result
}

# Fetch a numeric attribute, or nothing when it is absent
proc ::tewa::liberty::NumberAttribute {node name file} {
    set result {}
    foreach entry [dict get $node attributes] {
        lassign $entry key value line
        if {$key ne $name} {
            continue
        }
        if {![IsNumber $value]} {
            return -code error "liberty read: $file line $line: $name \"$value\"\
                is not a finite number"
        }
        set result $value
    }
    return $result
}

# Read numbers out of Liberty strings
proc ::tewa::liberty::Numbers {items file line} {
    set result {}
    foreach item $items {
        foreach value [regexp -all -inline {[^,\s]+} $item] {
            if {![IsNumber $value]} {
                return -code error "liberty read: $file line $line: \"$value\" is\
                    not a finite number"
            }
            lappend result $value
        }
    }
    return $result
}

# Read one table group with its indices
proc ::tewa::liberty::ReadTable {node templates file} {
    set line [dict get $node line]
    set template [lindex [dict get $node args] 0]
    set indices {}
    foreach key {index_1 index_2} {
        set items [Attribute $node $key]
        if {$items eq "" && [dict exists $templates $template $key]} {
            set items [dict get $templates $template $key]
        }
        if {$items ne ""} {
            lappend indices [Numbers $items $file $line]
        }
    }
    set items [Attribute $node values]
    if {$items eq ""} {
        return -code error "liberty read: $file line $line: table\
            [dict get $node type] has no values"
    }
    if {[llength $indices] == 2} {
        set rows {}
        foreach item $items {
            set row [Numbers [list $item] $file $line]
            if {[llength $row] != [llength [lindex $indices 1]]} {
                return -code error "liberty read: $file line $line: table\
                    [dict get $node type] has a row of [llength $row] values,\
                    expected [llength [lindex $indices 1]]"
            }
            lappend rows $row
        }
        if {[llength $rows] != [llength [lindex $indices 0]]} {
            return -code error "liberty read: $file line $line: table\
                [dict get $node type] has [llength $rows] rows, expected\
                [llength [lindex $indices 0]]"
        }
        return [list $rows $indices]
    }
    set values [Numbers $items $file $line]
    set expected [expr {[llength $indices] == 1 ? [llength [lindex $indices 0]] : 1}]
    if {[llength $values] != $expected} {
        return -code error "liberty read: $file line $line: table\
            [dict get $node type] has [llength $values] values, expected $expected"
    }
    return [list $values $indices]
}

# Collect the plain attributes and tables of a timing or power group
proc ::tewa::liberty::ReadArc {node keys templates file} {
    set arc {}
    foreach key $keys {
        set value [Attribute $node $key]
        if {$value ne ""} {
            dict set arc $key $value
        }
    }
    foreach group [dict get $node groups] {
        if {[Attribute $group values] eq ""} {
            continue
        }
        set kind [dict get $group type]
        lassign [ReadTable $group $templates $file] values indices
        dict set arc $kind $values
        dict set arc index $kind $indices
    }
    return $arc
}

proc ::tewa::liberty::read {file {cells {}}} {
    set library [Parse $file $cells]
    set result [dict create name [lindex [dict get $library args] 0]]

    # Read the operating point
    foreach {key attribute} {voltage nom_voltage temperature nom_temperature} {
        set value [Attribute $library $attribute]
        if {![IsNumber $value]} {
            return -code error "liberty read: $file has no numeric $attribute"
        }
        dict set result $key $value
    }
    dict set result process [Attribute $library nom_process]
    foreach group [dict get $library groups] {
        if {[dict get $group type] eq "operating_conditions"
                && [Attribute $group process_label] ne ""} {
            dict set result process [Attribute $group process_label]
        }
    }

    # Read the library attributes and templates
    set plain {}
    foreach entry [dict get $library attributes] {
        dict set plain [lindex $entry 0] [lindex $entry 1]
    }
    dict set result attributes $plain
    set templates {}
    foreach group [dict get $library groups] {
        if {[dict get $group type] ni {lu_table_template power_lut_template}} {
            continue
        }
        set template {}
        foreach key {variable_1 variable_2 index_1 index_2} {
            set value [Attribute $group $key]
            if {$value ne ""} {
                dict set template $key $value
            }
        }
        dict set templates [lindex [dict get $group args] 0] $template
    }
    dict set result templates $templates
    dict for {template entry} $templates {
        if {[dict exists $entry index_1] && [dict exists $entry index_2]
                && [dict exists $entry variable_1] && [dict exists $entry variable_2]
                && [dict get $entry variable_1] eq "input_net_transition"
                && [dict get $entry variable_2] eq "total_output_net_capacitance"} {
            set line [dict get $library line]
            dict set result index_slew [Numbers [dict get $entry index_1] $file $line]
            dict set result index_load [Numbers [dict get $entry index_2] $file $line]
            break
        }
    }

    # Read the cells
    set cellList {}
    set found {}
    foreach group [dict get $library groups] {
        if {[dict get $group type] ne "cell"} {
            continue
        }
        set cellName [lindex [dict get $group args] 0]
        lappend found $cellName
        set cell [dict create name $cellName]
        foreach key {area cell_leakage_power} {
            set value [NumberAttribute $group $key $file]
            if {$value ne ""} {
                dict set cell $key $value
            }
        }
        set leakage {}
        set pins {}
        foreach child [dict get $group groups] {
            switch -- [dict get $child type] {
                leakage_power {
                    set value [NumberAttribute $child value $file]
                    if {$value eq ""} {
                        return -code error "liberty read: $file line\
                            [dict get $child line]: leakage_power has no value"
                    }
                    lappend leakage [list [Attribute $child when] $value]
                }
                pin {
                    set pin [dict create name [lindex [dict get $child args] 0]]
                    foreach key {direction function three_state} {
                        set value [Attribute $child $key]
                        if {$value ne ""} {
                            dict set pin $key $value
                        }
                    }
                    set value [NumberAttribute $child capacitance $file]
                    if {$value ne ""} {
                        dict set pin capacitance $value
                    }
                    set timing {}
                    set powers {}
                    foreach part [dict get $child groups] {
                        switch -- [dict get $part type] {
                            timing {
                                lappend timing [ReadArc $part {related_pin timing_sense
                                    timing_type when} $templates $file]
                            }
                            internal_power {
                                lappend powers [ReadArc $part {related_pin when} \
                                    $templates $file]
                            }
                        }
                    }
                    if {[llength $timing] > 0} {
                        dict set pin timing $timing
                    }
                    if {[llength $powers] > 0} {
                        dict set pin internal_power $powers
                    }
                    lappend pins $pin
                }
            }
        }
        dict set cell leakage $leakage
        dict set cell pins $pins
        lappend cellList $cell
    }
    foreach cellName $cells {
        if {$cellName ni $found} {
            return -code error "liberty read: $file has no cell $cellName"
        }
    }
    dict set result cells $cellList
    return $result
}

proc ::tewa::liberty::arc {library cellName pinName related {when {}}} {
    foreach cell [dict get $library cells] {
        if {[dict get $cell name] ne $cellName} {
            continue
        }
        foreach pin [dict get $cell pins] {
            if {[dict get $pin name] ne $pinName} {
                continue
            }
            set matches {}
            if {[dict exists $pin timing]} {
                foreach arc [dict get $pin timing] {
                    set arcWhen [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
                    if {[dict get $arc related_pin] eq $related && $arcWhen eq $when} {
                        lappend matches $arc
                    }
                }
            }
            if {[llength $matches] != 1} {
                return -code error "liberty arc: cell $cellName pin $pinName has\
                    [llength $matches] arcs from $related with when \"$when\",\
                    expected one"
            }
            return [lindex $matches 0]
        }
        return -code error "liberty arc: cell $cellName has no pin $pinName"
    }
    return -code error "liberty arc: no cell $cellName"
}

# Find the interval of an index that holds a value
proc ::tewa::liberty::Bracket {index value name} {
    set last [expr {[llength $index] - 1}]
    if {$last < 1} {
        return -code error "liberty specify_delay: the $name index has fewer than\
            two values"
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        return -code error "liberty specify_delay: $name $value is outside the\
            table, [lindex $index 0] to [lindex $index end]"
    }
    for {set lower 0} {$lower < $last - 1} {incr lower} {
        if {$value < [lindex $index $lower+1]} {
            break
        }
    }
    set low [lindex $index $lower]
    set high [lindex $index $lower+1]
    return [list $lower [expr {double($value - $low) / ($high - $low)}]]
}

proc ::tewa::liberty::specify_delay {arc kind slew load} {
    if {![dict exists $arc $kind]} {
        return -code error "liberty specify_delay: the arc has no $kind table"
    }
    if {![dict exists $arc index $kind] || [llength [dict get $arc index $kind]] != 2} {
        return -code error "liberty specify_delay: the $kind table has no\
            two-dimensional index"
    }
    foreach {name value} [list slew $slew load $load] {
        if {![string is double -strict $value]} {
            return -code error "liberty specify_delay: $name \"$value\" is not a number"
        }
    }
    lassign [dict get $arc index $kind] slews loads
    lassign [Bracket $slews $slew slew] row x
    lassign [Bracket $loads $load load] col y
    set rows [dict get $arc $kind]

    # Weight the four corners, so a grid point returns its own value exactly
    set v00 [lindex $rows $row $col]
    set v01 [lindex $rows $row $col+1]
    set v10 [lindex $rows $row+1 $col]
    set v11 [lindex $rows $row+1 $col+1]
    return [expr {(1.0 - $x) * (1.0 - $y) * $v00 + (1.0 - $x) * $y * $v01
        + $x * (1.0 - $y) * $v10 + $x * $y * $v11}]
}

package provide tewa::liberty 1.0
