namespace eval ::epocharc::liberty {
    variable header_units {
        delay_model bus_naming_style time_unit voltage_unit current_unit
        pulling_resistance_unit leakage_power_unit
    }
    variable table_order {
        cell_rise rise_transition cell_fall fall_transition rise_constraint fall_constraint
    }
    variable delay_tables {cell_rise rise_transition cell_fall fall_transition}

    # pin attributes in written order, with their kinds
    variable pin_attributes {
        direction string
        clock bool
        capacitance number
        rise_capacitance number
        fall_capacitance number
        max_capacitance number
        max_transition number
        function string
        state_function string
        internal_node string
        three_state string
        nextstate_type string
        clock_gate_clock_pin bool
        clock_gate_enable_pin bool
        clock_gate_out_pin bool
        related_power_pin string
        related_ground_pin string
    }
    variable measured_pin_keys {
        capacitance rise_capacitance fall_capacitance max_capacitance max_transition
    }
}

proc ::epocharc::liberty::number {value what} {
    if {![string is double -strict $value]} {
        ::epocharc::fail LIBERTY "write_liberty: $what '$value' is not a number"
    }
    return [::epocharc::libread::format_number $value]
}

proc ::epocharc::liberty::quote {text} {
    if {[string first \" $text] >= 0 || [string first \n $text] >= 0} {
        ::epocharc::fail LIBERTY "write_liberty: cannot quote '$text'"
    }
    return "\"$text\""
}

proc ::epocharc::liberty::value {kind value what} {
    switch -- $kind {
        number { return [number $value $what] }
        bool {
            if {![string is boolean -strict $value]} {
                ::epocharc::fail LIBERTY "write_liberty: $what '$value' is not a boolean"
            }
            return [quote [expr {$value ? "true" : "false"}]]
        }
        default { return [quote $value] }
    }
}

proc ::epocharc::liberty::number_list {values what} {
    return [join [lmap value $values {number $value $what}] ", "]
}

# template class and variables of one table of an arc
proc ::epocharc::liberty::table_class {timing_type table_name grid} {
    variable delay_tables
    if {$table_name in $delay_tables} {
        return [list delay input_net_transition total_output_net_capacitance]
    }
    if {$timing_type eq "min_pulse_width" || ![llength [dict get $grid index_2]]} {
        return [list pulse related_pin_transition ""]
    }
    return [list constraint related_pin_transition constrained_pin_transition]
}

proc ::epocharc::liberty::template_name {class rows columns} {
    switch -- $class {
        delay { return "del_1_${rows}_${columns}" }
        constraint { return "vio_${rows}_${columns}_1" }
        default { return "constraint_${rows}_0_1" }
    }
}

# checked copy of one table, numbers formatted
proc ::epocharc::liberty::checked_table {table what} {
    foreach key {index_1 values} {
        if {![dict exists $table $key]} {
            ::epocharc::fail LIBERTY "write_liberty: $what has no $key"
        }
    }
    set index_1 [lmap value [dict get $table index_1] {number $value "index_1 of $what"}]
    set index_2 {}
    if {[dict exists $table index_2]} {
        set index_2 [lmap value [dict get $table index_2] {number $value "index_2 of $what"}]
    }
    set rows [dict get $table values]
    if {![llength $index_1]} {
        ::epocharc::fail LIBERTY "write_liberty: $what has an empty index_1"
    }
    if {[llength $index_2]} {
        if {[llength $rows] != [llength $index_1]} {
            ::epocharc::fail LIBERTY "write_liberty: $what has [llength $rows] rows for\
                [llength $index_1] index_1 values"
        }
        set width [llength $index_2]
    } else {
        if {[llength $rows] != 1} {
            ::epocharc::fail LIBERTY "write_liberty: $what has [llength $rows] rows, expected one"
        }
        set width [llength $index_1]
    }
    set formatted {}
    foreach row $rows {
        if {[llength $row] != $width} {
            ::epocharc::fail LIBERTY "write_liberty: $what has a row of [llength $row] values, expected $width"
        }
        lappend formatted [lmap value $row {number $value "value of $what"}]
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $formatted]
}

proc ::epocharc::liberty::header_wanted {name defines} {
    variable header_units
    if {$name in $defines} {
        return 0
    }
    if {$name in $header_units} {
        return 1
    }
    if {[string match default_wire_load* $name] || $name eq "default_operating_conditions"} {
        return 0
    }
    return [expr {[string match default_* $name] || [string match *_threshold_pct_* $name] ||
        $name eq "slew_derate_from_library"}]
}

::epocharc::define_cmd_args "write_liberty" \
    {-corner corner [-cells cells] [-library name] [-comment text] path}

proc ::epocharc::write_liberty {args} {
    variable discovery
    variable tables
    parse_key_args "write_liberty" args keys {-corner -cells -library -comment} flags {}
    check_argc "write_liberty" $args 1
    if {![info exists keys(-corner)]} {
        cmd_usage_error "write_liberty" "-corner is required"
    }
    set path [lindex $args 0]
    set corner $keys(-corner)
    set kit [require_kit "write_liberty"]
    set conditions [::epocharc::kit::parse_corner $corner]
    if {[dict get $conditions vdd] != [dict get $kit vdd]} {
        fail LIBERTY "write_liberty: corner $corner is at [dict get $conditions vdd] V but the kit\
            header read is at [dict get $kit vdd] V"
    }
    if {[info exists keys(-cells)]} {
        set cell_names [dict keys [dict create {*}[concat {*}[lmap name $keys(-cells) {list $name 1}]]]]
    } else {
        set cell_names {}
        foreach key [lsort [array names tables]] {
            if {[string match "$corner,*" $key]} {
                lappend cell_names [string range $key [string length "$corner,"] end]
            }
        }
    }
    if {![llength $cell_names]} {
        fail LIBERTY "write_liberty: no cells have tables at corner $corner"
    }
    set library_name [expr {[info exists keys(-library)] ? $keys(-library)
        : [file rootname [file tail $path]]}]

    # gather and check every cell before anything is written
    set cell_data {}
    set templates [dict create]
    set omitted_lines {}
    foreach cell_name $cell_names {
        if {![info exists discovery($cell_name)]} {
            fail LIBERTY "write_liberty: no discovery for $cell_name"
        }
        if {![info exists tables($corner,$cell_name)]} {
            fail LIBERTY "write_liberty: no tables for $cell_name at corner $corner"
        }
        set found $discovery($cell_name)
        set measured $tables($corner,$cell_name)
        set omitted [expr {[dict exists $measured omitted] ? [dict get $measured omitted] : {}}]
        dict for {arc_id reason} $omitted {
            lappend omitted_lines "$cell_name $arc_id is left out: $reason"
        }
        set arc_tables [expr {[dict exists $measured arcs] ? [dict get $measured arcs] : {}}]
        set timings {}
        foreach arc [dict get $found arcs] {
            set arc_id [dict get $arc id]
            if {[dict exists $omitted $arc_id]} {
                continue
            }
            if {![dict exists $arc_tables $arc_id]} {
                fail LIBERTY "write_liberty: $cell_name has no tables for arc $arc_id at corner $corner"
            }
            set written {}
            foreach table_name $::epocharc::liberty::table_order {
                if {$table_name ni [dict get $arc tables]} {
                    continue
                }
                if {![dict exists $arc_tables $arc_id $table_name]} {
                    fail LIBERTY "write_liberty: $cell_name arc $arc_id has no $table_name table"
                }
                set table [::epocharc::liberty::checked_table \
                    [dict get $arc_tables $arc_id $table_name] "$cell_name $arc_id $table_name"]
                lassign [::epocharc::liberty::table_class [dict get $arc timing_type] $table_name $table] \
                    class variable_1 variable_2
                set name [::epocharc::liberty::template_name $class \
                    [llength [dict get $table index_1]] [llength [dict get $table index_2]]]
                if {![dict exists $templates $name]} {
                    dict set templates $name [dict create variable_1 $variable_1 variable_2 $variable_2 \
                        index_1 [dict get $table index_1] index_2 [dict get $table index_2]]
                }
                dict set table template $name
                lappend written $table_name $table
            }
            if {![llength $written]} {
                fail LIBERTY "write_liberty: $cell_name arc $arc_id names no tables"
            }
            lappend timings [list $arc $written]
        }
        lappend cell_data [list $cell_name $found $measured $timings]
    }

    # header
    set lines {}
    set flow [::epocharc::flow_name]
    set comment "Written by epoch-arc write_liberty at corner $corner, run from $flow.\
        Header attributes are taken from the kit Liberty [file tail [dict get $kit liberty]],\
        read as a reference only."
    if {[info exists keys(-comment)]} {
        append comment " " $keys(-comment)
    }
    foreach line $omitted_lines {
        append comment " " $line.
    }
    if {[string first "*/" $comment] >= 0} {
        fail LIBERTY "write_liberty: the comment may not contain */"
    }
    lappend lines "/* $comment */" "library ([::epocharc::liberty::quote $library_name]) \{"
    set defines [expr {[dict exists $kit defines] ? [dict get $kit defines] : {}}]
    foreach pair [dict get $kit header] {
        lassign $pair name value
        if {![::epocharc::liberty::header_wanted $name $defines]} {
            continue
        }
        if {[string is double -strict $value]} {
            set value [::epocharc::liberty::number $value $name]
        } else {
            set value [::epocharc::liberty::quote $value]
        }
        lappend lines "    $name : $value;"
    }
    lappend lines "    nom_process : [::epocharc::liberty::number [dict get $kit process_number] nom_process];"
    lappend lines "    nom_temperature : [dict get $conditions temp];"
    lappend lines "    nom_voltage : [dict get $conditions vdd];"
    lassign [dict get $kit capacitive_load_unit] scale unit
    lappend lines "    capacitive_load_unit ([::epocharc::liberty::number $scale capacitive_load_unit],\
        [::epocharc::liberty::quote $unit]);"
    dict for {net voltage} [dict get $kit voltage_map] {
        lappend lines "    voltage_map ([::epocharc::liberty::quote $net],\
            [::epocharc::liberty::number $voltage voltage_map]);"
    }
    set operating [dict get $kit operating_conditions]
    lappend lines "    operating_conditions ([::epocharc::liberty::quote $corner]) \{" \
        "        process : [::epocharc::liberty::number [dict get $operating process] process];" \
        "        temperature : [dict get $conditions temp];" \
        "        voltage : [dict get $conditions vdd];" \
        "        tree_type : [::epocharc::liberty::quote [dict get $operating tree_type]];" \
        "    \}" \
        "    default_operating_conditions : [::epocharc::liberty::quote $corner];"

    # driver waveform
    set waveform [dict get $kit driver_waveform]
    lappend lines "    lu_table_template (\"driver_waveform_template\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"normalized_voltage\";" \
        "        index_1 (\"[::epocharc::liberty::number_list [dict get $waveform index_1] index_1]\");" \
        "        index_2 (\"[::epocharc::liberty::number_list [dict get $waveform index_2] index_2]\");" \
        "    \}" \
        "    normalized_driver_waveform (\"driver_waveform_template\") \{" \
        "        driver_waveform_name : \"ramp\";" \
        "        index_1 (\"[::epocharc::liberty::number_list [dict get $waveform index_1] index_1]\");" \
        "        index_2 (\"[::epocharc::liberty::number_list [dict get $waveform index_2] index_2]\");"
    lappend lines {*}[::epocharc::liberty::values_lines [dict get $waveform values] "        " "driver waveform"]
    lappend lines "    \}"

    # table templates
    foreach name [lsort [dict keys $templates]] {
        set template [dict get $templates $name]
        lappend lines "    lu_table_template ([::epocharc::liberty::quote $name]) \{" \
            "        variable_1 : [::epocharc::liberty::quote [dict get $template variable_1]];"
        if {[dict get $template variable_2] ne ""} {
            lappend lines "        variable_2 : [::epocharc::liberty::quote [dict get $template variable_2]];"
        }
        lappend lines "        index_1 (\"[join [dict get $template index_1] {, }]\");"
        if {[llength [dict get $template index_2]]} {
            lappend lines "        index_2 (\"[join [dict get $template index_2] {, }]\");"
        }
        lappend lines "    \}"
    }

    foreach entry $cell_data {
        lappend lines "" {*}[::epocharc::liberty::cell_lines {*}$entry $templates]
    }
    lappend lines "\}"

    set temporary $path.partial
    write_text $temporary "[join $lines \n]\n"
    file rename -force $temporary $path
    return [dict create path $path library $library_name corner $corner cells $cell_names \
        templates [lsort [dict keys $templates]]]
}

proc ::epocharc::liberty::values_lines {rows indent what} {
    set texts [lmap row $rows {format {"%s"} [number_list $row $what]}]
    if {[llength $texts] == 1} {
        return [list "${indent}values ([lindex $texts 0]);"]
    }
    set lines [list "${indent}values ([lindex $texts 0], \\"]
    foreach text [lrange $texts 1 end-1] {
        lappend lines "$indent    $text, \\"
    }
    lappend lines "$indent    [lindex $texts end]);"
    return $lines
}

proc ::epocharc::liberty::cell_lines {cell_name found measured timings templates} {
    variable pin_attributes
    variable measured_pin_keys
    set cell [::epocharc::kit::cell_group $cell_name]
    set area [number [::epocharc::libread::attribute $cell area] "area of $cell_name"]
    set lines [list "    cell ([quote $cell_name]) \{" "        area : $area;"]

    # state group
    set group [dict get $found group]
    set kind [dict get $group kind]
    set attributes [expr {[dict exists $group attributes] ? [dict get $group attributes] : {}}]
    switch -- $kind {
        ff - latch {
            set names [dict get $group names]
            lappend lines "        $kind ([join [lmap name $names {quote $name}] {, }]) \{"
            foreach name [lsort [dict keys $attributes]] {
                if {$name eq "clock_gating_integrated_cell"} {
                    continue
                }
                lappend lines "            $name : [quote [dict get $attributes $name]];"
            }
            lappend lines "        \}"
        }
        clock_gate {
            if {![dict exists $attributes clock_gating_integrated_cell]} {
                ::epocharc::fail LIBERTY "write_liberty: clock gate $cell_name has no\
                    clock_gating_integrated_cell attribute"
            }
            lappend lines "        clock_gating_integrated_cell :\
                [quote [dict get $attributes clock_gating_integrated_cell]];"
        }
        default {
            if {$kind ni {none combinational}} {
                ::epocharc::fail LIBERTY "write_liberty: $cell_name has an unknown group kind '$kind'"
            }
        }
    }
    if {[dict exists $group statetable]} {
        set statetable [dict get $group statetable]
        lappend lines "        statetable ([quote [join [dict get $statetable inputs]]],\
                [quote [join [dict get $statetable internal]]]) \{" \
            "            table : [quote [dict get $statetable table]];" \
            "        \}"
    } elseif {$kind eq "clock_gate"} {
        ::epocharc::fail LIBERTY "write_liberty: clock gate $cell_name has no statetable"
    }
    lappend lines "        driver_waveform_fall : \"ramp\";" "        driver_waveform_rise : \"ramp\";"

    # supply pins
    dict for {name pg} [lsort -stride 2 -index 0 [dict get $found pg_pins]] {
        lappend lines "        pg_pin ([quote $name]) \{"
        foreach key [lsort [dict keys $pg]] {
            lappend lines "            $key : [quote [dict get $pg $key]];"
        }
        lappend lines "        \}"
    }

    # signal pins
    set measured_pins [expr {[dict exists $measured pins] ? [dict get $measured pins] : {}}]
    set pins [dict get $found pins]
    foreach pin_name [lsort [dict keys $pins]] {
        set pin [dict get $pins $pin_name]
        foreach key [dict keys $pin] {
            if {![dict exists $pin_attributes $key]} {
                ::epocharc::fail LIBERTY "write_liberty: $cell_name pin $pin_name has an attribute\
                    $key that is not written"
            }
            if {$key in $measured_pin_keys} {
                ::epocharc::fail LIBERTY "write_liberty: $cell_name pin $pin_name carries $key in its\
                    discovery, where only measured values belong in the tables"
            }
        }
        if {![dict exists $pin direction]} {
            ::epocharc::fail LIBERTY "write_liberty: $cell_name pin $pin_name has no direction"
        }
        set values $pin
        set direction [dict get $pin direction]
        if {$direction in {input inout} || [dict exists $pin three_state]} {
            foreach key {capacitance rise_capacitance fall_capacitance} {
                if {![dict exists $measured_pins $pin_name $key]} {
                    ::epocharc::fail LIBERTY "write_liberty: $cell_name pin $pin_name has no measured $key"
                }
            }
        }
        if {[dict exists $measured_pins $pin_name]} {
            dict for {key value} [dict get $measured_pins $pin_name] {
                if {$key ni $measured_pin_keys} {
                    ::epocharc::fail LIBERTY "write_liberty: $cell_name pin $pin_name has a measured\
                        $key that is not written"
                }
                dict set values $key $value
            }
        }
        lappend lines "        pin ([quote $pin_name]) \{"
        dict for {key kind} $pin_attributes {
            if {[dict exists $values $key]} {
                lappend lines "            $key : [value $kind [dict get $values $key] "$cell_name $pin_name $key"];"
            }
        }
        foreach timing $timings {
            lassign $timing arc written
            if {[dict get $arc pin] eq $pin_name} {
                lappend lines {*}[timing_lines $arc $written $templates]
            }
        }
        lappend lines "        \}"
    }
    foreach timing $timings {
        set arc [lindex $timing 0]
        if {![dict exists $pins [dict get $arc pin]]} {
            ::epocharc::fail LIBERTY "write_liberty: $cell_name arc [dict get $arc id] is on an unknown pin"
        }
    }
    lappend lines "    \}"
    return $lines
}

proc ::epocharc::liberty::timing_lines {arc written templates} {
    variable delay_tables
    set indent "                "
    set lines [list "            timing () \{" \
        "${indent}related_pin : [quote [dict get $arc related_pin]];"]
    set type [dict get $arc timing_type]
    if {$type eq "min_pulse_width"} {
        if {![dict exists $arc related_output_pin] || [dict get $arc related_output_pin] eq ""} {
            ::epocharc::fail LIBERTY "write_liberty: arc [dict get $arc id] has no related_output_pin"
        }
        lappend lines "${indent}related_output_pin : [quote [dict get $arc related_output_pin]];"
    }
    set delay 0
    foreach table_name [dict keys $written] {
        if {$table_name in $delay_tables} {
            set delay 1
        }
    }
    if {$delay} {
        if {![dict exists $arc timing_sense] || [dict get $arc timing_sense] eq ""} {
            ::epocharc::fail LIBERTY "write_liberty: delay arc [dict get $arc id] has no timing_sense"
        }
        lappend lines "${indent}timing_sense : [quote [dict get $arc timing_sense]];"
    }
    lappend lines "${indent}timing_type : [quote $type];"
    if {[dict exists $arc when] && [dict get $arc when] ne ""} {
        lappend lines "${indent}when : [quote [dict get $arc when]];"
    }
    dict for {table_name table} $written {
        set name [dict get $table template]
        set template [dict get $templates $name]
        lappend lines "${indent}$table_name ([quote $name]) \{"
        foreach key {index_1 index_2} {
            if {[llength [dict get $table $key]] &&
                [dict get $table $key] ne [dict get $template $key]} {
                lappend lines "${indent}    $key (\"[join [dict get $table $key] {, }]\");"
            }
        }
        lappend lines {*}[values_lines [dict get $table values] "${indent}    " "values"]
        lappend lines "${indent}\}"
    }
    lappend lines "            \}"
    return $lines
}
