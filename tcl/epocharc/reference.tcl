namespace eval ::epocharc::reference {
    variable group_attributes {
        clocked_on next_state clear preset clear_preset_var1 clear_preset_var2
        enable data_in clock_gating_integrated_cell
    }
    variable expression_attributes {clocked_on next_state clear preset enable data_in}
    variable delay_types {
        combinational combinational_rise combinational_fall rising_edge falling_edge
        clear preset three_state_enable three_state_disable
        three_state_enable_rise three_state_enable_fall
        three_state_disable_rise three_state_disable_fall
    }
}

proc ::epocharc::reference::equivalent {first second} {
    if {[info commands ::epocharc::logic::equivalent] eq ""} {
        ::epocharc::fail NOLOGIC "compare_reference: ::epocharc::logic::equivalent is not loaded,\
            so functions cannot be compared"
    }
    return [::epocharc::logic::equivalent $first $second]
}

# kit state group in the shape of a discovery group
proc ::epocharc::reference::kit_group {cell} {
    variable group_attributes
    set found {}
    foreach type {ff ff_bank latch latch_bank} {
        foreach group [::epocharc::libread::groups $cell $type] {
            lappend found [list [string map {_bank ""} $type] $group]
        }
    }
    set gating [::epocharc::libread::attribute $cell clock_gating_integrated_cell ""]
    set tables [::epocharc::libread::groups $cell statetable]
    if {[llength $found] > 1} {
        ::epocharc::fail LIBERTY "the kit's [::epocharc::libread::name $cell] has several state groups"
    }

    set result [dict create kind none names {} attributes {}]
    if {[llength $found]} {
        lassign [lindex $found 0] kind group
        dict set result kind $kind
        dict set result names [dict get $group args]
        foreach name $group_attributes {
            if {[::epocharc::libread::has_attribute $group $name]} {
                dict set result attributes $name [::epocharc::libread::attribute $group $name]
            }
        }
    } elseif {$gating ne ""} {
        dict set result kind clock_gate
    } elseif {![llength $tables]} {
        dict set result kind combinational
    }
    if {$gating ne ""} {
        dict set result attributes clock_gating_integrated_cell $gating
    }
    if {[llength $tables] == 1} {
        set table [lindex $tables 0]
        lassign [dict get $table args] inputs internal
        dict set result statetable [dict create inputs $inputs internal $internal \
            table [::epocharc::libread::attribute $table table]]
        if {[dict get $result kind] eq "clock_gate"} {
            dict set result names $internal
        }
    } elseif {[llength $tables] > 1} {
        ::epocharc::fail LIBERTY "the kit's [::epocharc::libread::name $cell] has several statetables"
    }
    return $result
}

# kit arcs as {pin related_pin timing_type timing_sense when}
proc ::epocharc::reference::kit_arcs {cell} {
    set arcs {}
    foreach pin [::epocharc::libread::groups $cell pin] {
        set pin_name [::epocharc::libread::name $pin]
        foreach timing [::epocharc::libread::groups $pin timing] {
            set type [::epocharc::libread::attribute $timing timing_type combinational]
            set sense [::epocharc::libread::attribute $timing timing_sense ""]
            set when [::epocharc::libread::attribute $timing when ""]
            foreach related [::epocharc::libread::attribute $timing related_pin] {
                lappend arcs [dict create pin $pin_name related_pin $related \
                    timing_type $type timing_sense $sense when $when]
            }
        }
        foreach pulse [::epocharc::libread::groups $pin min_pulse_width] {
            lappend arcs [dict create pin $pin_name related_pin $pin_name \
                timing_type min_pulse_width timing_sense "" \
                when [::epocharc::libread::attribute $pulse when ""]]
        }
    }
    return $arcs
}

