namespace eval ::epocharc::constraints {
    # bound: 5% of ngspice's value or 2 ps, whichever is larger
    variable bound 0.05
    variable floor 2e-12

    # Every grid entry and cell centre is decided in a deck of one
    # instance with the settled preamble and the tables' 5 ps step. One
    # entry of each table and the listed cases are decided again with the
    # steps played 1 ns apart and settled for 4 ns, at a 1 ps step.
    variable decks {
        dense {preamble settled stop follow step 5e-12}
        anchor {preamble clocked stop follow step 1e-12}
    }

    variable tables {rise_constraint fall_constraint}
}

# timing types that carry constraint and pulse-width tables
proc ::epocharc::constraints::checked_type {timing_type} {
    return [expr {[string match setup_* $timing_type] || [string match hold_* $timing_type] ||
        [string match recovery_* $timing_type] || [string match removal_* $timing_type] ||
        $timing_type eq "min_pulse_width"}]
}

# A written table may leave its indices to its template.
proc ::epocharc::constraints::indices {library group table} {
    foreach name {index_1 index_2} {
        if {[llength [dict get $table $name]]} {
            continue
        }
        set template [::epocharc::libread::name $group]
        set found [::epocharc::libread::groups $library lu_table_template $template]
        if {[llength $found] != 1} {
            ::epocharc::fail CONSTRAINTS "[::epocharc::libread::describe $group] uses template $template,\
                which the library defines [llength $found] times"
        }
        foreach attribute [dict get [lindex $found 0] attributes] {
            if {[dict get $attribute name] eq $name} {
                dict set table $name [::epocharc::libread::numbers [join [dict get $attribute value]] \
                    "$name of template $template"]
            }
        }
    }
    return $table
}

# a table's rows checked against its indices; values stay in ns as written
proc ::epocharc::constraints::checked_table {table pulse where} {
    set index_1 [dict get $table index_1]
    set values [dict get $table values]
    if {![llength $index_1]} {
        ::epocharc::fail CONSTRAINTS "$where has no index_1"
    }
    if {$pulse} {
        if {[llength $values] != 1 || [llength [lindex $values 0]] != [llength $index_1]} {
            ::epocharc::fail CONSTRAINTS "$where is not one row over its [llength $index_1] slews"
        }
        return [dict create index_1 $index_1 index_2 {} values $values]
    }
    set index_2 [dict get $table index_2]
    if {![llength $index_2]} {
        ::epocharc::fail CONSTRAINTS "$where has no index_2"
    }
    if {[llength $values] != [llength $index_1]} {
        ::epocharc::fail CONSTRAINTS "$where has [llength $values] rows for [llength $index_1] slews"
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            ::epocharc::fail CONSTRAINTS "$where has a row of [llength $row] values for [llength $index_2] slews"
        }
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $values]
}

# every constraint and pulse-width table of a written library
proc ::epocharc::constraints::library_tables {path} {
    variable tables
    set library [::epocharc::libread::read_library $path]
    set found {}
    foreach cell [::epocharc::libread::groups $library cell] {
        set cell_name [::epocharc::libread::name $cell]
        foreach pin [::epocharc::libread::groups $cell pin] {
            foreach timing [::epocharc::libread::groups $pin timing] {
                set timing_type [::epocharc::libread::attribute $timing timing_type combinational]
                if {![checked_type $timing_type]} {
                    continue
                }
                set related [::epocharc::libread::attribute $timing related_pin]
                set when [::epocharc::libread::attribute $timing when ""]
                foreach name $tables {
                    foreach group [::epocharc::libread::groups $timing $name] {
                        set where "$cell_name [::epocharc::libread::name $pin] $related $timing_type $name"
                        set table [indices $library $group [::epocharc::libread::table $group]]
                        set table [checked_table $table [expr {$timing_type eq "min_pulse_width"}] $where]
                        lappend found [dict merge $table [dict create cell $cell_name \
                            pin [::epocharc::libread::name $pin] related_pin $related timing_type $timing_type \
                            when $when table $name edge [string map {_constraint {}} $name]]]
                    }
                }
            }
        }
    }
    return $found
}

