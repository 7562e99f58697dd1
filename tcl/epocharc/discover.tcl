namespace eval ::epocharc::discover {
    # stimulus search bounds
    variable depth_limit 8
    variable state_limit 20000
}

::epocharc::define_cmd_args "discover_arcs" {cell}

proc ::epocharc::discover_arcs {args} {
    variable discovery
    parse_key_args "discover_arcs" args keys {} flags {}
    check_argc "discover_arcs" $args 1
    set name [lindex $args 0]
    set record [require_cell "discover_arcs" $name]
    set result [discover::run $record]
    set discovery($name) $result
    write_text [build_path discovery $name.json] [discover::to_json $result]
    return $result
}

proc ::epocharc::discover::run {record} {
    set name [dict get $record name]
    set model [::epocharc::switch_model $record]
    set stages [dict get $model stages]
    set inputs [dict get $record inputs]
    set outputs [dict get $record outputs]
    if {![llength $outputs]} {
        ::epocharc::fail DISCOVER "$name has no output pin"
    }

    # loops and the node behind the first output
    set found [::epocharc::find_loops $model]
    set raw [dict get $found loops]
    if {![llength $raw]} {
        if {[llength [dict get $found recirculations]]} {
            ::epocharc::fail DISCOVER "$name has feedback but no storage loop"
        }
        return [combinational $record $model]
    }
    set loop_nodes {}
    foreach loop $raw {
        lappend loop_nodes {*}[dict get $loop nodes]
    }
    set trace [::epocharc::trace_output $model [lindex $outputs 0] $loop_nodes]
    set iq [dict create node [dict get $trace node] invert [expr {[dict get $trace inversions] % 2}]]

    # asynchronous pins, then cuts and clocks
    set states [stored_states $raw]
    set async [::epocharc::classify_async $model $iq $inputs $states]
    set loops [lmap loop $raw {::epocharc::classify_loop $record $stages $loop $async}]
    set inactive {}
    dict for {pin entry} $async {
        dict set inactive $pin [expr {1 - [dict get $entry level]}]
    }

    set context [dict create name $name record $record model $model inputs $inputs \
        outputs $outputs iq $iq async $async inactive $inactive loop_nodes $loop_nodes states $states]
    set context [group $context $loops]
    set context [dict merge $context [explore $model $inputs $loop_nodes]]
    set arcs [arcs $context]
    set delays [lmap arc $arcs {
        expr {[::epocharc::char::arc_class [dict get $arc timing_type]] eq "delay" ? $arc : [continue]}
    }]
    if {![llength $delays]} {
        ::epocharc::fail REFUSE "$name: the [dict get $context group kind] has no delay arc to an output"
    }

    set result [dict create cell $name inputs $inputs outputs $outputs \
        stages $stages loops [dict get $context loops] \
        recirculations [dict get $found recirculations] \
        clocks [dict get $context clocks] group [dict get $context group] \
        pg_pins [pg_pins $record] pins [pins $context] arcs $arcs]
    return $result
}

proc ::epocharc::discover::combinational {record model} {
    set name [dict get $record name]
    set inputs [dict get $record inputs]
    set functions {}
    foreach output [dict get $record outputs] {
        set table {}
        foreach vector [::epocharc::loops::vectors $inputs] {
            set value [dict get [::epocharc::switch_eval $model $vector] $output]
            if {$value ni {0 1}} {
                ::epocharc::fail DISCOVER "$name: $output is $value for inputs $vector"
            }
            lappend table $value
        }
        dict set functions $output [::epocharc::logic::sop $table $inputs]
    }
    set context [dict create name $name record $record model $model inputs $inputs \
        outputs [dict get $record outputs] kind combinational clock "" functions $functions \
        async {} inactive {} loop_nodes {}]
    set context [dict merge $context [explore $model $inputs {}]]
    set arcs {}
    foreach output [dict get $record outputs] {
        set named [::epocharc::logic::variables [::epocharc::logic::parse [dict get $functions $output]]]
        foreach pin $inputs {
            if {$pin in $named} {
                lappend arcs {*}[delay_arc $context $output $pin {rise fall} combinational {} \
                    [lmap other $named {expr {$other eq $pin ? [continue] : $other}}] $named]
            }
        }
    }
    set arcs [lmap arc $arcs {expr {[dict size $arc] ? $arc : [continue]}}]
    if {![llength $arcs]} {
        ::epocharc::fail REFUSE "$name: the combinational cell has no delay arc to an output"
    }
    return [dict create cell $name inputs $inputs outputs [dict get $record outputs] \
        stages [dict get $model stages] loops {} recirculations {} clocks {} \
        group [dict create kind combinational names {} attributes {}] \
        pg_pins [pg_pins $record] pins [pins $context] \
        arcs $arcs]
}

