# Switching energy of the compact array

namespace eval ::tewa::energy {
    variable size 8

    # Cycle edges (ns), each with one ramp: PRE_N rises and DIS falls, U is applied and then
    # the markers, so that a Y that rises before them shows; U and M fall first, then DIS
    # rises and PRE_N falls
    variable edges {pre_n_rise 0.3 dis_fall 0.5 u_rise 0.7 m_rise 1.0 release 4.0 dis_rise 4.3
        pre_n_fall 4.6 stop 5.5}
    variable ramp 0.02
    variable largest_step 0.5

    # A first cycle brings the floating foot nodes to the levels at which every later cycle
    # finds them, and the second one is measured. From the operating point, the first cycle
    # takes 6 % more charge from VDD than the second (holes8, tt 27 C).
    variable cycles 2

    # A node is at a rail when it lies within a tenth of VDD of it
    variable rail 0.1

    # Node ramps (ns): each node ramps at the start over T and then over 2 T, and its charge
    # is taken over twice its ramp, so that conduction adds the same multiple of T to both
    variable start 0.1
    variable short 0.1

    # Nodes of equation (2) that each source charges: VDD recharges x, and U charges Y through Mx
    variable charges {vdd x u {u y} m m dis dis pre_n pre_n}

    # The check node is read by AC at its rest point and at this many steps up to VDD
    variable frequency 1e8
    variable bias_steps 4
}

# Read a wrdata table of one time column and named columns
proc ::tewa::energy::read_table {file names} {
    if {![file isfile $file]} {
        return -code error "energy: no waveform file $file"
    }
    set lines [split [::tewa::Content $file] \n]
    while {[llength $lines] && [string trim [lindex $lines end]] eq {}} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        return -code error "energy: $file is empty"
    }
    set want [list time {*}[string tolower $names]]
    set columns [llength $want]

    # Check the column names
    set found [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set column 0
    foreach name $found expected $want {
        incr column
        if {$name eq $expected} {
            continue
        }
        if {$name eq {}} {
            return -code error "energy: $file:1: [llength $found] columns, so column $column ($expected) is missing"
        }
        if {$expected eq {}} {
            return -code error "energy: $file:1: [llength $found] columns, more than the $columns expected"
        }
        return -code error "energy: $file:1: column $column is '$name', expected '$expected'"
    }

    # Read the samples
    set series [lrepeat $columns {}]
    set number 1
    set previous {}
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            return -code error "energy: $file:$number: [llength $fields] values, expected $columns"
        }
        set column 0
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *inf* $field]
                    || [string match -nocase *nan* $field]} {
                return -code error "energy: $file:$number: '$field' in column [expr {$column + 1}]\
                    is not a finite number"
            }
            lset series $column end+1 $field
            incr column
        }
        set time [lindex $fields 0]
        if {$previous ne {} && $time <= $previous} {
            return -code error "energy: $file:$number: time $time does not increase from $previous"
        }
        set previous $time
    }
    if {[llength [lindex $series 0]] < 2} {
        return -code error "energy: $file has [llength [lindex $series 0]] samples, fewer than 2"
    }
    set table [dict create file $file]
    foreach name $want values $series {
        dict set table $name $values
    }
    return $table
}

proc ::tewa::energy::Column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        return -code error "energy: [dict get $table file] has no column $name"
    }
    return [dict get $table $name]
}

proc ::tewa::energy::Finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *inf* $value]
        && ![string match -nocase *nan* $value]}]
}

