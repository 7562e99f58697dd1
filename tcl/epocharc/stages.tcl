namespace eval ::epocharc::stages {}

# supplies and input pins cut the channel graph, so a transmission gate
# lands in one stage with the driver in front of it
proc ::epocharc::find_stages {record} {
    set cuts [concat [dict keys [dict get $record supplies]] [dict get $record inputs]]
    set devices [dict get $record devices]
    set outputs [dict get $record outputs]

    # union of devices through shared channel nets
    set owner {}
    set parent {}
    set index 0
    foreach device $devices {
        dict set parent $index $index
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            if {$net in $cuts} {
                continue
            }
            if {[dict exists $owner $net]} {
                set parent [stages::merge $parent $index [dict get $owner $net]]
            } else {
                dict set owner $net $index
            }
        }
        incr index
    }

    set groups {}
    set index 0
    foreach device $devices {
        dict lappend groups [stages::root $parent $index] $index
        incr index
    }

    set gate_users {}
    foreach device $devices {
        dict set gate_users [dict get $device g] 1
    }
    set found {}
    dict for {root members} $groups {
        set names {}
        set nodes {}
        set gates {}
        foreach member $members {
            set device [lindex $devices $member]
            lappend names [dict get $device name]
            foreach terminal {d s} {
                set net [dict get $device $terminal]
                if {$net ni $cuts && $net ni $nodes} {
                    lappend nodes $net
                }
            }
            set gate [dict get $device g]
            if {$gate ni $gates && ![dict exists [dict get $record supplies] $gate]} {
                lappend gates $gate
            }
        }
        set driven [lmap node $nodes {
            expr {[dict exists $gate_users $node] || $node in $outputs ? $node : [continue]}
        }]
        lappend found [dict create first [lindex $members 0] devices $names \
            outputs $driven gate_inputs $gates nodes $nodes]
    }
    return [stages::number $found [dict get $record inputs]]
}

# breadth-first from the input pins in port order, then netlist order
proc ::epocharc::stages::number {found inputs} {
    set order {}
    set queue $inputs
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue net]
        if {[dict exists $seen $net]} {
            continue
        }
        dict set seen $net 1
        set readers {}
        set position 0
        foreach stage $found {
            if {$net in [dict get $stage gate_inputs] && $position ni $order} {
                lappend readers [list [dict get $stage first] $position]
            }
            incr position
        }
        foreach reader [lsort -integer -index 0 $readers] {
            set position [lindex $reader 1]
            lappend order $position
            lappend queue {*}[dict get [lindex $found $position] outputs]
        }
    }
    set rest {}
    set position 0
    foreach stage $found {
        if {$position ni $order} {
            lappend rest [list [dict get $stage first] $position]
        }
        incr position
    }
    foreach item [lsort -integer -index 0 $rest] {
        lappend order [lindex $item 1]
    }

    set stages {}
    set number 0
    foreach position $order {
        set stage [lindex $found $position]
        lappend stages [dict create id S$number devices [dict get $stage devices] \
            outputs [dict get $stage outputs] gate_inputs [dict get $stage gate_inputs] \
            nodes [dict get $stage nodes]]
        incr number
    }
    return $stages
}

proc ::epocharc::stages::root {parent index} {
    while {[dict get $parent $index] != $index} {
        set index [dict get $parent $index]
    }
    return $index
}

proc ::epocharc::stages::merge {parent first second} {
    set first [root $parent $first]
    set second [root $parent $second]
    if {$first < $second} {
        dict set parent $second $first
    } elseif {$second < $first} {
        dict set parent $first $second
    }
    return $parent
}

proc ::epocharc::stage_graph {stages} {
    set graph {}
    foreach stage $stages {
        dict set graph [dict get $stage id] {}
    }
    foreach from $stages {
        foreach to $stages {
            foreach net [dict get $from outputs] {
                if {$net in [dict get $to gate_inputs]} {
                    dict lappend graph [dict get $from id] [dict get $to id]
                    break
                }
            }
        }
    }
    return $graph
}

proc ::epocharc::stage_of_node {stages net} {
    foreach stage $stages {
        if {$net in [dict get $stage nodes]} {
            return $stage
        }
    }
    return {}
}
