namespace eval ::epocharc::kit {
    variable kits {
        sky130_fd_sc_hd {
            pdk sky130A
            models libs.tech/combined/sky130.lib.spice
            device_prefix sky130_fd_pr__
            magicrc libs.tech/magic/sky130A.magicrc
        }
    }
    variable cell_cache
    array set cell_cache {}
}

# a suffix such as _scaled marks a corner that the kit does not ship
proc ::epocharc::kit::parse_corner {corner} {
    if {![regexp {^(tt|ff|ss|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)(_[A-Za-z0-9]+)?$} $corner \
            -> process minus degrees volts hundredths suffix]} {
        ::epocharc::fail CORNER "bad corner name '$corner' (expected a name like tt_025C_1v80)"
    }
    set temp [expr {double([scan $degrees %d])}]
    if {$minus ne ""} {
        set temp [expr {-$temp}]
    }
    set vdd [expr {$volts + double("0.$hundredths")}]
    return [dict create process $process temp [format_number $temp] \
        vdd [format_number $vdd] suffix [string trimleft $suffix _]]
}

# The kit as a check at a corner sees it: read at that corner, or, for a
# corner the kit does not ship (a suffix such as _scaled), read at another
# corner of the same process and supply, with the corner's own temperature.
proc ::epocharc::kit::at_corner {command corner} {
    set kit [::epocharc::require_kit $command]
    if {[dict get $kit corner] eq $corner} {
        return $kit
    }
    set conditions [parse_corner $corner]
    set read [parse_corner [dict get $kit corner]]
    if {[dict get $conditions suffix] eq "" || [dict get $conditions process] ne [dict get $read process]
            || [dict get $conditions vdd] != [dict get $read vdd]} {
        ::epocharc::fail NOKIT "$command: the kit is read at [dict get $kit corner], not at $corner"
    }
    return [dict merge $kit [dict create temp [dict get $conditions temp]]]
}

proc ::epocharc::kit::format_number {value} {
    return [::epocharc::libread::format_number $value]
}

proc ::epocharc::kit::require_file {what path} {
    if {![file exists $path]} {
        ::epocharc::fail NOKIT "read_kit: $what $path is missing"
    }
    return $path
}

::epocharc::define_cmd_args "read_kit" {kit -corner corner}