# Value of a sampled waveform at a time, between samples on a straight line
proc ::tewa::energy::at {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$time < $first && $first - $time <= $slack} {
        set time $first
    } elseif {$time > $last && $time - $last <= $slack} {
        set time $last
    }
    set index [::tewa::waveform::Index $times $time]
    if {$index < 0 || $time > [lindex $times end]} {
        return -code error "energy: time $time lies outside the samples, [lindex $times 0] to [lindex $times end]"
    }
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# What an ideal source delivers over a window, from its voltage and ngspice's branch current
# (positive into the source's + node): the integral of V times I, and the charge drawn from it,
# returned to it and their difference. V and I are straight between samples, so the integral
# of their product is exact for the samples.
proc ::tewa::energy::delivered {times volts currents {from {}} {to {}}} {
    set count [llength $times]
    if {[llength $volts] != $count || [llength $currents] != $count} {
        return -code error "energy: $count times, [llength $volts] voltages and [llength $currents] currents"
    }
    if {$count < 2} {
        return -code error "energy: a waveform needs two samples, not $count"
    }
    if {$from eq {}} {
        set from [lindex $times 0]
    }
    if {$to eq {}} {
        set to [lindex $times end]
    }

    # Allow for rounding in the printed times
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$from < $first && $first - $from <= $slack} {
        set from $first
    }
    if {$to > $last && $to - $last <= $slack} {
        set to $last
    }
    if {$from < $first || $to > $last || $from >= $to} {
        return -code error "energy: the window from $from to $to does not lie inside the samples,\
            [lindex $times 0] to [lindex $times end]"
    }

    # Clip to the window
    set points [list [list $from [at $times $volts $from] [expr {-[at $times $currents $from]}]]]
    foreach time $times volt $volts current $currents {
        if {$time > $from && $time < $to} {
            lappend points [list $time $volt [expr {-$current}]]
        }
    }
    lappend points [list $to [at $times $volts $to] [expr {-[at $times $currents $to]}]]

    set vi 0.0
    set drawn 0.0
    set returned 0.0
    lassign [lindex $points 0] t0 v0 a
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1 b
        set step [expr {$t1 - $t0}]
        set vi [expr {$vi + $step / 6.0 * (2.0 * $v0 * $a + $v0 * $b + $v1 * $a + 2.0 * $v1 * $b)}]

        # Split an interval in which the current changes sign at its zero
        if {$a >= 0 && $b >= 0} {
            set drawn [expr {$drawn + ($a + $b) / 2.0 * $step}]
        } elseif {$a <= 0 && $b <= 0} {
            set returned [expr {$returned - ($a + $b) / 2.0 * $step}]
        } else {
            set zero [expr {$a / ($a - $b) * $step}]
            set first [expr {$a * $zero / 2.0}]
            set second [expr {$b * ($step - $zero) / 2.0}]
            if {$a > 0} {
                set drawn [expr {$drawn + $first}]
                set returned [expr {$returned - $second}]
            } else {
                set returned [expr {$returned - $first}]
                set drawn [expr {$drawn + $second}]
            }
        }
        set t0 $t1
        set v0 $v1
        set a $b
    }
    return [dict create vi $vi drawn $drawn returned $returned net [expr {$drawn - $returned}]]
}

# What a source delivers over a window, and the charge it delivers while its driver pulls up
# (a list of from and to, in the unit of the times), which a driver draws from its rail
proc ::tewa::energy::source {times volts currents windows {from {}} {to {}}} {
    set figures [delivered $times $volts $currents $from $to]
    set supply 0.0
    foreach window $windows {
        lassign $window from to
        set part [delivered $times $volts $currents $from $to]
        set supply [expr {$supply + [dict get $part net]}]
    }
    dict set figures supply $supply
    return $figures
}

# Sum of what several sources deliver
proc ::tewa::energy::add {args} {
    set total [dict create vi 0.0 drawn 0.0 returned 0.0 net 0.0 supply 0.0]
    foreach part $args {
        foreach key [dict keys $total] {
            if {![dict exists $part $key]} {
                return -code error "energy: a source's figures lack $key"
            }
            dict set total $key [expr {[dict get $total $key] + [dict get $part $key]}]
        }
    }
    return $total
}

# Supply energy of each group of sources, VDD times the charge that its supply or drivers
# provide, and the sum of the integrals of V times I
proc ::tewa::energy::budget {groups vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        return -code error "energy: bad supply '$vdd' (a positive number of volts)"
    }
    set kinds {vdd u m dis pre_n}
    foreach kind $kinds {
        if {![dict exists $groups $kind]} {
            return -code error "energy: no figures for the $kind source"
        }
    }
    foreach kind [dict keys $groups] {
        if {$kind ni $kinds} {
            return -code error "energy: unknown source group '$kind' (groups [join $kinds {, }])"
        }
    }
    set result [dict create]
    set total 0.0
    set vi 0.0
    foreach kind $kinds {
        set group [dict get $groups $kind]
        foreach key {vi supply} {
            if {![dict exists $group $key] || ![Finite [dict get $group $key]]} {
                return -code error "energy: the $kind source has no $key figure"
            }
        }
        set energy [expr {$vdd * [dict get $group supply]}]
        dict set result $kind $energy
        set total [expr {$total + $energy}]
        set vi [expr {$vi + [dict get $group vi]}]
    }
    dict set result total $total
    dict set result vi $vi
    return $result
}

