namespace eval ::epocharc::wave {}

# wrdata text has one "time value" column pair for each node
proc ::epocharc::wave::parse {text nodes {label "wave data"}} {
    if {![llength $nodes]} {
        ::epocharc::fail WAVE "$label: no nodes named"
    }
    set width [expr {2 * [llength $nodes]}]
    set time {}
    foreach node $nodes {
        set columns($node) {}
    }

    # Each line is read as a Tcl list, which splits it on white space in
    # one step; a line that is no list holds a quote or brace, no number.
    set row 0
    set last ""
    foreach line [split $text \n] {
        if {[catch {llength $line} count]} {
            incr row
            ::epocharc::fail WAVE "$label: row $row holds a quote or brace, not numbers"
        }
        if {!$count} {
            continue
        }
        incr row
        if {$count != $width} {
            ::epocharc::fail WAVE "$label: row $row has $count columns, expected $width"
        }
        set now [lindex $line 0]
        foreach {column_time value} $line node $nodes {
            if {![string is double -strict $column_time]} {
                ::epocharc::fail WAVE "$label: row $row holds a non-number \"$column_time\""
            }
            if {![string is double -strict $value]} {
                ::epocharc::fail WAVE "$label: row $row holds a non-number \"$value\""
            }
            if {$column_time != $now} {
                ::epocharc::fail WAVE "$label: row $row has unequal time columns"
            }
            lappend columns($node) $value
        }
        if {$last ne "" && $now < $last} {
            ::epocharc::fail WAVE "$label: time runs backwards at row $row"
        }
        lappend time $now
        set last $now
    }
    if {$row < 2} {
        ::epocharc::fail WAVE "$label: $row rows, a waveform needs at least 2"
    }

    set wave [dict create time $time]
    foreach node $nodes {
        dict set wave $node $columns($node)
    }
    return $wave
}

# A cache entry holds the wave as parse returned it, the time and each node
# as columns of one length, so it is read back without parsing every field.
# An entry stored as ngspice's text is parsed as such.
proc ::epocharc::wave::stored {text nodes {label "stored wave"}} {
    if {[catch {dict keys $text} keys] || $keys ne [linsert $nodes 0 time]} {
        return [parse $text $nodes $label]
    }
    set rows [llength [dict get $text time]]
    if {$rows < 2} {
        ::epocharc::fail WAVE "$label: $rows rows, a waveform needs at least 2"
    }
    dict for {name column} $text {
        if {[llength $column] != $rows} {
            ::epocharc::fail WAVE "$label: the columns of the time and $name differ in length"
        }
    }
    return $text
}

proc ::epocharc::wave::read_file {path nodes} {
    if {![file readable $path]} {
        ::epocharc::fail WAVE "wave file $path is missing"
    }
    return [parse [::epocharc::read_text $path] $nodes $path]
}

proc ::epocharc::wave::text {wave nodes} {
    set time [dict get $wave time]
    set lines {}
    for {set i 0} {$i < [llength $time]} {incr i} {
        set now [lindex $time $i]
        set fields {}
        foreach node $nodes {
            lappend fields [format %.8e $now] [format %.8e [lindex [dict get $wave $node] $i]]
        }
        lappend lines " [join $fields {  }] "
    }
    return "[join $lines \n]\n"
}

proc ::epocharc::wave::write_file {path wave nodes} {
    ::epocharc::write_text $path [text $wave $nodes]
}

proc ::epocharc::wave::samples {wave node} {
    if {![dict exists $wave time]} {
        ::epocharc::fail WAVE "waveform has no time axis"
    }
    if {$node eq "time" || ![dict exists $wave $node]} {
        ::epocharc::fail WAVE "waveform has no node $node (it has [join [lrange [dict keys $wave] 1 end] {, }])"
    }
    set time [dict get $wave time]
    set values [dict get $wave $node]
    if {[llength $time] != [llength $values] || [llength $time] < 2} {
        ::epocharc::fail WAVE "node $node has [llength $values] samples against [llength $time] times"
    }
    return [list $time $values]
}

proc ::epocharc::wave::number {what value} {
    if {![string is double -strict $value]} {
        ::epocharc::fail WAVE "$what \"$value\" is not a number"
    }
}

