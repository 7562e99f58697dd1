namespace eval ::epocharc::constraints {
    # bound: 5% of the second bisection or 2 ps, whichever is larger
    variable bound 0.05
    variable floor 2e-12

    # second bisection: a bracket of 0.3 ns about the table value, halved
    # to 0.25 ps in one single-instance deck at a 1 ps step
    variable half_width 1.5e-10
    variable step 1e-12
    variable resolution 2.5e-13
    variable steps 12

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

# Middle entry of a constraint table: the middle related and constrained
# slews of a 3 by 3 table, the middle slew of a pulse-width row. Values
# stay in ns as written.
proc ::epocharc::constraints::middle_entry {table pulse where} {
    set index_1 [dict get $table index_1]
    set values [dict get $table values]
    if {![llength $index_1]} {
        ::epocharc::fail CONSTRAINTS "$where has no index_1"
    }
    set i [expr {([llength $index_1] - 1) / 2}]
    if {$pulse} {
        if {[llength $values] != 1 || [llength [lindex $values 0]] != [llength $index_1]} {
            ::epocharc::fail CONSTRAINTS "$where is not one row over its [llength $index_1] slews"
        }
        return [dict create related_slew [lindex $index_1 $i] constrained_slew "" \
            value [lindex $values 0 $i] row $i column ""]
    }
    set index_2 [dict get $table index_2]
    if {![llength $index_2]} {
        ::epocharc::fail CONSTRAINTS "$where has no index_2"
    }
    set j [expr {([llength $index_2] - 1) / 2}]
    if {[llength $values] != [llength $index_1]} {
        ::epocharc::fail CONSTRAINTS "$where has [llength $values] rows for [llength $index_1] slews"
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            ::epocharc::fail CONSTRAINTS "$where has a row of [llength $row] values for [llength $index_2] slews"
        }
    }
    return [dict create related_slew [lindex $index_1 $i] constrained_slew [lindex $index_2 $j] \
        value [lindex $values $i $j] row $i column $j]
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
                        set entry [middle_entry $table [expr {$timing_type eq "min_pulse_width"}] $where]
                        lappend found [dict merge $entry [dict create cell $cell_name \
                            pin [::epocharc::libread::name $pin] related_pin $related timing_type $timing_type \
                            when $when table $name edge [string map {_constraint {}} $name]]]
                    }
                }
            }
        }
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

# Bracket ends of the second search, in seconds. A pulse bracket stops at
# the ramp length, where a full-swing pulse that passes is the floor.
proc ::epocharc::constraints::brackets {kind written slew} {
    variable half_width
    set bracket $::epocharc::char::bracket
    if {$kind eq "pulse"} {
        set floor [expr {[::epocharc::char::ramp $slew] + $::epocharc::char::guard}]
        set pass [expr {$written + $half_width}]
        set fail [expr {max($floor, $written - $half_width)}]
        if {$pass <= $floor} {
            ::epocharc::fail CONSTRAINTS "the written pulse width [format %.6g [expr {$written * 1e9}]] ns\
                lies more than [format %g [expr {$half_width * 1e9}]] ns below the ramp length"
        }
        return [list [dict create pass $pass fail $fail floor $floor] \
            [dict create pass [expr {$floor + $bracket}] fail $floor floor $floor]]
    }
    return [list [dict create pass [expr {$written + $half_width}] fail [expr {$written - $half_width}]] \
        [dict create pass $bracket fail [expr {-$bracket}]]]
}

# One side state of one table entry, in a worker. The undisturbed delay is
# taken at the 2 ns bracket's passing end, as in the table's own search.
proc ::epocharc::constraints::search_job {spec} {
    variable resolution
    variable steps
    ::epocharc::char::guarded {
        set key [dict get $spec key]
        set entry [dict get $spec entry]
        set kind [dict get $spec kind]
        set slew [expr {$kind eq "pulse" ? [dict get $entry slew] : ""}]
        lassign [brackets $kind [dict get $spec written] $slew] ends wide
        set log {}
        try {
            set found [::epocharc::char::search_deck $spec check [dict create $key $entry] \
                [dict create $key $ends] [dict create $key $wide] \
                [list -method halving -steps $steps -resolution $resolution] log]
        } finally {
            ::epocharc::write_text [file join [pwd] search.log] "[join $log \n]\n"
        }
        dict create value [expr {[dict get $found values $key] * 1e9}] \
            floor [expr {$key in [dict get $found floors]}] runs [dict get $found calls]
    }
}

# error against the second search, in ns, and its bound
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

# The table holds the slowest side state at each entry, so the second
# search does too: the largest value, the first of equals.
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

proc ::epocharc::constraints::entry_name {table} {
    set at [expr {[dict get $table constrained_slew] eq ""
        ? "[dict get $table related_slew] ns"
        : "[dict get $table related_slew] ns, [dict get $table constrained_slew] ns"}]
    return "[dict get $table cell] [dict get $table pin] [dict get $table related_pin]\
        [dict get $table timing_type] [dict get $table table] at $at"
}