# Node capacitance from the charge of a ramp over T and over 2 T: conduction adds to each
# in proportion to its length, so C V = 2 Q(T) - Q(2 T)
proc ::tewa::energy::capacitance {short long vdd} {
    foreach {what value} [list "Q(T)" $short "Q(2T)" $long supply $vdd] {
        if {![Finite $value]} {
            return -code error "energy: $what '$value' is not a number"
        }
    }
    if {$vdd <= 0} {
        return -code error "energy: bad supply '$vdd' (a positive number of volts)"
    }
    set charge [expr {2.0 * $short - $long}]
    if {$charge <= 0} {
        return -code error [format "energy: 2 Q(T) - Q(2T) = %.4g fC from Q(T) = %.4g fC and\
            Q(2T) = %.4g fC, which is no capacitance" [expr {$charge * 1e15}] [expr {$short * 1e15}] \
            [expr {$long * 1e15}]]
    }
    return [expr {$charge / $vdd}]
}

# Smallest and largest of a list, each with the index of its first occurrence
proc ::tewa::energy::extremes {values} {
    if {[llength $values] == 0} {
        return -code error "energy: no values"
    }
    set least [lindex $values 0]
    set most $least
    set leastIndex 0
    set mostIndex 0
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            return -code error "energy: '$value' is not a number"
        }
        if {$value < $least} {
            set least $value
            set leastIndex $index
        }
        if {$value > $most} {
            set most $value
            set mostIndex $index
        }
        incr index
    }
    return [dict create least $least leastIndex $leastIndex most $most mostIndex $mostIndex]
}

# Nodes of each pixel that switch in a cycle, besides DIS and PRE_N, which switch in every
# cell: U where U is applied, M where the marker is, and x and Y where the pixel fires
proc ::tewa::energy::counted {u m fired} {
    set u [::tewa::image::check $u "u"]
    foreach {name image} [list m $m "the fired map" $fired] {
        set image [::tewa::image::check $image $name]
        if {[dict get $image width] != [dict get $u width] || [dict get $image height] != [dict get $u height]} {
            return -code error "energy: $name is [dict get $image width] x [dict get $image height],\
                but u is [dict get $u width] x [dict get $u height]"
        }
    }
    set width [dict get $u width]
    set nodes {}
    set pixel 0
    foreach up [concat {*}[dict get $u rows]] mark [concat {*}[dict get $m rows]] \
            fire [concat {*}[dict get $fired rows]] {
        if {$fire && !$up} {
            return -code error "energy: pixel [expr {$pixel / $width}],[expr {$pixel % $width}] fires with U low"
        }
        set list {}
        if {$up} {
            lappend list u
        }
        if {$mark} {
            lappend list m
        }
        if {$fire} {
            lappend list x y
        }
        lappend nodes $list
        incr pixel
    }
    return $nodes
}

# Equation (2): the sum of C VDD^2 over the nodes that switch. caps holds the capacitance of
# the DIS and PRE_N nets whole (dis, pre_n) and a list over the pixels for u, m, x and y.
# Returns the total and the share of each kind (J).
proc ::tewa::energy::equation2 {caps counted vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        return -code error "energy: bad supply '$vdd' (a positive number of volts)"
    }
    foreach kind {dis pre_n u m x y} {
        if {![dict exists $caps $kind]} {
            return -code error "energy: no capacitance of $kind"
        }
    }
    set square [expr {$vdd * $vdd}]
    set shares [dict create dis [expr {[dict get $caps dis] * $square}] \
        pre_n [expr {[dict get $caps pre_n] * $square}] u 0.0 m 0.0 x 0.0 y 0.0]
    set pixel 0
    foreach nodes $counted {
        foreach kind $nodes {
            if {$kind ni {u m x y}} {
                return -code error "energy: pixel $pixel counts an unknown node '$kind'"
            }
            set values [dict get $caps $kind]
            if {$pixel >= [llength $values]} {
                return -code error "energy: no capacitance of $kind for pixel $pixel"
            }
            dict set shares $kind [expr {[dict get $shares $kind] + [lindex $values $pixel] * $square}]
        }
        incr pixel
    }
    set total 0.0
    dict for {kind share} $shares {
        set total [expr {$total + $share}]
    }
    return [dict create total $total shares $shares]
}