# The table's value at a point, interpolated as STA reads it
proc ::epocharc::constraints::table_value {table point} {
    if {![llength [dict get $table index_2]]} {
        return [::epocharc::interp::linear [dict get $table index_1] [lindex [dict get $table values] 0] \
            [lindex $point 0]]
    }
    return [::epocharc::interp::bilinear [dict get $table index_1] [dict get $table index_2] \
        [dict get $table values] {*}$point]
}

# Every grid entry and the centre of every interval of a pulse-width row,
# or of every cell of a table with two slews; each with its place and the
# table's value there
proc ::epocharc::constraints::dense_points {table} {
    set related [dict get $table index_1]
    set constrained [dict get $table index_2]
    set points {}
    if {![llength $constrained]} {
        foreach slew $related value [lindex [dict get $table values] 0] {
            lappend points [dict create point [list $slew] place entry value $value]
        }
        foreach low [lrange $related 0 end-1] high [lrange $related 1 end] {
            set point [list [::epocharc::char::midpoint $low $high]]
            lappend points [dict create point $point place centre value [table_value $table $point]]
        }
        return $points
    }
    foreach slew $related row [dict get $table values] {
        foreach other $constrained value $row {
            lappend points [dict create point [list $slew $other] place entry value $value]
        }
    }
    foreach r0 [lrange $related 0 end-1] r1 [lrange $related 1 end] {
        foreach c0 [lrange $constrained 0 end-1] c1 [lrange $constrained 1 end] {
            set point [list [::epocharc::char::midpoint $r0 $r1] [::epocharc::char::midpoint $c0 $c1]]
            lappend points [dict create point $point place centre value [table_value $table $point]]
        }
    }
    return $points
}

# The gate's own entry of a table: the first entry of a pulse-width row,
# a measured limit where the other slews give the ramp-length floor, and
# the entry nearest 0.5 ns on both slews of any other table
proc ::epocharc::constraints::anchor_point {table} {
    set related [dict get $table index_1]
    if {![llength [dict get $table index_2]]} {
        set point [list [lindex $related 0]]
    } else {
        set point [list [nearest $related 0.5] [nearest [dict get $table index_2] 0.5]]
    }
    return [dict create point $point place entry value [table_value $table $point]]
}

proc ::epocharc::constraints::nearest {index target} {
    set best [lindex $index 0]
    foreach value $index {
        if {abs($value - $target) < abs($best - $target)} {
            set best $value
        }
    }
    return $best
}

# Half the width of the decision about a table value in ns: 5% of the
# value over 1.05, or 2 ps. A limit found inside it lies within 5% of
# itself or 2 ps of the table, whichever is larger.
proc ::epocharc::constraints::band {value} {
    variable bound
    variable floor
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        ::epocharc::fail CONSTRAINTS "'$value' is not a constraint value"
    }
    return [expr {max($bound * abs($value) / (1.0 + $bound), $floor * 1e9)}]
}

# error against ngspice's value, in ns, and its bound
proc ::epocharc::constraints::compare {written measured} {
    variable bound
    variable floor
    foreach value [list $written $measured] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            ::epocharc::fail CONSTRAINTS "'$value' is not a constraint value"
        }
    }
    set limit [expr {max($bound * abs($measured), $floor * 1e9)}]
    set difference [expr {$written - $measured}]
    return [dict create difference $difference limit $limit pass [expr {abs($difference) <= $limit}]]
}

# The table holds the slowest side state at each point, so the search
# of a miss takes it too: the largest value, the first of equals.
proc ::epocharc::constraints::slowest {results} {
    set found ""
    foreach result $results {
        set value [dict get $result value]
        if {![string is double -strict $value]} {
            ::epocharc::fail CONSTRAINTS "side state [dict get $result side] has no value"
        }
        if {$found eq "" || $value > [dict get $found value]} {
            set found $result
        }
    }
    if {$found eq ""} {
        ::epocharc::fail CONSTRAINTS "no side state was searched"
    }
    return $found
}