proc ::epocharc::discover::stored_states {loops} {
    set states [list {}]
    foreach loop $loops {
        set grown {}
        foreach state $states {
            foreach level {0 1} {
                lappend grown [dict merge $state [list [lindex [dict get $loop nodes] 0] $level]]
            }
        }
        set states $grown
    }
    return $states
}

proc ::epocharc::discover::iq_state {iq level} {
    return [list [dict get $iq node] [expr {$level ^ [dict get $iq invert]}]]
}

proc ::epocharc::discover::read_iq {context values} {
    set level [::epocharc::loops::iq_value $values [dict get $context iq]]
    if {$level eq "X"} {
        ::epocharc::fail DISCOVER "[dict get $context name]: IQ is unknown where the model should set it"
    }
    return $level
}

proc ::epocharc::discover::group {context loops} {
    set name [dict get $context name]
    set model [dict get $context model]
    set inputs [dict get $context inputs]
    set iq [dict get $context iq]
    set async [dict get $context async]
    set inactive [dict get $context inactive]

    set output_loop -1
    set index 0
    foreach loop $loops {
        if {[dict get $iq node] in [dict get $loop nodes]} {
            set output_loop $index
        }
        incr index
    }
    set outputs [dict get $context outputs]

    if {[llength $loops] == 2} {
        set slave [lindex $loops $output_loop]
        set master [lindex $loops [expr {1 - $output_loop}]]
        if {[dict get $master clock] ne [dict get $slave clock] \
                || [dict get $master opens_at] == [dict get $slave opens_at]} {
            ::epocharc::fail DISCOVER "$name: two loops that do not open at opposite levels of one pin"
        }
        set kind ff
        set clock [dict get $slave clock]
        set ordered [list [dict merge [dict remove $master closing controls] {id L0 role master}] \
            [dict merge [dict remove $slave closing controls] {id L1 role slave}]]
    } elseif {[llength $loops] == 1} {
        set kind latch
        set clock [dict get [lindex $loops 0] clock]
        set ordered [list [dict merge [dict remove [lindex $loops 0] closing controls] {id L0 role latch}]]
    } else {
        ::epocharc::fail DISCOVER "$name: [llength $loops] storage loops, which no group describes"
    }
    set storage [lindex $ordered end]
    set opens [dict get $storage opens_at]
    set data_pins [lmap pin $inputs {expr {$pin eq $clock || [dict exists $async $pin] ? [continue] : $pin}}]
    set names [concat $data_pins IQ]

    # output functions with IQ held
    set functions {}
    set function_pins [lmap pin $inputs {expr {[dict exists $async $pin] ? [continue] : $pin}}]
    foreach output $outputs {
        set table {}
        foreach vector [::epocharc::loops::vectors [concat $function_pins IQ]] {
            set level [dict get $vector IQ]
            set values [::epocharc::switch_eval $model [dict merge $inactive [dict remove $vector IQ]] \
                -force [iq_state $iq $level]]
            set value [dict get $values $output]
            if {$value ni {0 1}} {
                ::epocharc::fail DISCOVER "$name: $output is $value with IQ held"
            }
            lappend table $value
        }
        dict set functions $output [::epocharc::logic::sop $table [concat $function_pins IQ]]
    }
    set first [dict get $functions [lindex $outputs 0]]
    if {$kind eq "latch" && $clock in [::epocharc::logic::variables [::epocharc::logic::parse $first]]} {
        set kind clock_gate
        if {$opens != 0 || ![::epocharc::logic::equivalent $first "$clock&IQ"]} {
            ::epocharc::fail DISCOVER "$name: a gated clock other than a low-open latch followed by an AND is not handled"
        }
    }

    # the stored value after the clock edge, or through the open latch
    set table {}
    foreach vector [::epocharc::loops::vectors $names] {
        set level [dict get $vector IQ]
        set pins [dict merge $inactive [dict remove $vector IQ]]
        if {$kind eq "ff"} {
            set values [::epocharc::switch_eval $model [dict merge $pins [list $clock [dict get $master opens_at]]] \
                -state [iq_state $iq $level]]
            set values [::epocharc::switch_eval $model [dict merge $pins [list $clock $opens]] -previous $values]
        } else {
            set values [::epocharc::switch_eval $model [dict merge $pins [list $clock $opens]] \
                -state [iq_state $iq $level]]
        }
        lappend table [read_iq $context $values]
    }
    set next [::epocharc::logic::sop $table $names]

    # clear and preset
    set clear {}
    set preset {}
    dict for {pin entry} $async {
        set literal [expr {[dict get $entry level] ? $pin : "!$pin"}]
        if {[dict get $entry value]} {
            lappend preset $literal
        } else {
            lappend clear $literal
        }
    }

    set attributes {}
    set group_names {IQ IQ_N}
    if {$kind eq "ff"} {
        dict set attributes clocked_on [expr {$opens ? $clock : "!$clock"}]
        dict set attributes next_state $next
        set polarity [expr {$opens ? "rising" : "falling"}]
    } elseif {$kind eq "latch"} {
        dict set attributes enable [expr {$opens ? $clock : "!$clock"}]
        dict set attributes data_in $next
        set polarity [expr {$opens ? "high" : "low"}]
    } else {
        dict set attributes clock_gating_integrated_cell latch_posedge
        set group_names {IQ}
        set polarity rising
    }
    if {[llength $clear]} {
        dict set attributes clear [join $clear " | "]
    }
    if {[llength $preset]} {
        dict set attributes preset [join $preset " | "]
    }
    if {[llength $clear] && [llength $preset]} {
        lassign [both_asserted $context $functions] var1 var2
        dict set attributes clear_preset_var1 $var1
        dict set attributes clear_preset_var2 $var2
    }
    set group [dict create kind $kind names $group_names attributes $attributes]
    if {$kind eq "clock_gate"} {
        dict set group statetable [statetable $context $clock $data_pins]
    }

    # pin functions in the group's names
    foreach output $outputs {
        set function [dict get $functions $output]
        if {$kind ne "clock_gate" && [::epocharc::logic::equivalent $function "!IQ"]} {
            dict set functions $output IQ_N
        }
    }

    set clocks [dict create $clock [dict create polarity $polarity \
        loops [lmap loop $ordered {dict get $loop id}]]]
    return [dict merge $context [dict create kind $kind clock $clock opens $opens \
        master_opens [expr {$kind eq "ff" ? [dict get $master opens_at] : $opens}] \
        data_pins $data_pins next $next functions $functions loops $ordered \
        clocks $clocks group $group]]
}