# Capacitors of a netlist, as a dict from each net to the nets it couples to and their sum
proc ::tewa::energy::capacitors {file} {
    if {![file isfile $file]} {
        return -code error "energy: no netlist $file"
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18 {} 1}
    set couplings [dict create]
    set number 0
    foreach line [split [::tewa::Content $file] \n] {
        incr number
        if {![regexp -nocase {^c\S*\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            return -code error "energy: $file:$number: a capacitor needs two nets and a value"
        }
        lassign $words name a b text
        if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n|u|a)?f?$} $text -> mantissa unit]
                || ![string is double -strict $mantissa]} {
            return -code error "energy: $file:$number: capacitor value '$text' of $name is not a number"
        }
        if {$a eq $b} {
            continue
        }
        set value [expr {$mantissa * [dict get $scale [string tolower $unit]]}]
        foreach {one other} [list $a $b $b $a] {
            set sum [expr {[dict exists $couplings $one $other] ? [dict get $couplings $one $other] : 0.0}]
            dict set couplings $one $other [expr {$sum + $value}]
        }
    }
    return $couplings
}

# Wiring capacitance of a net, and the part of it that goes to the given other nets
proc ::tewa::energy::wiring {couplings net {others {}}} {
    if {![dict exists $couplings $net]} {
        return -code error "energy: the netlist has no capacitor on $net"
    }
    set total 0.0
    dict for {other value} [dict get $couplings $net] {
        if {$others eq {} || $other in $others} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Breakpoints of a source at a level, and ramping from 0 over a length, with three points each
proc ::tewa::energy::Rest {level} {
    variable start
    variable short
    return [format "0 %g %gn %g %gn %g" $level $start $level [expr {$start + $short}] $level]
}

proc ::tewa::energy::Ramp {length vdd} {
    variable start
    return [format "0 0 %gn 0 %gn %g" $start [expr {$start + $length}] $vdd]
}

# Control lines that ramp each configuration's sources over T and 2 T with every other source
# at rest, and read the check source by AC at its rest point and above it. sources is a dict
# from a source name to its node and rest level; configurations, a list of a name and sources.
proc ::tewa::energy::ramp_control {folder sources configurations vdd {check {}}} {
    variable start
    variable short
    variable frequency
    variable bias_steps
    set ramped {}
    foreach {name list} $configurations {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            return -code error "energy: bad configuration name '$name'"
        }
        foreach source $list {
            if {![dict exists $sources $source]} {
                return -code error "energy: configuration $name ramps $source, which the deck lacks"
            }
            lappend ramped $source
        }
    }
    set ramped [lsort -unique $ramped]
    set lines [list "set wr_singlescale" "set wr_vecnames" "set numdgt=10" \
        "save [join [lmap source $ramped {string cat i( [string tolower $source] )}]]"]
    set plan [dict create acs {} runs {}]
    set number 0

    # AC at the rest point and at each step up to VDD
    if {$check ne {}} {
        set rest [lindex [dict get $sources $check] 1]
        for {set step 0} {$step <= $bias_steps} {incr step} {
            set bias [expr {$step == 0 ? $rest : $vdd * $step / double($bias_steps)}]
            if {$step > 0 && abs($bias - $rest) < 1e-9} {
                continue
            }
            lappend lines "alter @$check\[pwl\] = \[ [Rest $bias] \]" \
                "ac lin 1 $frequency $frequency" \
                "let capacitance = imag(-i([string tolower $check])) / (2 * pi * $frequency)" \
                "echo @energy ac $bias \$&capacitance" \
                "destroy all" \
                "echo @arraysim [incr number] ac_$step"
            dict lappend plan acs $bias
        }
        lappend lines "alter @$check\[pwl\] = \[ [Rest $rest] \]"
    }

    # Ramp each configuration over T and 2 T
    foreach {name list} $configurations {
        foreach multiple {1 2} {
            set length [expr {$short * $multiple}]
            foreach source $list {
                lappend lines "alter @$source\[pwl\] = \[ [Ramp $length $vdd] \]"
            }
            set file ${name}_$multiple.dat
            lappend lines [format "tran %gn %gn 0 %gn" [expr {$short / 20.0}] \
                    [expr {$start + 2 * $length}] [expr {$short / 10.0}]] \
                "wrdata $file [join [lmap source $list {string cat i( [string tolower $source] )}]]" \
                "destroy all" \
                "echo @arraysim [incr number] ${name}_$multiple"
            dict lappend plan runs [dict create name $name multiple $multiple \
                file [file join $folder $file] sources $list \
                from $start to [expr {$start + 2 * $length}]]
        }
        foreach source $list {
            lappend lines "alter @$source\[pwl\] = \[ [Rest [lindex [dict get $sources $source] 1]] \]"
        }
    }
    lappend lines "quit"
    dict set plan count $number
    return [list $lines $plan]
}

# Source lines of a capacitance deck, every source at rest; the check source also drives AC
proc ::tewa::energy::source_lines {sources {check {}}} {
    set lines {}
    dict for {name spec} $sources {
        lassign $spec node level
        set line "$name $node 0 PWL([Rest $level])"
        if {$name eq $check} {
            append line " AC 1"
        }
        lappend lines $line
    }
    return $lines
}

# Write and run a capacitance deck around the given circuit lines, and return each ramped
# source's charges and capacitance, and the check source's AC capacitance at each bias
proc ::tewa::energy::ramps {folder title circuit sources configurations vdd {check {}} {label energy}} {
    lassign [ramp_control $folder $sources $configurations $vdd $check] control plan
    set lines [list "* $title, written by tewa energy" {*}$circuit {*}[source_lines $sources $check] \
        ".control" {*}$control ".endc" ".end"]
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $lines \n]
    close $handle
    ::tewa::arraysim::simulate $folder [dict get $plan count] $label
    return [ramp_results $folder $plan $vdd]
}