proc ::epocharc::read_kit {args} {
    variable kit
    parse_key_args "read_kit" args keys {-corner} flags {}
    check_argc "read_kit" $args 1
    if {![info exists keys(-corner)]} {
        cmd_usage_error "read_kit" "-corner is required"
    }
    set kit_name [lindex $args 0]
    set corner $keys(-corner)

    # kit layout
    if {![dict exists $::epocharc::kit::kits $kit_name]} {
        fail NOKIT "read_kit: unknown kit $kit_name (known: [join [dict keys $::epocharc::kit::kits] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail NOKIT "read_kit: PDK_ROOT is not set"
    }
    set layout [dict get $::epocharc::kit::kits $kit_name]
    set pdk_root $::env(PDK_ROOT)
    set pdk [dict get $layout pdk]
    set pdk_dir [file join $pdk_root $pdk]
    set kit_dir [::epocharc::kit::require_file "kit folder" [file join $pdk_dir libs.ref $kit_name]]
    set conditions [::epocharc::kit::parse_corner $corner]
    if {[dict get $conditions suffix] ne ""} {
        fail NOKIT "read_kit: $corner is not a corner that the kit ships"
    }

    set result [dict create name $kit_name corner $corner pdk_root $pdk_root pdk $pdk]
    dict set result spice [::epocharc::kit::require_file "kit netlist" \
        [file join $kit_dir spice $kit_name.spice]]
    dict set result mag_dir [::epocharc::kit::require_file "layout folder" [file join $kit_dir mag]]
    dict set result magicrc [::epocharc::kit::require_file "Magic startup file" \
        [file join $pdk_dir [dict get $layout magicrc]]]
    dict set result models [::epocharc::kit::require_file "model library" \
        [file join $pdk_dir [dict get $layout models]]]
    dict set result model_section [dict get $conditions process]
    dict set result device_prefix [dict get $layout device_prefix]
    set liberty [::epocharc::kit::require_file "Liberty file for corner $corner" \
        [file join $kit_dir lib ${kit_name}__$corner.lib]]
    dict set result liberty $liberty

    # header of the shipped Liberty, read as a reference only
    set library [::epocharc::libread::read_header $liberty]
    set header [::epocharc::libread::simple_attributes $library]
    set defines {}
    foreach definition [::epocharc::libread::attribute_values $library define] {
        lappend defines [lindex $definition 0]
    }
    set numbers [dict create]
    foreach pair $header {
        lassign $pair attribute value
        if {[string is double -strict $value]} {
            dict set numbers $attribute [::epocharc::kit::format_number $value]
        }
    }
    foreach attribute {nom_voltage nom_temperature nom_process slew_derate_from_library
            input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
            slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        if {![dict exists $numbers $attribute]} {
            fail LIBERTY "read_kit: $liberty has no numeric $attribute in its header"
        }
    }

    # operating conditions of the corner
    set condition_groups [::epocharc::libread::groups $library operating_conditions]
    set default_name [::epocharc::libread::attribute $library default_operating_conditions \
        [::epocharc::libread::name [lindex $condition_groups 0]]]
    set condition_group [::epocharc::libread::group $library operating_conditions $default_name]
    set operating [dict create name $default_name]
    foreach attribute {voltage process temperature} {
        set value [::epocharc::libread::attribute $condition_group $attribute]
        if {![string is double -strict $value]} {
            fail LIBERTY "read_kit: operating_conditions $attribute '$value' is not a number"
        }
        dict set operating $attribute [::epocharc::kit::format_number $value]
    }
    dict set operating tree_type [::epocharc::libread::attribute $condition_group tree_type balanced_tree]
    if {[dict get $operating voltage] != [dict get $conditions vdd] ||
        [dict get $operating temperature] != [dict get $conditions temp]} {
        fail LIBERTY "read_kit: $liberty is at [dict get $operating voltage] V and\
            [dict get $operating temperature] C, not at the corner $corner"
    }
    dict set result vdd [dict get $operating voltage]
    dict set result temp [dict get $operating temperature]
    dict set result process_number [dict get $operating process]

    dict set result thresholds [dict create \
        input_rise [dict get $numbers input_threshold_pct_rise] \
        input_fall [dict get $numbers input_threshold_pct_fall] \
        output_rise [dict get $numbers output_threshold_pct_rise] \
        output_fall [dict get $numbers output_threshold_pct_fall] \
        slew_lower_rise [dict get $numbers slew_lower_threshold_pct_rise] \
        slew_upper_rise [dict get $numbers slew_upper_threshold_pct_rise] \
        slew_lower_fall [dict get $numbers slew_lower_threshold_pct_fall] \
        slew_upper_fall [dict get $numbers slew_upper_threshold_pct_fall] \
        slew_derate [dict get $numbers slew_derate_from_library]]
    dict set result header $header
    dict set result defines $defines

    set load_unit [::epocharc::libread::attribute $library capacitive_load_unit]
    if {[llength $load_unit] != 2 || ![string is double -strict [lindex $load_unit 0]]} {
        fail LIBERTY "read_kit: bad capacitive_load_unit '$load_unit'"
    }
    dict set result capacitive_load_unit \
        [list [::epocharc::kit::format_number [lindex $load_unit 0]] [string tolower [lindex $load_unit 1]]]

    set voltages [dict create]
    foreach pair [::epocharc::libread::attribute_values $library voltage_map] {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 1]]} {
            fail LIBERTY "read_kit: bad voltage_map '$pair'"
        }
        dict set voltages [lindex $pair 0] [::epocharc::kit::format_number [lindex $pair 1]]
    }
    if {![dict size $voltages]} {
        fail LIBERTY "read_kit: $liberty has no voltage_map"
    }
    dict set result voltage_map $voltages
    dict set result operating_conditions $operating

    # the ramp driver waveform
    set waveform ""
    foreach group [::epocharc::libread::groups $library normalized_driver_waveform] {
        if {[::epocharc::libread::attribute $group driver_waveform_name ""] eq "ramp"} {
            set waveform $group
        }
    }
    if {$waveform eq ""} {
        fail LIBERTY "read_kit: $liberty has no ramp normalized_driver_waveform"
    }
    set table [::epocharc::libread::table $waveform]
    set rows {}
    foreach row [dict get $table values] {
        lappend rows [lmap value $row {::epocharc::kit::format_number $value}]
    }
    dict set result driver_waveform [dict create name ramp \
        index_1 [lmap value [dict get $table index_1] {::epocharc::kit::format_number $value}] \
        index_2 [lmap value [dict get $table index_2] {::epocharc::kit::format_number $value}] \
        values $rows]

    # slews of the first delay and constraint tables in the file
    dict set result delay_slews [::epocharc::kit::first_index $liberty $library \
        input_net_transition total_output_net_capacitance]
    dict set result constraint_slews [::epocharc::kit::first_index $liberty $library \
        related_pin_transition constrained_pin_transition]

    set kit $result
    array unset ::epocharc::kit::cell_cache
    return $result
}