proc ::epocharc::discover::both_asserted {context functions} {
    set model [dict get $context model]
    set asserted {}
    dict for {pin entry} [dict get $context async] {
        dict set asserted $pin [dict get $entry level]
    }
    set others [lmap pin [dict get $context inputs] {expr {[dict exists $asserted $pin] ? [continue] : $pin}}]
    set inverse ""
    dict for {output function} $functions {
        if {[::epocharc::logic::equivalent $function "!IQ"]} {
            set inverse $output
            break
        }
    }
    set seen {}
    foreach vector [::epocharc::loops::vectors $others] {
        foreach state [dict get $context states] {
            set values [::epocharc::switch_eval $model [dict merge $vector $asserted] -state $state]
            set true [read_iq $context $values]
            if {$inverse ne ""} {
                set false [dict get $values $inverse]
            } else {
                set false [expr {1 - $true}]
            }
            dict set seen [list $true $false] 1
        }
    }
    if {[dict size $seen] != 1 || [lindex [dict keys $seen] 0 1] ni {0 1}} {
        ::epocharc::fail DISCOVER "[dict get $context name]: IQ with both asynchronous pins asserted depends on the other pins"
    }
    return [lmap level [lindex [dict keys $seen] 0] {expr {$level ? "H" : "L"}}]
}

proc ::epocharc::discover::statetable {context clock enables} {
    set model [dict get $context model]
    set iq [dict get $context iq]
    set rows {}
    foreach level {0 1} {
        set outcomes {}
        foreach vector [::epocharc::loops::vectors $enables] {
            set results {}
            foreach stored {0 1} {
                set values [::epocharc::switch_eval $model [dict merge $vector [list $clock $level]] \
                    -state [iq_state $iq $stored]]
                lappend results [read_iq $context $values]
            }
            if {$results eq {0 1}} {
                set next N
            } elseif {[lindex $results 0] == [lindex $results 1]} {
                set next [expr {[lindex $results 0] ? "H" : "L"}]
            } else {
                set next I
            }
            lappend outcomes [list $vector $next]
        }
        set distinct [lsort -unique [lmap item $outcomes {lindex $item 1}]]
        set clock_level [expr {$level ? "H" : "L"}]
        if {[llength $distinct] == 1} {
            lappend rows [concat $clock_level [lrepeat [llength $enables] -] - $distinct]
        } else {
            foreach item $outcomes {
                lassign $item vector next
                lappend rows [concat $clock_level [lmap pin $enables {
                    expr {[dict get $vector $pin] ? "H" : "L"}
                }] - $next]
            }
        }
    }
    set table [join [lmap row $rows {
        format "%s : %s : %s" [join [lrange $row 0 end-2]] [lindex $row end-1] [lindex $row end]
    }] ", "]
    return [dict create inputs [concat $clock $enables] internal IQ table $table]
}