# Charges and capacitances from the files of a capacitance run, by configuration and source,
# and the AC figures from its log
proc ::tewa::energy::ramp_results {folder plan vdd} {
    set charges [dict create]
    foreach run [dict get $plan runs] {
        set table [read_table [dict get $run file] [lmap source [dict get $run sources] {string cat i( $source )}]]
        set times [Column $table time]
        set volts [lrepeat [llength $times] 0.0]
        foreach source [dict get $run sources] {
            set figures [delivered $times $volts [Column $table i($source)] \
                [expr {[dict get $run from] * 1e-9}] [expr {[dict get $run to] * 1e-9}]]
            dict set charges [dict get $run name] $source [dict get $run multiple] [dict get $figures net]
        }
    }
    set result [dict create]
    dict for {name sources} $charges {
        dict for {source pair} $sources {
            foreach multiple {1 2} {
                if {![dict exists $pair $multiple]} {
                    return -code error "energy: no ramp over $multiple T for $source in $name"
                }
            }
            set short [dict get $pair 1]
            set long [dict get $pair 2]
            if {[catch {capacitance $short $long $vdd} value]} {
                return -code error "$value ($source in $name)"
            }
            dict set result $name $source [dict create short $short long $long c $value]
        }
    }

    # AC capacitance at each bias, from the lines that the deck echoed
    set acs {}
    set wanted [dict get $plan acs]
    if {[llength $wanted]} {
        set log [file join $folder ngspice.log]
        set found [dict create]
        foreach line [split [::tewa::Content $log] \n] {
            if {[regexp {^@energy ac (\S+) (\S+)\s*$} $line -> bias value]} {
                if {![string is double -strict $value]} {
                    return -code error "energy: $log: the AC capacitance at $bias V is '$value'"
                }
                dict set found $bias $value
            }
        }
        foreach bias $wanted {
            if {![dict exists $found $bias]} {
                return -code error "energy: $log holds no AC capacitance at $bias V"
            }
            lappend acs $bias [dict get $found $bias]
        }
    }
    return [dict create ramps $result ac $acs]
}

# Mean capacitance over the swing from the AC capacitances at evenly spaced biases,
# by the trapezoidal rule, so that it compares with a ramp's C V / V
proc ::tewa::energy::mean_ac {acs vdd} {
    set biases [lsort -real [dict keys $acs]]
    if {[llength $biases] < 2 || abs([lindex $biases 0]) > 1e-9 || abs([lindex $biases end] - $vdd) > 1e-9} {
        return -code error "energy: the AC biases [join $biases {, }] do not span 0 to $vdd V"
    }
    set sum 0.0
    set previous {}
    foreach bias $biases {
        set value [dict get $acs $bias]
        if {$previous ne {}} {
            lassign $previous b0 c0
            set sum [expr {$sum + ($c0 + $value) / 2.0 * ($bias - $b0)}]
        }
        set previous [list $bias $value]
    }
    return [expr {$sum / $vdd}]
}

# Net of a pixel's x node in the extracted array
proc ::tewa::energy::x_net {pixel} {
    variable size
    return "xp[expr {$pixel / $size}]_[expr {$pixel % $size}]_x"
}

proc ::tewa::energy::Edge {name} {
    variable edges
    return [dict get $edges $name]
}

# End of the last cycle (ns)
proc ::tewa::energy::End {} {
    variable cycles
    return [expr {$cycles * [Edge stop]}]
}

