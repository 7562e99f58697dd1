namespace eval ::epocharc::loops {}

proc ::epocharc::stage_cycles {graph} {
    set order [dict keys $graph]
    set cycles {}
    set position 0
    foreach start $order {
        set allowed [lrange $order $position end]
        loops::walk $graph $allowed $start [list $start] cycles
        incr position
    }
    return $cycles
}

proc ::epocharc::loops::walk {graph allowed start path cycles_var} {
    upvar 1 $cycles_var cycles
    foreach next [dict get $graph [lindex $path end]] {
        if {$next eq $start} {
            lappend cycles $path
        } elseif {$next in $allowed && $next ni $path} {
            walk $graph $allowed $start [concat $path [list $next]] cycles
        }
    }
}

proc ::epocharc::trace_clock {record stages net} {
    set inputs [dict get $record inputs]
    set inversions 0
    set visited {}
    while {$net ni $inputs} {
        if {$net in $visited} {
            fail LOOP "[dict get $record name]: control net $net closes on itself"
        }
        lappend visited $net
        set stage [stage_of_node $stages $net]
        if {![dict size $stage] || ![loops::is_inverter $record $stage $net]} {
            fail LOOP "[dict get $record name]: control net $net does not come from an inverter chain"
        }
        set net [lindex [dict get $stage gate_inputs] 0]
        incr inversions
    }
    return [dict create pin $net inversions $inversions]
}

proc ::epocharc::loops::is_inverter {record stage net} {
    if {[llength [dict get $stage gate_inputs]] != 1} {
        return 0
    }
    set power {}
    set ground {}
    dict for {pin role} [dict get $record supplies] {
        if {$role eq "primary_power"} { lappend power $pin }
        if {$role eq "primary_ground"} { lappend ground $pin }
    }
    set up 0
    set down 0
    foreach device [dict get $record devices] {
        if {[dict get $device name] ni [dict get $stage devices]} {
            continue
        }
        set ends [list [dict get $device d] [dict get $device s]]
        if {$net ni $ends} {
            return 0
        }
        if {[dict get $device type] eq "p" && [llength [lmap end $ends {expr {$end in $power ? 1 : [continue]}}]]} {
            set up 1
        }
        if {[dict get $device type] eq "n" && [llength [lmap end $ends {expr {$end in $ground ? 1 : [continue]}}]]} {
            set down 1
        }
    }
    return [expr {$up && $down}]
}

proc ::epocharc::loops::vectors {pins} {
    set count [llength $pins]
    set result {}
    for {set row 0} {$row < (1 << $count)} {incr row} {
        lappend result [::epocharc::logic::row_values $pins $row]
    }
    return $result
}

# a stage cycle is a loop when some input state closes it, that is when it
# holds either value with every hop driven through the device that the
# previous loop node gates; a cycle never closed is a recirculation path
proc ::epocharc::find_loops {model} {
    set stages [dict get $model stages]
    set graph [stage_graph $stages]
    set by_id {}
    foreach stage $stages {
        dict set by_id [dict get $stage id] $stage
    }
    set vectors [loops::vectors [dict get $model inputs]]
    set loops {}
    set recirculations {}
    foreach cycle [stage_cycles $graph] {
        set closed {}
        foreach nodes [loops::node_cycles $by_id $cycle] {
            set closing {}
            foreach vector $vectors {
                if {[loops::closes $model $nodes $vector]} {
                    lappend closing $vector
                }
            }
            if {[llength $closing]} {
                lappend closed [list $nodes $closing]
            }
        }
        if {![llength $closed]} {
            lappend recirculations [dict create id R[llength $recirculations] stages $cycle \
                nodes [lindex [loops::node_cycles $by_id $cycle] 0]]
            continue
        }
        foreach item $closed {
            lassign $item nodes closing
            lappend loops [dict create stages $cycle nodes $nodes closing $closing \
                controls [loops::controls $model $nodes [lindex $closing 0]]]
        }
    }
    return [dict create loops $loops recirculations $recirculations]
}

proc ::epocharc::loops::node_cycles {by_id cycle} {
    set choices {}
    set count [llength $cycle]
    for {set index 0} {$index < $count} {incr index} {
        set stage [dict get $by_id [lindex $cycle $index]]
        set next [dict get $by_id [lindex $cycle [expr {($index + 1) % $count}]]]
        lappend choices [lmap node [dict get $stage outputs] {
            expr {$node in [dict get $next gate_inputs] ? $node : [continue]}
        }]
    }
    set result [list {}]
    foreach options $choices {
        set grown {}
        foreach partial $result {
            foreach node $options {
                lappend grown [concat $partial [list $node]]
            }
        }
        set result $grown
    }
    return $result
}

proc ::epocharc::loops::closes {model nodes vector} {
    set count [llength $nodes]
    foreach stored {0 1} {
        set values [::epocharc::switch_eval $model $vector -state [list [lindex $nodes 0] $stored]]
        if {[dict get $values [lindex $nodes 0]] ne $stored} {
            return 0
        }
        for {set index 0} {$index < $count} {incr index} {
            set node [lindex $nodes $index]
            set before [lindex $nodes [expr {($index + $count - 1) % $count}]]
            if {[dict get $values $node] ni {0 1}} {
                return 0
            }
            if {![llength [::epocharc::switch_path $model $values $node $before]]} {
                return 0
            }
        }
    }
    return 1
}