proc ::epocharc::discover::pg_pins {record} {
    set pins {}
    set bias {primary_ground pwell primary_power nwell}
    set by_role {}
    dict for {pin role} [dict get $record supplies] {
        dict set by_role $role $pin
    }
    foreach pin [lsort [dict keys [dict get $record supplies]]] {
        set role [dict get $record supplies $pin]
        if {$role in {primary_power primary_ground}} {
            dict set pins $pin [dict create pg_type $role \
                related_bias_pin [dict get $by_role [dict get $bias $role]] voltage_name $pin]
        } else {
            dict set pins $pin [dict create pg_type $role physical_connection device_layer voltage_name $pin]
        }
    }
    return $pins
}

proc ::epocharc::discover::pins {context} {
    set record [dict get $context record]
    set power ""
    set ground ""
    dict for {pin role} [dict get $record supplies] {
        if {$role eq "primary_power"} { set power $pin }
        if {$role eq "primary_ground"} { set ground $pin }
    }
    set kind [dict get $context kind]
    set pins {}
    foreach pin [dict get $context inputs] {
        set entry [dict create direction input clock [expr {$pin eq [dict get $context clock] ? "true" : "false"}]]
        if {$kind eq "combinational"} {
            set entry [dict create direction input]
        }
        if {$kind eq "clock_gate"} {
            if {$pin eq [dict get $context clock]} {
                dict set entry clock_gate_clock_pin true
            } else {
                dict set entry clock_gate_enable_pin true
            }
        }
        dict set entry related_power_pin $power
        dict set entry related_ground_pin $ground
        dict set pins $pin $entry
    }
    foreach pin [dict get $context outputs] {
        set function [dict get $context functions $pin]
        if {$kind eq "clock_gate"} {
            set entry [dict create direction output clock_gate_out_pin true state_function $function]
        } else {
            set entry [dict create direction output function $function]
        }
        dict set entry related_power_pin $power
        dict set entry related_ground_pin $ground
        dict set pins $pin $entry
    }

    # the statetable's node, which state_function names
    if {$kind eq "clock_gate"} {
        set node [dict get $context group statetable internal]
        dict set pins $node [dict create direction internal internal_node $node \
            related_power_pin $power related_ground_pin $ground]
    }
    return $pins
}

# breadth-first from all X, so the first match of a goal has the fewest steps
proc ::epocharc::discover::explore {model inputs loop_nodes} {
    variable depth_limit
    variable state_limit
    set nodes [dict get $model nodes]
    set states {}
    set seen {}
    set level {}
    foreach vector [::epocharc::loops::vectors $inputs] {
        set values [::epocharc::switch_eval $model $vector]
        set key [state_key $inputs $nodes $values]
        if {![dict exists $seen $key]} {
            dict set seen $key 1
            lappend states [list $vector $values [list $vector]]
            lappend level [expr {[llength $states] - 1}]
        }
    }
    for {set depth 2} {$depth <= $depth_limit && [llength $level]} {incr depth} {
        set next {}
        foreach index $level {
            lassign [lindex $states $index] vector values steps
            foreach pin $inputs {
                set flipped [expr {[dict get $vector $pin] ? 0 : 1}]
                set changed [dict replace $vector $pin $flipped]
                set after [::epocharc::switch_eval $model $changed -previous $values]
                set key [state_key $inputs $nodes $after]
                if {[dict exists $seen $key]} {
                    continue
                }
                dict set seen $key 1
                lappend states [list $changed $after [concat $steps [list [list $pin $flipped]]]]
                lappend next [expr {[llength $states] - 1}]
                if {[llength $states] > $state_limit} {
                    ::epocharc::fail DISCOVER "[dict get $model name]: more than $state_limit reachable states"
                }
            }
        }
        set level $next
    }

    # index of known states by input vector
    set by_inputs {}
    set index 0
    foreach state $states {
        lassign $state vector values
        set known 1
        foreach node $loop_nodes {
            if {[dict get $values $node] ni {0 1}} {
                set known 0
                break
            }
        }
        if {$known} {
            dict lappend by_inputs [vector_key $inputs $vector] $index
        }
        incr index
    }
    return [dict create reachable $states by_inputs $by_inputs]
}

