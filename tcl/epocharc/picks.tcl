namespace eval ::epocharc::picks {}

# Temperature of the largest delay among values listed by temperature, the
# first of equals in the order given.
proc ::epocharc::picks::slowest {values} {
    if {![llength $values] || [llength $values] % 2} {
        ::epocharc::fail PICK "no delays by temperature to pick from: $values"
    }
    set found ""
    foreach {temperature value} $values {
        if {![::epocharc::is_number $value] || ![::epocharc::is_number $temperature]} {
            ::epocharc::fail PICK "the delay at $temperature C is '$value'"
        }
        if {$found eq "" || $value > [lindex $found 1]} {
            set found [list $temperature $value]
        }
    }
    return [lindex $found 0]
}

# picks of one table, a matrix of temperatures like the table's values
proc ::epocharc::picks::table_picks {tables name arc_id} {
    set rows {}
    set reference ""
    foreach {temperature measured} $tables {
        if {![dict exists $measured arcs $arc_id $name values]} {
            ::epocharc::fail PICK "$arc_id has no $name at $temperature C"
        }
        set values [dict get $measured arcs $arc_id $name values]
        if {$reference eq ""} {
            set reference $values
            continue
        }
        set same [expr {[llength $values] == [llength $reference]}]
        foreach row $values other $reference {
            if {[llength $row] != [llength $other]} {
                set same 0
            }
        }
        if {!$same} {
            ::epocharc::fail PICK "$arc_id $name at $temperature C has another grid"
        }
    }
    for {set i 0} {$i < [llength $reference]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength [lindex $reference $i]]} {incr j} {
            set values {}
            foreach {temperature measured} $tables {
                lappend values $temperature [lindex [dict get $measured arcs $arc_id $name values] $i $j]
            }
            lappend row [slowest $values]
        }
        lappend rows $row
    }
    return $rows
}

::epocharc::define_cmd_args "report_picks" {-corner corner -from corner -calibration {corner corner} path}

# The slowest temperature of every delay entry of a scaled corner, among
# the calibration corners, the source corner and the scaled corner itself.
proc ::epocharc::report_picks {args} {
    variable tables
    variable discovery
    parse_key_args "report_picks" args keys {-corner -from -calibration} flags {}
    check_argc "report_picks" $args 1
    foreach key {-corner -from -calibration} {
        if {![info exists keys($key)]} {
            cmd_usage_error "report_picks" "$key is required"
        }
    }
    set corners [list [lindex $keys(-calibration) 0] $keys(-from) [lindex $keys(-calibration) 1] $keys(-corner)]
    set lines [list "# slowest temperature of every delay entry, from report_picks in [flow_name]; rows by input\
        slew, columns by load, the first of equals in the order [::epocharc::devices::spoken [lmap corner $corners {
            format %g [::epocharc::corner::corner_temperature $corner]}]] C"]
    set changing {}
    foreach name [lsort [array names tables $keys(-corner),*]] {
        set cell_name [lindex [split $name ,] 1]
        set measured $tables($name)
        foreach arc [dict get $discovery($cell_name) arcs] {
            set arc_id [dict get $arc id]
            foreach table {cell_rise cell_fall} {
                if {![dict exists $measured arcs $arc_id $table]} {
                    continue
                }
                set by_temperature {}
                foreach corner $corners {
                    lappend by_temperature [::epocharc::corner::corner_temperature $corner] \
                        [::epocharc::char::given_tables $corner $cell_name]
                }
                set picks [::epocharc::picks::table_picks $by_temperature $table $arc_id]
                set seen [lsort -real -unique [concat {*}$picks]]
                lappend lines "" "$cell_name $arc_id $table: slowest at\
                    [::epocharc::devices::spoken [lmap value $seen {format %g $value}]] C"
                foreach row $picks slew [dict get $measured arcs $arc_id $table index_1] {
                    lappend lines [format "  %-10s %s" $slew [join [lmap value $row {format %4g $value}]]]
                }
                if {[llength $seen] > 1} {
                    lappend changing "$cell_name $arc_id $table"
                }
            }
        }
    }
    lappend lines "" "[llength $changing] tables whose slowest temperature changes across the table:"
    foreach table $changing {
        lappend lines "  $table"
    }
    write_text [lindex $args 0] "[join $lines \n]\n"
    note "report_picks: [llength $changing] tables whose slowest temperature changes, listed in [lindex $args 0]"
    return $changing
}