# the discovered arc of a written table, and its stimuli for the table's edge
proc ::epocharc::constraints::arc_stimuli {found table} {
    set matches {}
    foreach arc [dict get $found arcs] {
        if {[dict get $arc pin] eq [dict get $table pin] &&
                [dict get $arc related_pin] eq [dict get $table related_pin] &&
                [dict get $arc timing_type] eq [dict get $table timing_type] &&
                [dict get $arc when] eq [dict get $table when]} {
            lappend matches $arc
        }
    }
    set what "[dict get $table cell] [dict get $table pin] [dict get $table related_pin]\
        [dict get $table timing_type] [dict get $table table]"
    if {[llength $matches] != 1} {
        ::epocharc::fail CONSTRAINTS "$what: discovery finds [llength $matches] arcs for the table, not one"
    }
    set arc [lindex $matches 0]
    set edge [dict get $table edge]
    if {![dict exists $arc cases $edge] || ![llength [dict get $arc cases $edge]]} {
        ::epocharc::fail CONSTRAINTS "$what: the arc [dict get $arc id] has no $edge stimulus"
    }
    return [list $arc [dict get $arc cases $edge]]
}

# One table's points in a worker: each decided about its table value, and
# each point outside its band searched from the table value in every side
# state, the slowest taken.
proc ::epocharc::constraints::check_job {spec} {
    ::epocharc::char::guarded {
        set log {}
        set points [dict create]
        foreach item [dict get $spec points] {
            set value [dict get $item value]
            dict set points [dict get $item point] [dict create value $value band [band $value]]
        }
        try {
            set verdicts [::epocharc::char::decide_points $spec check $points log]
            set predictions [dict create]
            dict for {point verdict} $verdicts {
                if {[dict get $verdict within]} {
                    continue
                }
                for {set n 1} {$n <= [llength [dict get $spec stimuli]]} {incr n} {
                    dict set predictions "$point $n" [dict get $points $point value]
                }
            }
            set measured [dict create]
            if {[dict size $predictions]} {
                set measured [dict get [::epocharc::char::search_points $spec miss $predictions log] values]
            }
        } finally {
            ::epocharc::write_text [file join [pwd] check.log] "[join $log \n]\n"
        }
        set runs 0
        dict for {point verdict} $verdicts {
            incr runs [dict get $verdict runs]
            if {[dict get $verdict within]} {
                continue
            }
            set results {}
            for {set n 1} {$n <= [llength [dict get $spec stimuli]]} {incr n} {
                lappend results [dict create value [dict get $measured "$point $n"] \
                    side [lindex [dict get $spec sides] $n-1]]
            }
            set slowest [slowest $results]
            dict set verdicts $point measured [dict get $slowest value]
            dict set verdicts $point side [dict get $slowest side]
        }
        dict create verdicts $verdicts runs $runs
    }
}

proc ::epocharc::constraints::table_name {table} {
    return "[dict get $table cell] [dict get $table pin] [dict get $table related_pin]\
        [dict get $table timing_type] [dict get $table table]"
}

proc ::epocharc::constraints::point_name {point} {
    return "[join $point { ns, }] ns"
}

# a difference that rounds to zero prints without its sign
proc ::epocharc::constraints::signed {value} {
    set text [format %+.2f $value]
    if {$text eq "-0.00"} {
        return +0.00
    }
    return $text
}

# a line for each point outside its bound, measured
proc ::epocharc::constraints::miss_line {item verdict} {
    set written [dict get $item value]
    set compared [compare $written [dict get $verdict measured]]
    return [format "  at %s (%s): table %.5f ns, ngspice %.5f ns (%s), difference %s ps, bound %.2f ps, %s" \
        [point_name [dict get $item point]] [dict get $item place] $written [dict get $verdict measured] \
        [dict get $verdict side] [signed [expr {1000.0 * [dict get $compared difference]}]] \
        [expr {1000.0 * [dict get $compared limit]}] [expr {[dict get $compared pass] ? "pass" : "FAIL"}]]
}

::epocharc::define_cmd_args "check_constraints" {-corner corner -library path [-netlists folder]\
    [-cases cases] [-jobs count]}