proc ::epocharc::discover::state_key {inputs nodes values} {
    return [join [lmap net [concat $inputs $nodes] {dict get $values $net}] ""]
}

proc ::epocharc::discover::vector_key {inputs vector} {
    return [join [lmap pin $inputs {dict get $vector $pin}] ""]
}

proc ::epocharc::discover::event_levels {model values vector events output} {
    set levels {}
    foreach event $events {
        dict set vector [dict get $event pin] [expr {[dict get $event edge] eq "rise" ? 1 : 0}]
        set values [::epocharc::switch_eval $model $vector -previous $values]
        lappend levels [dict get $values $output]
    }
    return $levels
}

proc ::epocharc::discover::find_state {context vector output from events test {swapped {}}} {
    set model [dict get $context model]
    set key [vector_key [dict get $context inputs] $vector]
    if {![dict exists $context by_inputs $key]} {
        return {}
    }
    foreach index [dict get $context by_inputs $key] {
        lassign [lindex [dict get $context reachable] $index] state_vector values steps
        if {[dict get $values $output] ne $from} {
            continue
        }
        set levels [event_levels $model $values $vector $events $output]
        set after [lindex $levels end]

        # A held output must hold after every event, not only at the end:
        # dfbbp_1's SET_B pulse with RESET_B held low sets Q while both are
        # asserted, and clears it again when SET_B is released.
        if {$test eq "::epocharc::discover::stays"} {
            foreach level $levels {
                if {$level ne $from} {
                    set after $level
                    break
                }
            }
        }
        set other ""
        if {[llength $swapped]} {
            set other [lindex [event_levels $model $values $vector $swapped $output] end]
        }
        if {[{*}$test $from $after $other]} {
            return [dict create steps $steps to $after other $other]
        }
    }
    return {}
}

proc ::epocharc::discover::changes {from to other} {
    return [expr {$to ne $from && $to in {0 1}}]
}

proc ::epocharc::discover::stays {from to other} {
    return [expr {$to eq $from}]
}

proc ::epocharc::discover::stimulus {side steps events output from to} {
    return [dict create side $side steps $steps events $events output $output from $from to $to]
}

proc ::epocharc::discover::edge_level {edge} {
    return [expr {$edge eq "rise" ? 1 : 0}]
}

proc ::epocharc::discover::edge_to {level} {
    return [expr {$level ? "rise" : "fall"}]
}

proc ::epocharc::discover::arc_id {pin related type when {sense ""}} {
    set id $pin/$related/$type
    if {$sense ne ""} {
        append id /$sense
    }
    if {$when ne ""} {
        append id /$when
    }
    return $id
}

proc ::epocharc::discover::sides {context exclude held} {
    set varying [lmap pin [dict get $context inputs] {
        expr {$pin in $exclude || [dict exists $held $pin] ? [continue] : $pin}
    }]
    set result {}
    foreach vector [::epocharc::loops::vectors $varying] {
        set side {}
        foreach pin [dict get $context inputs] {
            if {$pin in $exclude} {
                continue
            }
            dict set side $pin [expr {[dict exists $held $pin] ? [dict get $held $pin] : [dict get $vector $pin]}]
        }
        lappend result $side
    }
    return $result
}