# a difference that rounds to zero prints without its sign
proc ::epocharc::constraints::signed {value} {
    set text [format %+.2f $value]
    if {$text eq "-0.00"} {
        return +0.00
    }
    return $text
}

proc ::epocharc::constraints::report_lines {corner library results} {
    variable bound
    variable floor
    set lines [list [format "corner %s, library %s, bound %g%% or %g ps of a second bisection" \
        $corner $library [expr {100.0 * $bound}] [expr {$floor * 1e12}]]]
    foreach result $results {
        set name [entry_name [dict get $result table]]
        if {![dict get $result measured]} {
            lappend lines "$name: FAIL, [dict get $result reason]"
            continue
        }
        set states [dict get $result states]
        lappend lines [format "%s: table %.5f ns, second bisection %.5f ns%s (%s, slowest of %d %s),\
            difference %s ps, bound %.2f ps, %s" $name [dict get $result written] [dict get $result value] \
            [expr {[dict get $result floor] ? " at the ramp length" : ""}] [dict get $result side] $states \
            [expr {$states == 1 ? "side state" : "side states"}] [signed [expr {1000.0 * [dict get $result difference]}]] \
            [expr {1000.0 * [dict get $result limit]}] [expr {[dict get $result pass] ? "pass" : "FAIL"}]]
    }
    return $lines
}

::epocharc::define_cmd_args "check_constraints" {-corner corner -library path [-netlists folder] [-jobs count]}

proc ::epocharc::check_constraints {args} {
    parse_key_args "check_constraints" args keys {-corner -library -netlists -jobs} flags {}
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

    # one job for each side state of each entry
    set work [build_path work constraints $corner]
    file delete -force $work
    set jobs {}
    set plans {}
    set index 0
    foreach table $tables {
        incr index
        set cell_name [dict get $table cell]
        lassign [::epocharc::constraints::arc_stimuli [dict get $discovered $cell_name] $table] arc stimuli
        set kind [::epocharc::char::arc_class [dict get $table timing_type]]
        set criterion [::epocharc::criteria::for_timing_type [dict get $table timing_type]]
        set entry [dict create load $::epocharc::char::constraint_load]
        if {$kind eq "pulse"} {
            dict set entry slew [dict get $table related_slew]
        } else {
            dict set entry related_slew [dict get $table related_slew]
            dict set entry constrained_slew [dict get $table constrained_slew]
        }
        set ids {}
        set number 0
        foreach stimulus $stimuli {
            incr number
            set id [::epocharc::char::job_name $index [dict get $arc id] [dict get $table edge] $number]
            set spec [dict create kit $kit temp [dict get $conditions temp] cell [require_cell check_constraints $cell_name] \
                kind $kind criterion $criterion key "1 $number" entry [dict merge $entry [dict create stimulus $stimulus]] \
                written [expr {[dict get $table value] * 1e-9}] title "[dict get $arc id] [dict get $table table] check" \
                preamble clocked stop fixed step $::epocharc::constraints::step]
            lappend jobs [dict create id $id folder [file join $work $id] \
                command [list ::epocharc::constraints::search_job $spec]]
            set side [::epocharc::char::side_label [dict get $stimulus side]]
            lappend ids [list $id [expr {$side eq "" ? "no side pin" : $side}]]
        }
        lappend plans [list $table $ids]
    }
    set runs [::epocharc::pool::run $jobs {*}$options]

    # verdicts; a side state that could not be searched fails its entry
    set results {}
    foreach plan $plans {
        lassign $plan table ids
        set result [dict create table $table written [dict get $table value] measured 0 pass 0 reason "" \
            states [llength $ids]]
        set searched {}
        foreach pair $ids {
            lassign $pair id side
            set run [dict get $runs $id]
            if {![dict get $run ok]} {
                dict set result reason "side state $side: [::epocharc::report::one_line [dict get $run error]]"
                set searched {}
                break
            }
            lappend searched [dict merge $run [dict create side $side]]
        }
        if {[llength $searched]} {
            set slowest [::epocharc::constraints::slowest $searched]
            set compared [::epocharc::constraints::compare [dict get $table value] [dict get $slowest value]]
            set result [dict merge $result $compared [dict create measured 1 value [dict get $slowest value] \
                floor [dict get $slowest floor] side [dict get $slowest side]]]
        }
        lappend results $result
    }
    set passed [llength [lsearch -all -exact [lmap result $results {dict get $result pass}] 1]]
    set lines [::epocharc::constraints::report_lines $corner $keys(-library) $results]
    lappend lines "$corner: $passed of [llength $results] entries within\
        [format %g [expr {100.0 * $::epocharc::constraints::bound}]]% or\
        [format %g [expr {1e12 * $::epocharc::constraints::floor}]] ps of a second bisection"
    foreach line $lines {
        note "check_constraints $line"
    }
    return [dict create corner $corner library $keys(-library) results $results passed $passed \
        pass [expr {$passed == [llength $results]}] lines $lines]
}