# Cases are {corner cell pin related_pin timing_type table related_slew
# constrained_slew}, the last empty for a pulse width.
proc ::epocharc::check_constraints {args} {
    parse_key_args "check_constraints" args keys {-corner -library -netlists -cases -jobs} flags {}
    check_argc "check_constraints" $args 0
    foreach key {-corner -library} {
        if {![info exists keys($key)]} {
            cmd_usage_error "check_constraints" "$key is required"
        }
    }
    set corner $keys(-corner)
    if {[catch {::epocharc::kit::at_corner "check_constraints" $corner} kit]} {
        fail CONSTRAINTS $kit
    }
    set conditions [::epocharc::kit::parse_corner $corner]
    set options {}
    if {[info exists keys(-jobs)]} {
        if {![string is integer -strict $keys(-jobs)] || $keys(-jobs) < 1} {
            cmd_usage_error "check_constraints" "-jobs must be a positive integer"
        }
        set options [list -jobs $keys(-jobs)]
    }
    set cases [expr {[info exists keys(-cases)] ? $keys(-cases) : {}}]
    foreach case $cases {
        if {[llength $case] ni {7 8}} {
            cmd_usage_error "check_constraints" "case '$case' is not a corner, a cell, pins, a timing type,\
                a table and its slews"
        }
    }
    set netlists [expr {[info exists keys(-netlists)] ? [file normalize $keys(-netlists)] : [home_path netlists]}]
    set library [file normalize $keys(-library)]
    if {![file readable $library]} {
        fail CONSTRAINTS "check_constraints: library $library is missing"
    }
    if {[auto_execok ngspice] eq ""} {
        fail TOOL "check_constraints: ngspice is not on PATH"
    }
    set tables [::epocharc::constraints::library_tables $library]
    if {![llength $tables]} {
        fail CONSTRAINTS "check_constraints: $library holds no constraint or pulse-width table"
    }

    # every case names a table of the library
    set listed [dict create]
    foreach case $cases {
        lassign $case case_corner cell pin related timing_type name related_slew constrained_slew
        if {$case_corner ne $corner} {
            continue
        }
        set found 0
        foreach table $tables {
            if {[list [dict get $table cell] [dict get $table pin] [dict get $table related_pin] \
                    [dict get $table timing_type] [dict get $table table]] eq [list $cell $pin $related $timing_type $name]} {
                set point [expr {$constrained_slew eq "" ? [list $related_slew] : [list $related_slew $constrained_slew]}]
                if {[llength $point] != ([llength [dict get $table index_2]] ? 2 : 1)} {
                    fail CONSTRAINTS "check_constraints: case '$case' gives [llength $point] slews for its table"
                }
                foreach slew $point {
                    if {![string is double -strict $slew] || $slew <= 0} {
                        fail CONSTRAINTS "check_constraints: case '$case' has a slew '$slew'"
                    }
                }
                dict lappend listed [::epocharc::constraints::table_name $table] $point
                set found 1
            }
        }
        if {!$found} {
            fail CONSTRAINTS "check_constraints: case '$case' names no table of $library"
        }
    }

    # cells from the netlists that signoff simulates, discovered again
    set discovered [dict create]
    foreach table $tables {
        set cell_name [dict get $table cell]
        if {[dict exists $discovered $cell_name]} {
            continue
        }
        set source [file join $netlists $cell_name.spice]
        if {![file readable $source]} {
            fail CONSTRAINTS "check_constraints: no extracted netlist $source"
        }
        define_cell -netlist $source $cell_name
        dict set discovered $cell_name [discover_arcs $cell_name]
        ::epocharc::models::wrapper $kit [::epocharc::models::cell_devices [require_cell check_constraints $cell_name]]
    }

    # a job for each table and deck
    set work [build_path work constraints $corner]
    file delete -force $work
    set jobs {}
    set plans {}
    set index 0
    foreach table $tables {
        incr index
        set name [::epocharc::constraints::table_name $table]
        set cell_name [dict get $table cell]
        lassign [::epocharc::constraints::arc_stimuli [dict get $discovered $cell_name] $table] arc stimuli
        set kind [::epocharc::char::arc_class [dict get $table timing_type]]
        set anchors [list [::epocharc::constraints::anchor_point $table]]
        if {[dict exists $listed $name]} {
            foreach point [dict get $listed $name] {
                lappend anchors [dict create point $point place case \
                    value [::epocharc::constraints::table_value $table $point]]
            }
        }
        set sides [lmap stimulus $stimuli {
            set side [::epocharc::char::side_label [dict get $stimulus side]]
            expr {$side eq "" ? "no side pin" : $side}
        }]
        foreach {tier points} [list dense [::epocharc::constraints::dense_points $table] anchor $anchors] {
            set id [::epocharc::char::job_name $index [dict get $arc id] [dict get $table edge] $tier]
            set spec [dict merge [dict create kit $kit temp [dict get $conditions temp] \
                cell [require_cell check_constraints $cell_name] kind $kind stimuli $stimuli sides $sides \
                criterion [::epocharc::criteria::for_timing_type [dict get $table timing_type]] \
                title "[dict get $arc id] [dict get $table table] $tier check" points $points] \
                [dict get $::epocharc::constraints::decks $tier]]
            set weight [expr {[llength $points] * [llength $stimuli] / [dict get $spec step]
                * ([dict get $spec preamble] eq "settled" ? 1 : 2)}]
            lappend jobs [list $weight [dict create id $id folder [file join $work $id] \
                command [list ::epocharc::constraints::check_job $spec]]]
            lappend plans [list $table $tier $points $id]
        }
    }

    # the longest jobs first, so that the last to end is a short one
    set jobs [lmap job [lsort -real -decreasing -index 0 $jobs] {lindex $job 1}]
    set runs [::epocharc::pool::run $jobs {*}$options]

    # verdicts; a job that could not run fails its table
    set lines [list "corner $corner, library $keys(-library)"]
    set results {}
    set failed 0
    set total 0
    foreach plan $plans {
        lassign $plan table tier points id
        set name [::epocharc::constraints::table_name $table]
        set run [dict get $runs $id]
        incr total [llength $points]
        if {![dict get $run ok]} {
            lappend lines "$name, $tier: FAIL, [::epocharc::report::one_line [dict get $run error]]"
            incr failed [llength $points]
            lappend results [dict create table $table tier $tier pass 0 missed [llength $points]]
            continue
        }
        set verdicts [dict get $run verdicts]
        set misses {}
        set within {}
        foreach item $points {
            set verdict [dict get $verdicts [dict get $item point]]
            set compared ""
            if {[dict get $verdict within]} {
                lappend within $item
                continue
            }
            lappend misses [::epocharc::constraints::miss_line $item $verdict]
        }
        incr failed [llength $misses]
        lappend results [dict create table $table tier $tier pass [expr {![llength $misses]}] \
            missed [llength $misses] points [llength $points]]
        if {$tier eq "dense"} {
            set entries [llength [lsearch -all -exact [lmap item $points {dict get $item place}] entry]]
            set centres [expr {[llength $points] - $entries}]
            set counted "[llength $points] points ($entries entries, $centres [expr {$centres == 1 ? "centre" : "centres"}])"
        } else {
            set counted [join [lmap item $points {
                format "%s at %s" [dict get $item place] [::epocharc::constraints::point_name [dict get $item point]]
            }] ", "]
        }
        if {![llength $misses]} {
            lappend lines "$name, $tier: $counted, all within the bound"
        } else {
            lappend lines "$name, $tier: $counted, FAIL, [llength $misses] outside the bound" {*}$misses
        }
    }
    lappend lines "$corner: [expr {$total - $failed}] of $total points within\
        [format %g [expr {100.0 * $::epocharc::constraints::bound}]]% or\
        [format %g [expr {1e12 * $::epocharc::constraints::floor}]] ps of ngspice"
    foreach line $lines {
        note "check_constraints $line"
    }
    return [dict create corner $corner library $keys(-library) results $results total $total \
        passed [expr {$total - $failed}] pass [expr {$failed == 0}] lines $lines]
}