proc ::epocharc::discover::arcs {context} {
    set kind [dict get $context kind]
    set clock [dict get $context clock]
    set opens [dict get $context opens]
    set inactive [dict get $context inactive]
    set async [dict get $context async]
    set outputs [dict get $context outputs]
    set observed [lindex $outputs 0]
    set named [::epocharc::logic::variables [::epocharc::logic::parse [dict get $context next]]]
    set support [lmap pin [dict get $context inputs] {expr {$pin in $named ? $pin : [continue]}}]
    set async_pins [dict keys $async]
    set governing [concat $support $async_pins $clock]
    set arcs {}

    # delay arcs
    foreach output $outputs {
        if {$kind eq "ff"} {
            lappend arcs {*}[delay_arc $context $output $clock [list [edge_to $opens]] \
                [expr {$opens ? "rising_edge" : "falling_edge"}] $inactive \
                [concat $support $async_pins] $governing]
        } elseif {$kind eq "latch"} {
            foreach pin $support {
                lappend arcs {*}[delay_arc $context $output $pin {rise fall} combinational \
                    [dict merge $inactive [list $clock $opens]] [concat $clock $async_pins] $governing]
            }
            lappend arcs {*}[delay_arc $context $output $clock [list [edge_to $opens]] \
                [expr {$opens ? "rising_edge" : "falling_edge"}] $inactive \
                [concat $support $async_pins] $governing]
        } else {
            lappend arcs {*}[delay_arc $context $output $clock {rise fall} combinational \
                $inactive $support $governing]
        }
        foreach pin $async_pins {
            set level [dict get $async $pin level]
            lappend arcs {*}[delay_arc $context $output $pin [list [edge_to $level]] async \
                [dict remove $inactive $pin] [concat $async_pins $clock $support] $governing]
        }
    }

    # setup and hold at the closing edge of the clock or enable
    set capture [expr {$kind eq "ff" ? $opens : 1 - $opens}]
    set suffix [expr {$capture ? "rising" : "falling"}]
    foreach pin $support {
        foreach check {setup hold} {
            lappend arcs [constraint_arc $context $pin $clock [edge_to $capture] $check \
                ${check}_$suffix $inactive $observed [concat $async_pins $clock]]
        }
    }
    foreach pin $async_pins {
        foreach check {recovery removal} {
            lappend arcs [constraint_arc $context $pin $clock [edge_to $capture] $check \
                ${check}_$suffix [dict remove $inactive $pin] $observed [concat $async_pins $support]]
        }
    }

    # pulse widths
    if {$kind eq "ff"} {
        lappend arcs [pulse_arc $context $clock {rise fall} $inactive $observed [concat $support $async_pins]]
    } else {
        lappend arcs [pulse_arc $context $clock [list [edge_to $opens]] $inactive $observed \
            [concat $support $async_pins]]
    }
    foreach pin $async_pins {
        set level [dict get $async $pin level]
        lappend arcs [pulse_arc $context $pin [list [edge_to $level]] [dict remove $inactive $pin] \
            $observed [concat $async_pins $clock $support]]
    }
    return [lmap arc $arcs {expr {[dict size $arc] ? $arc : [continue]}}]
}

proc ::epocharc::discover::delay_arc {context output related edges type held priority governing} {
    set cases {}
    set pairs {}
    set targets {}
    set blocked {}
    foreach edge $edges {
        set pre [expr {1 - [edge_level $edge]}]
        set events [list [dict create pin $related edge $edge role related]]
        foreach side [sides $context [list $related] $held] {
            set vector [dict merge $side [list $related $pre]]
            set hit 0
            foreach from {0 1} {
                set found [find_state $context $vector $output $from $events ::epocharc::discover::changes]
                if {![dict size $found]} {
                    continue
                }
                set to [dict get $found to]
                set output_edge [edge_to $to]
                dict lappend cases $output_edge [stimulus $side [dict get $found steps] $events $output $from $to]
                dict set pairs [list $edge $output_edge] 1
                dict set targets $to 1
                set hit 1
            }
            dict for {pin level} $side {
                dict lappend blocked $pin,$level $hit
            }
        }
    }
    if {![dict size $cases]} {
        return {}
    }
    if {$type eq "async"} {
        if {[dict size $targets] != 1} {
            ::epocharc::fail DISCOVER "[dict get $context name]: $related drives $output both ways"
        }
        set type [expr {[lindex [dict keys $targets] 0] ? "preset" : "clear"}]
    }

    # sense from the edges seen
    set following 0
    set inverting 0
    foreach pair [dict keys $pairs] {
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            set following 1
        } else {
            set inverting 1
        }
    }
    set sense [expr {$following && $inverting ? "non_unate" : ($following ? "positive_unate" : "negative_unate")}]

    set when [when_condition $blocked $governing]
    set ordered {}
    foreach key {rise fall} {
        if {[dict exists $cases $key]} {
            dict set ordered $key [dict get $cases $key]
        }
    }
    set tables {}
    if {[dict exists $ordered rise]} {
        lappend tables cell_rise rise_transition
    }
    if {[dict exists $ordered fall]} {
        lappend tables cell_fall fall_transition
    }
    if {$type ne "combinational" || $sense ne "non_unate"} {
        set base [lindex [dict values $ordered] 0 0]
        set opposite [opposite $context $base $priority]
        return [list [dict create id [arc_id $output $related $type $when] pin $output related_pin $related \
            timing_type $type timing_sense $sense when $when tables $tables cases $ordered opposite $opposite]]
    }

    # A pin that moves the output both ways is written as a positive_unate
    # and a negative_unate group, as the kit does, because one non_unate
    # table would give both input edges the delay of the slower one.
    set halves {}
    foreach half {positive_unate negative_unate} {
        set kept {}
        foreach key [dict keys $ordered] {
            foreach stimulus [dict get $ordered $key] {
                set edge [dict get [lindex [dict get $stimulus events] 0] edge]
                if {($edge eq $key) == ($half eq "positive_unate")} {
                    dict lappend kept $key $stimulus
                }
            }
        }
        set tables {}
        foreach key [dict keys $kept] {
            lappend tables {*}[expr {$key eq "rise" ? {cell_rise rise_transition} : {cell_fall fall_transition}}]
        }
        set base [lindex [dict values $kept] 0 0]
        lappend halves [dict create id [arc_id $output $related $type $when $half] pin $output \
            related_pin $related timing_type $type timing_sense $half when $when tables $tables \
            cases $kept opposite [opposite $context $base $priority]]
    }
    return $halves
}