proc ::epocharc::reference::arc_key {arc} {
    variable delay_types
    set type [dict get $arc timing_type]
    set sense ""
    if {$type in $delay_types && [dict exists $arc timing_sense]} {
        set sense [dict get $arc timing_sense]
    }
    return [string trim "[dict get $arc pin] [dict get $arc related_pin] $type $sense"]
}

# whens of every arc sharing a key, in first-seen order of the keys
proc ::epocharc::reference::arc_index {arcs} {
    set index [dict create]
    foreach arc $arcs {
        set key [arc_key $arc]
        set when ""
        if {[dict exists $arc when]} {
            set when [dict get $arc when]
        }
        if {![dict exists $index $key]} {
            dict set index $key {}
        }
        if {$when ne "" && $when ni [dict get $index $key]} {
            dict lappend index $key $when
        }
    }
    return $index
}

# next state for every input vector and stored value, from the first row
# that matches, or an empty map when a symbol other than L, H, - or N appears
proc ::epocharc::reference::statetable_map {statetable} {
    set inputs [dict get $statetable inputs]
    set internal [dict get $statetable internal]
    if {[llength $internal] != 1} {
        return ""
    }
    set rows {}
    foreach row [split [dict get $statetable table] ,] {
        set parts [split $row :]
        if {[llength $parts] != 3} {
            return ""
        }
        lassign $parts levels state next
        set levels [string trim $levels]
        set state [string trim $state]
        set next [string trim $next]
        if {[llength $levels] != [llength $inputs]} {
            return ""
        }
        foreach symbol [concat $levels $state $next] {
            if {$symbol ni {L H - N}} {
                return ""
            }
        }
        lappend rows [list $levels $state $next]
    }
    set result {}
    set count [llength $inputs]
    for {set vector 0} {$vector < (1 << ($count + 1))} {incr vector} {
        set levels {}
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend levels [expr {($vector >> ($count - $bit)) & 1 ? "H" : "L"}]
        }
        set stored [expr {$vector & 1 ? "H" : "L"}]
        set next X
        foreach row $rows {
            lassign $row row_levels row_state row_next
            set match [expr {$row_state in [list - $stored]}]
            foreach level $levels symbol $row_levels {
                if {$symbol ne "-" && $symbol ne $level} {
                    set match 0
                }
            }
            if {$match} {
                set next [expr {$row_next eq "N" ? $stored : $row_next}]
                break
            }
        }
        lappend result $next
    }
    return $result
}

# a kit text with the statetable's node under its discovered name
proc ::epocharc::reference::renamed {renamed text} {
    if {![llength $renamed]} {
        return $text
    }
    lassign $renamed from to
    return [regsub -all "\\m$from\\M" $text $to]
}

proc ::epocharc::reference::same_statetable {first second} {
    if {[dict get $first inputs] ne [dict get $second inputs] ||
        [dict get $first internal] ne [dict get $second internal]} {
        return 0
    }
    set first_map [statetable_map $first]
    set second_map [statetable_map $second]
    if {$first_map ne "" && $second_map ne ""} {
        return [expr {$first_map eq $second_map}]
    }
    set normal {}
    foreach table [list [dict get $first table] [dict get $second table]] {
        lappend normal [lmap row [split $table ,] {regsub -all {\s+} [string trim $row] " "}]
    }
    return [expr {[lindex $normal 0] eq [lindex $normal 1]}]
}

::epocharc::define_cmd_args "compare_reference" {cell [-report path]}