# stored value 1 first, then 0, devices in path order
proc ::epocharc::loops::controls {model nodes vector} {
    set count [llength $nodes]
    set gates {}
    foreach info [dict get $model solve] {
        foreach device [dict get $info devices] {
            dict set gates [lindex $device 0] [lindex $device 3]
        }
    }
    set result {}
    foreach stored {1 0} {
        set values [::epocharc::switch_eval $model $vector -state [list [lindex $nodes 0] $stored]]
        for {set index 0} {$index < $count} {incr index} {
            set node [lindex $nodes $index]
            set before [lindex $nodes [expr {($index + $count - 1) % $count}]]
            foreach device [::epocharc::switch_path $model $values $node $before] {
                set gate [dict get $gates $device]
                if {$gate ni $nodes && $device ni [dict keys $result]} {
                    dict set result $device $gate
                }
            }
        }
    }
    return $result
}

proc ::epocharc::trace_output {model net loop_nodes} {
    set stages [dict get $model stages]
    set inputs [dict get $model inputs]
    set queue [list [list $net 0]]
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue item]
        lassign $item net inversions
        if {$net in $loop_nodes} {
            return [dict create node $net inversions $inversions]
        }
        if {[dict exists $seen $net]} {
            continue
        }
        dict set seen $net 1
        set stage [stage_of_node $stages $net]
        if {![dict size $stage]} {
            continue
        }
        foreach gate [dict get $stage gate_inputs] {
            if {$gate ni $inputs} {
                lappend queue [list $gate [expr {$inversions + 1}]]
            }
        }
    }
    fail LOOP "[dict get $model name]: output $net does not lead back to a storage loop"
}

proc ::epocharc::loops::iq_value {values iq} {
    set level [dict get $values [dict get $iq node]]
    if {$level ni {0 1}} {
        return X
    }
    return [expr {$level ^ [dict get $iq invert]}]
}

# pins are tried in passes, each holding the pins found so far at their
# other level, so that one pin cannot hide another and the order of pins
# does not matter
proc ::epocharc::classify_async {model iq pins states} {
    set found {}
    set held {}
    while 1 {
        set new {}
        foreach pin $pins {
            if {[dict exists $found $pin]} {
                continue
            }
            set others [lmap other [dict get $model inputs] {
                expr {$other eq $pin || [dict exists $held $other] ? [continue] : $other}
            }]
            foreach level {0 1} {
                set results {}
                foreach vector [loops::vectors $others] {
                    set inputs [dict merge $held $vector [list $pin $level]]
                    foreach state $states {
                        set values [switch_eval $model $inputs -state $state]
                        dict set results [loops::iq_value $values $iq] 1
                    }
                }
                set results [dict keys $results]
                if {[llength $results] == 1 && $results in {0 1}} {
                    if {[dict exists $new $pin]} {
                        fail LOOP "[dict get $model name]: $pin forces IQ at both levels"
                    }
                    dict set new $pin [dict create level $level value $results]
                }
            }
        }
        if {![dict size $new]} {
            break
        }
        dict for {pin entry} $new {
            dict set found $pin $entry
            dict set held $pin [expr {1 - [dict get $entry level]}]
        }
    }
    set ordered {}
    foreach pin [dict get $model inputs] {
        if {[dict exists $found $pin]} {
            dict set ordered $pin [dict get $found $pin]
        }
    }
    return $ordered
}

# the cut is every control device traced to a pin that is not
# asynchronous, and the loop opens at the pin level that turns it off
proc ::epocharc::classify_loop {record stages loop async} {
    set cut {}
    set clock ""
    set closes ""
    dict for {device gate} [dict get $loop controls] {
        set trace [trace_clock $record $stages $gate]
        set pin [dict get $trace pin]
        if {[dict exists $async $pin]} {
            continue
        }
        if {$clock ne "" && $pin ne $clock} {
            fail LOOP "[dict get $record name]: loop {[dict get $loop nodes]} is cut by both $clock and $pin"
        }
        set clock $pin
        set level [loops::closing_level [dict get [loops::device $record $device] type] \
            [dict get $trace inversions]]
        if {$closes ne "" && $closes != $level} {
            fail LOOP "[dict get $record name]: the cut devices of loop {[dict get $loop nodes]} close at different $pin levels"
        }
        set closes $level
        lappend cut $device
    }
    if {$clock eq ""} {
        fail LOOP "[dict get $record name]: loop {[dict get $loop nodes]} has no clocked cut"
    }
    set keeper ""
    foreach stage $stages {
        if {[lindex $cut 0] in [dict get $stage devices]} {
            set keeper [dict get $stage id]
        }
    }
    set forward [lmap id [dict get $loop stages] {expr {$id eq $keeper ? [continue] : $id}}]
    if {[llength $forward] == 1} {
        set forward [lindex $forward 0]
    }
    return [dict merge $loop [dict create cut $cut clock $clock opens_at [expr {1 - $closes}] \
        keeper $keeper forward $forward]]
}

# pin level that turns on a cut device of this type through the chain,
# which is the level at which the loop closes
proc ::epocharc::loops::closing_level {type inversions} {
    set on_level [expr {$type eq "n" ? 1 : 0}]
    return [expr {$on_level ^ ($inversions % 2)}]
}

proc ::epocharc::loops::device {record name} {
    foreach device [dict get $record devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    ::epocharc::fail LOOP "no device $name"
}