# a pin named by the group's functions needs no when
proc ::epocharc::discover::when_condition {blocked governing} {
    set literals {}
    dict for {key hits} $blocked {
        lassign [split $key ,] pin level
        if {$pin in $governing || [lsearch -exact $hits 1] >= 0} {
            continue
        }
        lappend literals [expr {$level ? "!$pin" : $pin}]
    }
    return [join [lsort -unique $literals] &]
}

# a moved side pin first, then the output already at its target, then a
# moved pin that forces the output (a NAND input)
proc ::epocharc::discover::opposite {context base priority {swapped {}}} {
    set side [dict get $base side]
    set events [dict get $base events]
    set output [dict get $base output]
    set from [dict get $base from]
    set order [concat [lmap pin $priority {expr {[dict exists $side $pin] ? $pin : [continue]}}] \
        [lmap pin [dict keys $side] {expr {$pin in $priority ? [continue] : $pin}}]]
    set pre [pre_levels $events]
    foreach pin $order {
        set moved [dict replace $side $pin [expr {1 - [dict get $side $pin]}]]
        set found [find_state $context [dict merge $moved $pre] $output $from $events ::epocharc::discover::stays]
        if {[dict size $found]} {
            return [stimulus $moved [dict get $found steps] $events $output $from $from]
        }
    }
    set target [dict get $base to]
    set found [find_state $context [dict merge $side $pre] $output $target $events ::epocharc::discover::stays]
    if {[dict size $found]} {
        return [stimulus $side [dict get $found steps] $events $output $target $target]
    }
    foreach pin $order {
        set moved [dict replace $side $pin [expr {1 - [dict get $side $pin]}]]
        set found [find_state $context [dict merge $moved $pre] $output $target $events ::epocharc::discover::stays]
        if {[dict size $found]} {
            return [stimulus $moved [dict get $found steps] $events $output $target $target]
        }
    }
    return {}
}

proc ::epocharc::discover::pre_levels {events} {
    set levels {}
    foreach event $events {
        set pin [dict get $event pin]
        if {![dict exists $levels $pin]} {
            dict set levels $pin [expr {1 - [edge_level [dict get $event edge]]}]
        }
    }
    return $levels
}

proc ::epocharc::discover::setup_test {from to other} {
    return [expr {$to in {0 1} && $to ne $from && $other ne $to}]
}

proc ::epocharc::discover::flat_test {from to other} {
    return [expr {$to in {0 1} && $other ne $to}]
}

proc ::epocharc::discover::removal_test {from to other} {
    return [expr {$to in {0 1} && $to eq $from && $other ne $to}]
}

# a stimulus is kept only where the two event orders give different
# outputs; where no setup or hold stimulus moves the output (an enable
# falling onto the stored value, a latch already following its data) the
# output stays and only a violation moves it
proc ::epocharc::discover::constraint_arc {context pin related related_edge check type held observed priority} {
    set async [dict get $context async]
    if {$check in {recovery removal}} {
        set edges [list [edge_to [expr {1 - [dict get $async $pin level]}]]]
    } else {
        set edges {rise fall}
    }
    set related_event [dict create pin $related edge $related_edge role related]
    set cases {}
    set swaps {}
    foreach edge $edges {
        set constrained_event [dict create pin $pin edge $edge role constrained]
        if {$check in {setup recovery}} {
            set events [list $constrained_event $related_event]
        } else {
            set events [list $related_event $constrained_event]
        }
        set swapped [lreverse $events]
        set pre [pre_levels $events]
        foreach side [sides $context [list $pin $related] $held] {
            set vector [dict merge $side $pre]
            set tests [dict get {setup {setup_test flat_test} recovery setup_test
                hold {setup_test flat_test} removal removal_test} $check]
            set found {}
            foreach test $tests {
                foreach from {0 1} {
                    set found [find_state $context $vector $observed $from $events \
                        ::epocharc::discover::$test $swapped]
                    if {[dict size $found]} {
                        break
                    }
                }
                if {[dict size $found]} {
                    break
                }
            }
            if {![dict size $found]} {
                continue
            }
            set to [dict get $found to]
            set other [dict get $found other]
            dict lappend cases $edge [stimulus $side [dict get $found steps] $events $observed $from $to]
            set swap {}
            if {$other in {0 1} && $other ne $to} {
                set swap [stimulus $side [dict get $found steps] $swapped $observed $from $other]
            }
            dict lappend swaps $edge $swap
        }
    }
    if {![dict size $cases]} {
        return {}
    }

    # A case that holds the output (removal, or a hold onto the stored
    # value) is paired with its events in the other order, which move it.
    foreach edge {rise fall} {
        if {[dict exists $cases $edge]} {
            set base [lindex [dict get $cases $edge] 0]
            set swap [lindex [dict get $swaps $edge] 0]
            break
        }
    }
    if {[dict get $base from] == [dict get $base to] && [dict size $swap]} {
        return [finish_constraint $context $pin $related $type $observed $cases $priority $swap]
    }

    # A latch or clock-gate setup has no side pin that blocks it, because
    # the closed enable is the blocking state. Its events in the other order
    # leave the output where it was.
    set arc [finish_constraint $context $pin $related $type $observed $cases $priority]
    if {![dict size [dict get $arc opposite]] && [dict size $swap]} {
        dict set arc opposite $swap
    }
    return $arc
}

