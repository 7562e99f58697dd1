namespace eval ::epocharc::switch {
    variable tokens 0
    variable memo
    array set memo {}

    # a node driven both ways follows the stronger side only beyond this ratio
    variable fight_ratio 2.0
}

proc ::epocharc::switch_model {record} {
    variable switch::tokens
    set stages [find_stages $record]
    set rails {}
    dict for {pin role} [dict get $record supplies] {
        dict set rails $pin [expr {$role in {primary_power nwell} ? 1 : 0}]
    }
    set inputs [dict get $record inputs]
    set by_name {}
    foreach device [dict get $record devices] {
        dict set by_name [dict get $device name] $device
    }

    set solve {}
    set fanout {}
    set nodes {}
    set index 0
    foreach stage $stages {
        set devices {}
        set watch {}
        foreach name [dict get $stage devices] {
            set device [dict get $by_name $name]
            set resistance [expr {[dict get $device l] / ([dict get $device w] * [dict get $device m])}]
            set gate [dict get $device g]
            lappend devices [list $name [dict get $device d] [dict get $device s] $gate \
                [dict get $device type] $resistance]
            foreach net [list $gate [dict get $device d] [dict get $device s]] {
                if {$net ni $watch} {
                    lappend watch $net
                }
            }
            if {![dict exists $fanout $gate] || $index ni [dict get $fanout $gate]} {
                dict lappend fanout $gate $index
            }
        }
        foreach net [list {*}$inputs {*}[dict keys $rails]] {
            if {$net in $watch && (![dict exists $fanout $net] || $index ni [dict get $fanout $net])} {
                dict lappend fanout $net $index
            }
        }
        lappend solve [dict create nodes [dict get $stage nodes] devices $devices watch $watch]
        lappend nodes {*}[dict get $stage nodes]
        incr index
    }
    # a gate net that nothing drives stays X
    set undriven {}
    foreach net [dict keys $fanout] {
        if {$net ni $nodes && $net ni $inputs && ![dict exists $rails $net]} {
            dict set undriven $net X
        }
    }
    return [dict create name [dict get $record name] token [incr tokens] \
        inputs $inputs outputs [dict get $record outputs] rails [dict merge $undriven $rails] \
        nodes $nodes stages $stages solve $solve fanout $fanout \
        limit [expr {4 * [llength $nodes]}]]
}

# -state values are held while the rest settles and then released, -force
# values for the whole run; -previous carries node values over (default X)
proc ::epocharc::switch_eval {model inputs args} {
    set options [dict merge {-state {} -force {} -previous {} -limit {}} $args]
    if {[dict size $options] != 4} {
        fail USAGE "switch_eval: unknown option among [dict keys $args]"
    }
    set limit [dict get $options -limit]
    if {$limit eq ""} {
        set limit [dict get $model limit]
    }

    set values [dict get $model rails]
    foreach pin [dict get $model inputs] {
        if {![dict exists $inputs $pin]} {
            fail SWITCH "switch_eval: no level for input $pin"
        }
        set level [dict get $inputs $pin]
        if {$level ni {0 1 X Z}} {
            fail SWITCH "switch_eval: level \"$level\" of $pin is not 0, 1, X or Z"
        }
        dict set values $pin $level
    }
    set previous [dict get $options -previous]
    foreach node [dict get $model nodes] {
        dict set values $node [expr {[dict exists $previous $node] ? [dict get $previous $node] : "X"}]
    }
    foreach {node level} [dict merge [dict get $options -state] [dict get $options -force]] {
        if {$node ni [dict get $model nodes]} {
            fail SWITCH "switch_eval: $node is not a node of [dict get $model name]"
        }
        dict set values $node $level
    }

    set force [dict get $options -force]
    if {[dict size [dict get $options -state]]} {
        set values [switch::settle $model $values [dict merge [dict get $options -state] $force] $limit]
    }
    return [switch::settle $model $values $force $limit]
}

proc ::epocharc::switch::settle {model values forced limit} {
    set solve [dict get $model solve]
    set fanout [dict get $model fanout]
    set active {}
    for {set index 0} {$index < [llength $solve]} {incr index} {
        lappend active $index
    }
    set rounds 0
    while 1 {
        set changes {}
        foreach index $active {
            dict for {node level} [solve $model $index $values $forced] {
                if {[dict get $values $node] ne $level} {
                    dict set changes $node $level
                }
            }
        }
        if {![dict size $changes]} {
            return $values
        }
        incr rounds
        if {$rounds > $limit} {
            ::epocharc::fail OSCILLATION "[dict get $model name] oscillates: nodes still change after $limit rounds ([join [dict keys $changes] {, }])"
        }
        set values [dict merge $values $changes]
        set next {}
        foreach node [dict keys $changes] {
            if {[dict exists $fanout $node]} {
                foreach index [dict get $fanout $node] {
                    dict set next $index 1
                }
            }
        }
        set active [lsort -integer [dict keys $next]]
    }
}

proc ::epocharc::switch::conduction {type gate} {
    if {$gate eq "1"} {
        return [expr {$type eq "n" ? "on" : "off"}]
    }
    if {$gate eq "0"} {
        return [expr {$type eq "p" ? "on" : "off"}]
    }
    return maybe
}