# -after counts only crossings later than the given time
proc ::epocharc::wave::cross {wave node level edge args} {
    number level $level
    if {$edge ni {rise fall either}} {
        ::epocharc::fail WAVE "edge must be rise, fall or either, not \"$edge\""
    }
    if {[llength $args] % 2} {
        ::epocharc::fail WAVE "option [lindex $args end] needs a value"
    }
    set after ""
    set nth 1
    foreach {option value} $args {
        switch -- $option {
            -after { number "-after" $value; set after $value }
            -nth {
                if {![string is integer -strict $value] || $value < 1} {
                    ::epocharc::fail WAVE "-nth must be a positive integer, not \"$value\""
                }
                set nth $value
            }
            default { ::epocharc::fail WAVE "unknown option \"$option\" (use -after or -nth)" }
        }
    }
    lassign [samples $wave $node] time values

    set found 0
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set at [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$after eq "" || $at > $after} {
                incr found
                if {$found == $nth} {
                    return $at
                }
            }
        }
        set t0 $t1
        set v0 $v1
    }

    set where [expr {$after eq "" ? "" : " after $after"}]
    ::epocharc::fail WAVE "$node has $found $edge crossing(s) of $level$where, crossing $nth was asked for"
}

proc ::epocharc::wave::value {wave node at} {
    number time $at
    lassign [samples $wave $node] time values
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$at < $first || $at > $last} {
        ::epocharc::fail WAVE "time $at lies outside the waveform of $node ($first to $last)"
    }
    set index [bound $time $at]
    return [between $time $values $index $at]
}

# sample interval holding a time
proc ::epocharc::wave::bound {time at} {
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc ::epocharc::wave::between {time values index at} {
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# samples of a window, ends interpolated
proc ::epocharc::wave::window {wave node from to} {
    number "window start" $from
    number "window end" $to
    if {$from > $to} {
        ::epocharc::fail WAVE "window of $node starts at $from after its end $to"
    }
    lassign [samples $wave $node] time values
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$from < $first || $to > $last} {
        ::epocharc::fail WAVE "window $from to $to of $node leaves the waveform ($first to $last)"
    }
    set times [list $from]
    set points [list [value $wave $node $from]]
    foreach t $time v $values {
        if {$t > $from && $t < $to} {
            lappend times $t
            lappend points $v
        }
    }
    lappend times $to
    lappend points [value $wave $node $to]
    return [list $times $points]
}

proc ::epocharc::wave::extremes {wave node from to} {
    lassign [window $wave $node $from $to] times points
    set low [lindex $points 0]
    set high $low
    foreach v $points {
        if {$v < $low} { set low $v }
        if {$v > $high} { set high $v }
    }
    return [list $low $high]
}

proc ::epocharc::wave::integral {wave node from to} {
    lassign [window $wave $node $from $to] times points
    set sum 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $points 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $points 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    return $sum
}

# waveforms for tests, from {time value} corners joined by straight lines
proc ::epocharc::wave::synthetic {args} {
    if {![llength $args] || [llength $args] % 2} {
        ::epocharc::fail WAVE "synthetic needs node and corner list pairs"
    }
    set all {}
    foreach {node corners} $args {
        if {$node eq "time"} {
            ::epocharc::fail WAVE "synthetic: \"time\" is not a node name"
        }
        if {[llength $corners] < 1} {
            ::epocharc::fail WAVE "synthetic: node $node has no corners"
        }
        set previous ""
        foreach corner $corners {
            if {[llength $corner] != 2} {
                ::epocharc::fail WAVE "synthetic: corner \"$corner\" of $node is not a time and a value"
            }
            lassign $corner t v
            number "synthetic time" $t
            number "synthetic value" $v
            if {$previous ne "" && $t <= $previous} {
                ::epocharc::fail WAVE "synthetic: corner times of $node must increase"
            }
            set previous $t
            lappend all [expr {double($t)}]
        }
    }
    set time [lsort -real -unique $all]
    if {[llength $time] < 2} {
        ::epocharc::fail WAVE "synthetic: a waveform needs two distinct times"
    }

    set wave [dict create time $time]
    foreach {node corners} $args {
        set corner_times {}
        set corner_values {}
        foreach corner $corners {
            lappend corner_times [lindex $corner 0]
            lappend corner_values [lindex $corner 1]
        }
        set values {}
        foreach t $time {
            if {$t <= [lindex $corner_times 0]} {
                lappend values [expr {double([lindex $corner_values 0])}]
            } elseif {$t >= [lindex $corner_times end]} {
                lappend values [expr {double([lindex $corner_values end])}]
            } else {
                set index [bound $corner_times $t]
                lappend values [between $corner_times $corner_values $index $t]
            }
        }
        dict set wave $node $values
    }
    return $wave
}