proc ::epocharc::discover::finish_constraint {context pin related type observed cases priority {opposite ""}} {
    set ordered {}
    set tables {}
    foreach key {rise fall} {
        if {[dict exists $cases $key]} {
            dict set ordered $key [dict get $cases $key]
            lappend tables ${key}_constraint
        }
    }
    if {$opposite eq ""} {
        set opposite [opposite $context [lindex [dict values $ordered] 0 0] $priority]
    }
    return [dict create id [arc_id $pin $related $type ""] pin $pin related_pin $related \
        timing_type $type when "" related_output_pin $observed tables $tables cases $ordered \
        opposite $opposite]
}

# rise is a high pulse, fall a low one; every stimulus kept moves the
# output the same way, upward where any side state allows it
proc ::epocharc::discover::pulse_arc {context pin senses held observed priority} {
    set cases {}
    foreach sense $senses {
        set other [expr {$sense eq "rise" ? "fall" : "rise"}]
        set events [list [dict create pin $pin edge $sense role pulse] [dict create pin $pin edge $other role pulse]]
        set pre [pre_levels $events]
        set found_by {0 {} 1 {}}
        foreach side [sides $context [list $pin] $held] {
            foreach from {0 1} {
                set found [find_state $context [dict merge $side $pre] $observed $from $events \
                    ::epocharc::discover::changes]
                if {[dict size $found]} {
                    dict lappend found_by [dict get $found to] \
                        [stimulus $side [dict get $found steps] $events $observed $from [dict get $found to]]
                }
            }
        }
        # both output edges, because a flip-flop can need a longer pulse to
        # take a 0 than a 1 (a low clock pulse of 228 ps fails to load 0 into
        # sdfxtp_1, where 217 ps loads 1)
        set both [concat [dict get $found_by 1] [dict get $found_by 0]]
        if {[llength $both]} {
            dict set cases $sense $both
        }
    }
    if {![dict size $cases]} {
        return {}
    }
    return [finish_constraint $context $pin $pin min_pulse_width $observed $cases $priority]
}

proc ::epocharc::discover::to_json {result} {
    set stimulus {object {side {dict number} steps {list {dict number}}
        events {list {dict string}} output string from number to number}}
    set arc [list object [list id string pin string related_pin string timing_type string \
        timing_sense string when string related_output_pin string tables {list string} \
        cases [list dict [list list $stimulus]] opposite $stimulus]]
    set type [list object [list \
        cell string inputs {list string} outputs {list string} \
        stages {list {object {id string devices {list string} outputs {list string}
            gate_inputs {list string} nodes {list string}}}} \
        loops {list {object {id string role string nodes {list string} stages {list string}
            forward string keeper string cut {list string} clock string opens_at number}}} \
        recirculations {list {object {id string stages {list string} nodes {list string}}}} \
        clocks {dict {object {polarity string loops {list string}}}} \
        group {object {kind string names {list string} attributes {dict string}
            statetable {object {inputs {list string} internal string table string}}}} \
        pg_pins {dict {dict string}} pins {dict {dict string}} \
        arcs [list list $arc]]]
    set result [dict replace $result arcs [lmap item [dict get $result arcs] {
        if {![dict size [dict get $item opposite]]} {
            set item [dict remove $item opposite]
        }
        set item
    }]]
    return [::epocharc::json_value $result $type]\n
}