# strength is the series W/L of the strongest path from a rail or pin, and
# a device with its gate at X or Z may or may not conduct
proc ::epocharc::switch::solve {model index values forced} {
    variable memo
    variable fight_ratio
    set info [lindex [dict get $model solve] $index]
    set nodes [dict get $info nodes]
    set key [dict get $model token],$index,[join [lmap net [dict get $info watch] {dict get $values $net}] ,]
    foreach node $nodes {
        append key [expr {[dict exists $forced $node] ? "f" : "."}]
    }
    if {[info exists memo($key)]} {
        return $memo($key)
    }
    if {[array size memo] > 500000} {
        array unset memo
    }

    set edges {definite {} maybe {}}
    foreach device [dict get $info devices] {
        lassign $device name drain source gate type resistance
        set state [conduction $type [dict get $values $gate]]
        if {$state eq "off"} {
            continue
        }
        if {$state eq "on"} {
            dict lappend edges definite [list $drain $source $resistance]
        }
        dict lappend edges maybe [list $drain $source $resistance]
    }

    # held nodes are neither sources nor conduits
    set free {}
    foreach node $nodes {
        if {![dict exists $forced $node]} {
            dict set free $node 1
        }
    }
    set sources {}
    foreach net [dict get $info watch] {
        if {$net ni $nodes} {
            dict set sources $net [dict get $values $net]
        }
    }
    foreach mode {definite maybe} {
        foreach level {0 1} {
            set distance($mode,$level) [reach [dict get $edges $mode] $free $sources $level [expr {$mode eq "maybe"}]]
        }
    }

    set result {}
    foreach node [dict keys $free] {
        set strong1 [strength $distance(definite,1) $node]
        set strong0 [strength $distance(definite,0) $node]
        set weak1 [strength $distance(maybe,1) $node]
        set weak0 [strength $distance(maybe,0) $node]
        set before [dict get $values $node]
        if {$strong1 > 0 && $strong1 > $fight_ratio * $weak0} {
            set level 1
        } elseif {$strong0 > 0 && $strong0 > $fight_ratio * $weak1} {
            set level 0
        } elseif {$weak1 == 0 && $weak0 == 0} {
            set level $before
        } elseif {$weak0 == 0} {
            set level [expr {$before eq "1" ? 1 : "X"}]
        } elseif {$weak1 == 0} {
            set level [expr {$before eq "0" ? 0 : "X"}]
        } else {
            set level X
        }
        dict set result $node $level
    }
    set memo($key) $result
    return $result
}

proc ::epocharc::switch::strength {distances node} {
    if {[dict exists $distances $node]} {
        return [expr {1.0 / [dict get $distances $node]}]
    }
    return 0
}

# least series L/W to each free node
proc ::epocharc::switch::reach {edges free sources level unknown} {
    set distances {}
    foreach edge $edges {
        lassign $edge a b resistance
        foreach {from to} [list $a $b $b $a] {
            if {![dict exists $sources $from] || ![dict exists $free $to]} {
                continue
            }
            set source [dict get $sources $from]
            if {$source eq $level || ($unknown && $source in {X Z})} {
                if {![dict exists $distances $to] || [dict get $distances $to] > $resistance} {
                    dict set distances $to $resistance
                }
            }
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach edge $edges {
            lassign $edge a b resistance
            foreach {from to} [list $a $b $b $a] {
                if {![dict exists $distances $from] || ![dict exists $free $to]} {
                    continue
                }
                set through [expr {[dict get $distances $from] + $resistance}]
                if {![dict exists $distances $to] || [dict get $distances $to] > $through + 1e-12} {
                    dict set distances $to $through
                    set changed 1
                }
            }
        }
    }
    return $distances
}

# devices of the strongest path that sets target, from the source; with
# through given the path must pass a device gated by that net
proc ::epocharc::switch_path {model values target {through ""}} {
    set level [dict get $values $target]
    if {$level ni {0 1}} {
        return {}
    }
    set index -1
    set position 0
    foreach info [dict get $model solve] {
        if {$target in [dict get $info nodes]} {
            set index $position
            break
        }
        incr position
    }
    if {$index < 0} {
        return {}
    }
    set info [lindex [dict get $model solve] $index]
    set nodes [dict get $info nodes]

    set distances {}
    set previous {}
    set edges {}
    foreach device [dict get $info devices] {
        lassign $device name drain source gate type resistance
        if {[switch::conduction $type [dict get $values $gate]] ne "on"} {
            continue
        }
        lappend edges [list $name $drain $source $resistance [expr {$through eq "" || $gate eq $through}]]
    }
    foreach edge $edges {
        lassign $edge name a b resistance marks
        foreach {from to} [list $a $b $b $a] {
            if {$from in $nodes || $to ni $nodes} {
                continue
            }
            if {[dict exists $values $from] && [dict get $values $from] eq $level} {
                set state [list $to $marks]
                if {![dict exists $distances $state] || [dict get $distances $state] > $resistance} {
                    dict set distances $state $resistance
                    dict set previous $state [list {} $name]
                }
            }
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach edge $edges {
            lassign $edge name a b resistance marks
            foreach {from to} [list $a $b $b $a] {
                if {$to ni $nodes} {
                    continue
                }
                foreach passed {0 1} {
                    set state [list $from $passed]
                    if {![dict exists $distances $state]} {
                        continue
                    }
                    if {$from eq $target} {
                        continue
                    }
                    set next [list $to [expr {$passed || $marks}]]
                    set total [expr {[dict get $distances $state] + $resistance}]
                    if {![dict exists $distances $next] || [dict get $distances $next] > $total + 1e-12} {
                        dict set distances $next $total
                        dict set previous $next [list $state $name]
                        set changed 1
                    }
                }
            }
        }
    }
    set state [list $target 1]
    if {![dict exists $distances $state]} {
        return {}
    }
    set path {}
    while {$state ne ""} {
        lassign [dict get $previous $state] state name
        set path [linsert $path 0 $name]
    }
    return $path
}