proc ::epocharc::compare_reference {args} {
    variable discovery
    variable references
    parse_key_args "compare_reference" args keys {-report} flags {}
    check_argc "compare_reference" $args 1
    set cell_name [lindex $args 0]
    set kit [require_kit "compare_reference"]
    if {![info exists discovery($cell_name)]} {
        fail NODISCOVERY "compare_reference: no discovery for $cell_name (run discover_arcs first)"
    }
    set found $discovery($cell_name)
    foreach key {group pins arcs} {
        if {![dict exists $found $key]} {
            fail NODISCOVERY "compare_reference: the discovery of $cell_name has no $key"
        }
    }
    set cell [::epocharc::kit::cell_group $cell_name]
    set liberty_name [file tail [dict get $kit liberty]]
    set lines {}
    set matches {}
    set misses {}

    # state group
    set ours [dict get $found group]
    set theirs [::epocharc::reference::kit_group $cell]

    # A statetable's internal node has no name in the netlist, so the kit's
    # name is replaced by the discovered one before anything is compared.
    set renamed {}
    if {[dict exists $ours statetable] && [dict exists $theirs statetable]} {
        set mine [dict get $ours statetable internal]
        set kits [dict get $theirs statetable internal]
        if {$mine ne $kits && [llength $mine] == 1 && [llength $kits] == 1} {
            set renamed [list $kits $mine]
            dict set theirs statetable internal $mine
            if {[dict get $theirs names] eq $kits} {
                dict set theirs names $mine
            }
            lappend matches "statetable internal node $mine, named $kits in the kit"
        }
    }
    foreach key {kind names} {
        set mine [expr {[dict exists $ours $key] ? [dict get $ours $key] : ""}]
        set kits [dict get $theirs $key]
        if {$mine eq $kits} {
            lappend matches "group $key $mine"
        } else {
            lappend misses "group $key: discovery '$mine', kit '$kits'"
        }
    }
    set our_attributes [expr {[dict exists $ours attributes] ? [dict get $ours attributes] : {}}]
    set kit_attributes [dict get $theirs attributes]
    foreach name $::epocharc::reference::group_attributes {
        set in_ours [dict exists $our_attributes $name]
        set in_kit [dict exists $kit_attributes $name]
        if {!$in_ours && !$in_kit} {
            continue
        }
        if {!$in_kit} {
            lappend misses "group $name only in the discovery: [dict get $our_attributes $name]"
            continue
        }
        if {!$in_ours} {
            lappend misses "group $name only in the kit: [dict get $kit_attributes $name]"
            continue
        }
        set mine [dict get $our_attributes $name]
        set kits [dict get $kit_attributes $name]
        if {$name in $::epocharc::reference::expression_attributes} {
            set same [::epocharc::reference::equivalent $mine $kits]
        } else {
            set same [expr {[string trim $mine] eq [string trim $kits]}]
        }
        if {$same} {
            lappend matches "group $name $mine"
        } else {
            lappend misses "group $name: discovery '$mine', kit '$kits'"
        }
    }
    set in_ours [dict exists $ours statetable]
    set in_kit [dict exists $theirs statetable]
    if {$in_ours && $in_kit} {
        if {[::epocharc::reference::same_statetable [dict get $ours statetable] [dict get $theirs statetable]]} {
            lappend matches "statetable [dict get $theirs statetable table]"
        } else {
            lappend misses "statetable: discovery '[dict get $ours statetable table]',\
                kit '[dict get $theirs statetable table]'"
        }
    } elseif {$in_ours} {
        lappend misses "statetable only in the discovery"
    } elseif {$in_kit} {
        lappend misses "statetable only in the kit: [dict get $theirs statetable table]"
    }

    # pins and output functions
    set kit_pins [dict create]
    foreach pin [::epocharc::libread::groups $cell pin] {
        dict set kit_pins [::epocharc::reference::renamed $renamed [::epocharc::libread::name $pin]] $pin
    }
    set our_pins [dict get $found pins]
    foreach pin_name [lsort -unique [concat [dict keys $our_pins] [dict keys $kit_pins]]] {
        if {![dict exists $kit_pins $pin_name]} {
            lappend misses "pin $pin_name only in the discovery"
            continue
        }
        if {![dict exists $our_pins $pin_name]} {
            lappend misses "pin $pin_name only in the kit"
            continue
        }
        set pin [dict get $our_pins $pin_name]
        set kit_pin [dict get $kit_pins $pin_name]
        set mine [expr {[dict exists $pin direction] ? [dict get $pin direction] : ""}]
        set kits [::epocharc::libread::attribute $kit_pin direction ""]
        if {$mine ne $kits} {
            lappend misses "pin $pin_name direction: discovery '$mine', kit '$kits'"
        }
        foreach attribute {function state_function} {
            set in_ours [dict exists $pin $attribute]
            set in_kit [::epocharc::libread::has_attribute $kit_pin $attribute]
            if {$in_ours && $in_kit} {
                set mine [dict get $pin $attribute]
                set kits [::epocharc::reference::renamed $renamed \
                    [::epocharc::libread::attribute $kit_pin $attribute]]
                if {[::epocharc::reference::equivalent $mine $kits]} {
                    lappend matches "$pin_name $attribute $mine"
                } else {
                    lappend misses "$pin_name $attribute: discovery '$mine', kit '$kits'"
                }
            } elseif {$in_ours} {
                lappend misses "$pin_name $attribute only in the discovery: [dict get $pin $attribute]"
            } elseif {$in_kit} {
                lappend misses "$pin_name $attribute only in the kit:\
                    [::epocharc::libread::attribute $kit_pin $attribute]"
            }
        }
    }

    # arcs, by pin, related pin, timing type and sense
    set our_index [::epocharc::reference::arc_index [dict get $found arcs]]
    set kit_index [::epocharc::reference::arc_index [::epocharc::reference::kit_arcs $cell]]
    set both {}
    set discovery_only {}
    set kit_only {}
    dict for {key whens} $our_index {
        if {[dict exists $kit_index $key]} {
            lappend both [dict create arc $key when $whens kit_when [dict get $kit_index $key]]
        } else {
            lappend discovery_only [dict create arc $key when $whens]
            lappend misses "arc only in the discovery: $key"
        }
    }
    dict for {key whens} $kit_index {
        if {![dict exists $our_index $key]} {
            lappend kit_only [dict create arc $key when $whens]
            lappend misses "arc only in the kit: $key"
        }
    }

    set result [dict create cell $cell_name liberty $liberty_name \
        matches $matches both $both discovery_only $discovery_only kit_only $kit_only \
        miss_list $misses misses [llength $misses]]

    # report
    set report_path [expr {[info exists keys(-report)] ? $keys(-report)
        : [::epocharc::reference::default_report $cell_name]}]
    lappend lines "Discovery of $cell_name compared with the kit Liberty $liberty_name,\
        which was read as a reference only. Functions are compared by truth table.\
        Written by compare_reference."
    lappend lines "" "Matches ([llength $matches])"
    foreach line $matches {
        lappend lines "  $line"
    }
    foreach {title entries} [list "Arcs in both" $both "Arcs only in the discovery" $discovery_only \
            "Arcs only in the kit" $kit_only] {
        lappend lines "" "$title ([llength $entries])"
        foreach entry $entries {
            set text "  [dict get $entry arc]"
            if {[llength [dict get $entry when]]} {
                append text "  when [join [dict get $entry when] {, }]"
            }
            if {[dict exists $entry kit_when] && [llength [dict get $entry kit_when]]} {
                append text "  kit when [join [dict get $entry kit_when] {, }]"
            }
            lappend lines $text
        }
    }
    lappend lines "" "Misses ([llength $misses])"
    foreach line $misses {
        lappend lines "  $line"
    }
    write_text $report_path "[join $lines \n]\n"
    dict set result report $report_path

    set entry {list {object {arc string when {list string} kit_when {list string}}}}
    set type [list object [list cell string liberty string report string matches {list string} \
        both $entry discovery_only $entry kit_only $entry miss_list {list string} misses number]]
    write_text [build_path reference $cell_name.json] "[json_value $result $type]\n"

    set references($cell_name) $result
    return $result
}

proc ::epocharc::reference::default_report {cell_name} {
    return [::epocharc::home_path reports discovery $cell_name.txt]
}