# Start of the measured cycle (ns)
proc ::tewa::energy::Offset {} {
    variable cycles
    return [expr {($cycles - 1) * [Edge stop]}]
}

# Windows (ns) in which the driver of a source pulls up, from each rising edge to the next
# falling one, in a cycle that starts at an offset
proc ::tewa::energy::windows {kind level {offset 0}} {
    if {!$level} {
        return {}
    }
    switch -- $kind {
        u { set windows [list [list [Edge u_rise] [Edge release]]] }
        m { set windows [list [list [Edge m_rise] [Edge release]]] }
        dis { set windows [list [list 0 [Edge dis_fall]] [list [Edge dis_rise] [Edge stop]]] }
        pre_n { set windows [list [list [Edge pre_n_rise] [Edge pre_n_fall]]] }
        default { return -code error "energy: no driver windows for '$kind'" }
    }
    return [lmap window $windows {lmap edge $window {expr {$edge + $offset}}}]
}

# Breakpoints of a source over all cycles, with one ramp on each edge. A window that starts a
# cycle continues the one that ended the cycle before.
proc ::tewa::energy::Pulse {kind level vdd} {
    variable ramp
    variable cycles
    if {!$level} {
        return 0
    }
    set points {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set offset [expr {$cycle * [Edge stop]}]
        foreach window [windows $kind $level] {
            lassign $window rise fall
            if {$rise == 0} {
                if {$cycle == 0} {
                    lappend points 0 $vdd
                }
            } else {
                lappend points [expr {$offset + $rise}] 0 [expr {$offset + $rise + $ramp}] $vdd
            }
            if {$fall < [Edge stop]} {
                lappend points [expr {$offset + $fall}] $vdd [expr {$offset + $fall + $ramp}] 0
            }
        }
    }
    if {[lindex $points 0] != 0} {
        set points [linsert $points 0 0 0]
    }
    set text {}
    foreach {time value} $points {
        lappend text [expr {$time == 0 ? "0" : [format %gn $time]}] $value
    }
    return "PWL([join $text])"
}

# Probes of the cycle: each source's voltage and current, and every Y and x
proc ::tewa::energy::cycle_columns {} {
    variable size
    set columns {v(supply) i(vsupply) v(dis) i(vdis) v(pre_n) i(vpre_n)}
    for {set pixel 0} {$pixel < $size * $size} {incr pixel} {
        lappend columns v(u_$pixel) i(vu_$pixel) v(m_$pixel) i(vm_$pixel) v(y_$pixel) v(x1.[x_net $pixel])
    }
    return $columns
}

# Write the deck of the cycles of the array on an image
proc ::tewa::energy::cycle_deck {folder header netlist vdd u m} {
    variable size
    variable largest_step
    variable cycles
    set count [expr {$size * $size}]
    set uLevels [concat {*}[dict get [::tewa::image::check $u u] rows]]
    set mLevels [concat {*}[dict get [::tewa::image::check $m m] rows]]
    if {[llength $uLevels] != $count || [llength $mLevels] != $count} {
        return -code error "energy: the image is not $size x $size"
    }

    # Feed the array from a net that is not named VDD. With the header's .param vdd, ngspice
    # turns a port of that name into {vdd} inside the array, which leaves every cell unpowered.
    set lines [list "* $cycles cycles of acla_array$size, written by tewa energy" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".option $::tewa::arraysim::options abstol=[expr {1e-9 * $vdd}]" \
        "VSUPPLY SUPPLY 0 $vdd" \
        "VDIS DIS 0 [Pulse dis 1 $vdd]" \
        "VPRE_N PRE_N 0 [Pulse pre_n 1 $vdd]"]
    for {set pixel 0} {$pixel < $count} {incr pixel} {
        lappend lines "VU_$pixel U_$pixel 0 [Pulse u [lindex $uLevels $pixel] $vdd]" \
            "VM_$pixel M_$pixel 0 [Pulse m [lindex $mLevels $pixel] $vdd]"
    }
    lappend lines "X1 [join [lrange [::tewa::arraysim::ports $size] 0 end-2]] SUPPLY 0 acla_array$size"
    set columns [cycle_columns]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10" \
        "save [join $columns]" \
        [format "tran 10p %gn 0 %gn" [End] $largest_step] \
        "wrdata cycle.dat [join $columns]" \
        "echo @arraysim 1 cycle" \
        "quit" ".endc" ".end"
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $lines \n]
    close $handle
    return [file join $folder cycle.dat]
}