# the kit templates hold placeholder indices, so the slews are taken from
# the first table that uses a template with the given variables
proc ::epocharc::kit::first_index {liberty library variable_1 variable_2} {
    set text [::epocharc::libread::file_text $liberty]
    foreach template [::epocharc::libread::groups $library lu_table_template] {
        if {[::epocharc::libread::attribute $template variable_1 ""] ne $variable_1 ||
            [::epocharc::libread::attribute $template variable_2 ""] ne $variable_2} {
            continue
        }
        set name [::epocharc::libread::name $template]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            continue
        }
        set pattern [string map [list NAME $name] {\(\s*"?NAME"?\s*\)\s*\{\s*index_1\s*\(\s*"([^"]*)"}]
        if {[regexp $pattern $text -> index]} {
            return [lmap value [::epocharc::libread::numbers $index "index_1 of $name"] {format_number $value}]
        }
    }
    ::epocharc::fail LIBERTY "read_kit: $liberty has no table on a $variable_1 by $variable_2 template"
}

# kit cell group, read as a reference only
proc ::epocharc::kit::cell_group {cell_name} {
    variable cell_cache
    set kit [::epocharc::require_kit "cell_group"]
    set liberty [dict get $kit liberty]
    if {![info exists cell_cache($liberty,$cell_name)]} {
        set cell_cache($liberty,$cell_name) [::epocharc::libread::read_cell $liberty $cell_name]
    }
    return $cell_cache($liberty,$cell_name)
}

proc ::epocharc::kit::find_timing {cell pin_name related_pin timing_type} {
    foreach pin [::epocharc::libread::groups $cell pin $pin_name] {
        foreach timing [::epocharc::libread::groups $pin timing] {
            if {[::epocharc::libread::attribute $timing related_pin ""] eq $related_pin &&
                [::epocharc::libread::attribute $timing timing_type combinational] eq $timing_type} {
                return $timing
            }
        }
    }
    return ""
}

# a table that the kit lacks takes the kit slews and the loads of another
# delay table on the same pin, because the loads follow the output driver
proc ::epocharc::kit::cell_grid {cell_name pin_name related_pin timing_type table_name} {
    set kit [::epocharc::require_kit "cell_grid"]
    set cell [cell_group $cell_name]
    set delay_tables {cell_rise cell_fall rise_transition fall_transition}
    set constraint_tables {rise_constraint fall_constraint}
    if {$table_name ni [concat $delay_tables $constraint_tables]} {
        ::epocharc::fail GRID "cell_grid: unknown table $table_name"
    }

    set timing [find_timing $cell $pin_name $related_pin $timing_type]
    if {$timing ne ""} {
        set tables [::epocharc::libread::groups $timing $table_name]
        if {[llength $tables]} {
            set table [::epocharc::libread::table [lindex $tables 0]]
            if {![llength [dict get $table index_1]]} {
                ::epocharc::fail GRID "cell_grid: $cell_name $pin_name $related_pin $timing_type\
                    $table_name has no index_1"
            }
            set grid [dict create index_1 [lmap value [dict get $table index_1] {format_number $value}] \
                index_2 [lmap value [dict get $table index_2] {format_number $value}]]
            if {$table_name in $delay_tables && ![llength [dict get $grid index_2]]} {
                ::epocharc::fail GRID "cell_grid: $cell_name $pin_name $related_pin $timing_type\
                    $table_name has no index_2"
            }
            return $grid
        }
    }

    # fallback grids
    if {$timing_type eq "min_pulse_width"} {
        return [dict create index_1 [dict get $kit constraint_slews] index_2 {}]
    }
    if {$table_name in $constraint_tables} {
        return [dict create index_1 [dict get $kit constraint_slews] \
            index_2 [dict get $kit constraint_slews]]
    }
    foreach pin [::epocharc::libread::groups $cell pin $pin_name] {
        foreach timing [::epocharc::libread::groups $pin timing] {
            foreach name $delay_tables {
                foreach group [::epocharc::libread::groups $timing $name] {
                    set loads [dict get [::epocharc::libread::table $group] index_2]
                    if {[llength $loads]} {
                        return [dict create index_1 [dict get $kit delay_slews] \
                            index_2 [lmap value $loads {format_number $value}]]
                    }
                }
            }
        }
    }
    ::epocharc::fail GRID "cell_grid: the kit's $cell_name has no delay table on pin $pin_name to take loads from"
}