# Levels of every Y and x at a time (ns)
proc ::tewa::energy::levels {table time} {
    variable size
    set times [Column $table time]
    set y {}
    set x {}
    for {set pixel 0} {$pixel < $size * $size} {incr pixel} {
        lappend y [at $times [Column $table v(y_$pixel)] [expr {$time * 1e-9}]]
        lappend x [at $times [Column $table v(x1.[x_net $pixel])] [expr {$time * 1e-9}]]
    }
    return [dict create y $y x $x]
}

proc ::tewa::energy::Pixel {pixel} {
    variable size
    return "[expr {$pixel / $size}],[expr {$pixel % $size}]"
}

# Check that each cycle did what the architecture says: no Y above the low rail before the
# markers rise, every Y at a rail and equal to the reference before U and M fall, every x low
# exactly where Y is high, and every Y low and x high again at the end. Returns the highest Y
# before the markers and its pixel and cycle.
proc ::tewa::energy::check_cycle {table vdd fired} {
    variable size
    variable rail
    variable cycles
    set file [dict get $table file]
    set low [expr {$rail * $vdd}]
    set high [expr {(1.0 - $rail) * $vdd}]
    set bits [concat {*}[dict get [::tewa::image::check $fired "the fired map"] rows]]
    if {[llength $bits] != $size * $size} {
        return -code error "energy: the fired map is not $size x $size"
    }
    set times [Column $table time]
    set found [dict create highest -Inf]
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set offset [expr {($cycle - 1) * [Edge stop]}]

        # Nothing fires before its marker
        set from [expr {$offset * 1e-9}]
        set before [expr {($offset + [Edge m_rise]) * 1e-9}]
        set peaks {}
        for {set pixel 0} {$pixel < $size * $size} {incr pixel} {
            set peak -Inf
            foreach time $times value [Column $table v(y_$pixel)] {
                if {$time > $before} {
                    break
                }
                if {$time >= $from} {
                    set peak [expr {max($peak, $value)}]
                }
            }
            lappend peaks $peak
        }
        set extremes [extremes $peaks]
        set highest [dict get $extremes most]
        set where [Pixel [dict get $extremes mostIndex]]
        if {$highest >= $low} {
            return -code error [format "energy: %s: in cycle %d, Y of pixel %s reaches %.3f V before the\
                markers rise at %g ns, so the array fires without them" $file $cycle $where $highest \
                [expr {$offset + [Edge m_rise]}]]
        }
        if {$highest > [dict get $found highest]} {
            set found [dict create highest $highest pixel $where cycle $cycle]
        }

        # The evaluation ends with the reference map
        set time [expr {$offset + [Edge release]}]
        set state [levels $table $time]
        set pixel 0
        foreach y [dict get $state y] x [dict get $state x] bit $bits {
            set at "energy: $file: pixel [Pixel $pixel] at [format %g $time] ns"
            if {$y > $low && $y < $high} {
                return -code error [format "%s has Y at %.3f V, between the rails" $at $y]
            }
            if {($y >= $high) != $bit} {
                return -code error [format "%s has Y at %.3f V, but the reference has it %s" $at $y \
                    [expr {$bit ? "high" : "low"}]]
            }
            if {$bit ? $x > $low : $x < $high} {
                return -code error [format "%s has x at %.3f V with Y %s" $at $x [expr {$bit ? "high" : "low"}]]
            }
            incr pixel
        }

        # The cycle ends where it began
        set time [expr {$offset + [Edge stop]}]
        set state [levels $table $time]
        set pixel 0
        foreach y [dict get $state y] x [dict get $state x] {
            if {$y > $low || $x < $high} {
                return -code error [format "energy: %s: pixel %s ends cycle %d at %g ns with Y at %.3f V\
                    and x at %.3f V, not precharged" $file [Pixel $pixel] $cycle $time $y $x]
            }
            incr pixel
        }
    }
    return $found
}

# What each group of sources delivers over the measured cycle, and the VDD charge while the
# wave runs, from the markers rising to U and M falling. U rises before this window, so that
# its coupling to VDD stays out of it, but Y rising in it still pushes charge back into VDD.
proc ::tewa::energy::cycle_figures {table u m} {
    variable size
    set times [Column $table time]
    set scale 1e-9
    set offset [Offset]
    set from [expr {$offset * $scale}]
    set to [expr {[End] * $scale}]
    set uLevels [concat {*}[dict get [::tewa::image::check $u u] rows]]
    set mLevels [concat {*}[dict get [::tewa::image::check $m m] rows]]

    set volts [Column $table v(supply)]
    set currents [Column $table i(vsupply)]
    set groups [dict create vdd [source $times $volts $currents [list [list $from $to]] $from $to]]
    set evaluation [delivered $times $volts $currents [expr {($offset + [Edge m_rise]) * $scale}] \
        [expr {($offset + [Edge release]) * $scale}]]

    foreach kind {dis pre_n} {
        set windows [lmap window [windows $kind 1 $offset] {lmap edge $window {expr {$edge * $scale}}}]
        dict set groups $kind [source $times [Column $table v($kind)] [Column $table i(v$kind)] $windows $from $to]
    }
    foreach kind {u m} levels [list $uLevels $mLevels] {
        set parts {}
        for {set pixel 0} {$pixel < $size * $size} {incr pixel} {
            set windows [lmap window [windows $kind [lindex $levels $pixel] $offset] {
                lmap edge $window {expr {$edge * $scale}}
            }]
            lappend parts [source $times [Column $table v(${kind}_$pixel)] [Column $table i(v${kind}_$pixel)] \
                $windows $from $to]
        }
        dict set groups $kind [add {*}$parts]
    }
    return [dict create groups $groups crowbar [dict get $evaluation net]]
}

# Sources of the capacitance deck at the rest levels of the wait before the inputs: DIS low,
# PRE_N high, U and M low, every Y held low and every x held high
proc ::tewa::energy::cap_sources {vdd} {
    variable size
    set sources [dict create VDIS {DIS 0} VPRE_N [list PRE_N $vdd]]
    for {set pixel 0} {$pixel < $size * $size} {incr pixel} {
        dict set sources VU_$pixel [list U_$pixel 0]
        dict set sources VM_$pixel [list M_$pixel 0]
        dict set sources VY_$pixel [list Y_$pixel 0]
        dict set sources VX_$pixel [list x1.[x_net $pixel] $vdd]
    }
    return $sources
}

# Net of a capacitance source in the extracted netlist
proc ::tewa::energy::Net {source} {
    if {$source in {VDIS VPRE_N}} {
        return [string range $source 1 end]
    }
    if {![regexp {^V([UMYX])_([0-9]+)$} $source -> kind pixel]} {
        return -code error "energy: no net for source $source"
    }
    return [expr {$kind eq "X" ? [x_net $pixel] : "${kind}_$pixel"}]
}

# Configurations of the node ramps: the nodes of one kind in one of four pixel classes by
# row and column parity ramp together, two pixels apart; the check node also ramps alone
proc ::tewa::energy::cap_configurations {check} {
    variable size
    set configurations {}
    foreach kind {Y X U M} {
        for {set class 0} {$class < 4} {incr class} {
            set list {}
            for {set pixel 0} {$pixel < $size * $size} {incr pixel} {
                if {2 * (($pixel / $size) % 2) + ($pixel % $size) % 2 == $class} {
                    lappend list V${kind}_$pixel
                }
            }
            lappend configurations [string tolower $kind]$class $list
        }
    }
    lappend configurations dis VDIS pre_n VPRE_N alone [list VY_$check]
    return $configurations
}

# Capacitance of every node from its ramps. Linear capacitors between nodes that ramp together
# carry no charge, so their extracted values are added back to each node.
proc ::tewa::energy::node_caps {results configurations couplings} {
    variable size
    set caps [dict create]
    foreach {name list} $configurations {
        set nets [lmap source $list {Net $source}]
        foreach source $list net $nets {
            if {![dict exists $results $name $source]} {
                return -code error "energy: no ramp result for $source in $name"
            }
            set value [dict get $results $name $source c]
            if {[llength $list] > 1 && [dict exists $couplings $net]} {
                set value [expr {$value + [wiring $couplings $net [lsearch -all -inline -not -exact $nets $net]]}]
            }
            dict set caps $name $source $value
        }
    }

    # Gather the kinds
    set result [dict create dis [dict get $caps dis VDIS] pre_n [dict get $caps pre_n VPRE_N]]
    foreach kind {Y X U M} {
        set values {}
        for {set pixel 0} {$pixel < $size * $size} {incr pixel} {
            set class [expr {2 * (($pixel / $size) % 2) + ($pixel % $size) % 2}]
            lappend values [dict get $caps [string tolower $kind]$class V${kind}_$pixel]
        }
        dict set result [string tolower $kind] $values
    }
    return $result
}
