namespace eval ::epocharc::gate {
    # the only form the gate holds, whichever form the library writes
    variable form fits_only
    variable tables {cell_rise cell_fall}
}

# One gate entry names a cell, an arc, a delay table and an input slew in
# ns: every load of the judging list at that slew.
proc ::epocharc::gate::check_entry {entry} {
    variable tables
    if {[catch {llength $entry} count] || $count != 4} {
        ::epocharc::fail GATE "a gate entry is a cell, an arc, a delay table and a slew: $entry"
    }
    lassign $entry cell_name arc_id table slew
    if {$table ni $tables} {
        ::epocharc::fail GATE "$cell_name $arc_id: $table is not a delay table ([join $tables {, }])"
    }
    if {![::epocharc::is_number $slew] || $slew <= 0} {
        ::epocharc::fail GATE "$cell_name $arc_id $table: the slew '$slew' is not a positive number"
    }
    return [list $cell_name $arc_id $table [expr {double($slew)}]]
}

proc ::epocharc::gate::read_results {path} {
    if {![file readable $path]} {
        ::epocharc::fail GATE "the judge's results $path are missing (run judge_corner first)"
    }
    if {[catch {::json::json2dict [::epocharc::read_text $path]} results] || [catch {dict size $results}]} {
        ::epocharc::fail GATE "the judge's results $path are not a JSON object"
    }
    return $results
}

# The points of one entry that the judge ran. An entry run directly at the
# corner holds no prediction, so the gate could not hold the form there.
proc ::epocharc::gate::entry_points {results entry} {
    variable form
    lassign [check_entry $entry] cell_name arc_id table slew
    if {![dict exists $results $cell_name $arc_id forms $form predicted]} {
        ::epocharc::fail GATE "$cell_name $arc_id has no $form results from the judge"
    }
    set points {}
    foreach key {predicted direct} {
        if {![dict exists $results $cell_name $arc_id forms $form $key]} {
            continue
        }
        foreach point [dict get $results $cell_name $arc_id forms $form $key] {
            if {[catch {dict get $point table} name] || [catch {dict get $point slew} point_slew]} {
                ::epocharc::fail GATE "$cell_name $arc_id: a judged point has no table or slew: $point"
            }
            if {$name ne $table || ![::epocharc::is_number $point_slew]
                    || abs($point_slew - $slew) > 1e-9 * $slew} {
                continue
            }
            if {$key eq "direct"} {
                ::epocharc::fail GATE "$cell_name $arc_id $table at $slew ns is run directly at the corner,\
                    so it holds no $form prediction"
            }
            lappend points $point
        }
    }
    if {![llength $points]} {
        ::epocharc::fail GATE "$cell_name $arc_id $table has no judged point at $slew ns"
    }
    return $points
}

# the error of one point, worked out again from its two values
proc ::epocharc::gate::point_error {point what} {
    foreach name {load predicted measured} {
        if {![dict exists $point $name]} {
            ::epocharc::fail GATE "$what has no $name value (a missing run at the corner)"
        }
        if {![::epocharc::is_number [dict get $point $name]]} {
            ::epocharc::fail GATE "$what has a $name of '[dict get $point $name]', not a number"
        }
    }
    set measured [expr {double([dict get $point measured])}]
    set predicted [expr {double([dict get $point predicted])}]
    if {$measured <= 0} {
        ::epocharc::fail GATE "$what has a measured delay of $measured ns"
    }
    set limit [::epocharc::judge::bound $measured]
    set difference [expr {$predicted - $measured}]
    return [dict create load [dict get $point load] predicted $predicted measured $measured \
        difference $difference ratio [expr {$difference / $measured}] bound $limit \
        pass [expr {abs($difference) <= $limit}]]
}

# every point of one entry, its worst and whether all pass
proc ::epocharc::gate::judge_entry {results entry} {
    lassign [check_entry $entry] cell_name arc_id table slew
    set errors {}
    foreach point [entry_points $results $entry] {
        lappend errors [point_error $point "$cell_name $arc_id $table at $slew ns"]
    }
    set errors [lsort -real -index 1 [lmap error $errors {list $error [dict get $error load]}]]
    set errors [lmap pair $errors {lindex $pair 0}]
    set failed [llength [lsearch -all -exact [lmap error $errors {dict get $error pass}] 0]]
    return [dict create entry [list $cell_name $arc_id $table $slew] errors $errors \
        worst [::epocharc::judge::worst $errors] pass [expr {$failed == 0}] failed $failed]
}

proc ::epocharc::gate::error_text {error} {
    format "%+.2f%% (%+.2f ps) at %s pF" [expr {100.0 * [dict get $error ratio]}] \
        [expr {1000.0 * [dict get $error difference]}] [dict get $error load]
}

::epocharc::define_cmd_args "check_fits_only" {-corner corner -entries entries [-results path] [-report path]}

proc ::epocharc::check_fits_only {args} {
    parse_key_args "check_fits_only" args keys {-corner -entries -results -report} flags {}
    check_argc "check_fits_only" $args 0
    foreach key {-corner -entries} {
        if {![info exists keys($key)]} {
            cmd_usage_error "check_fits_only" "$key is required"
        }
    }
    set corner $keys(-corner)
    set entries $keys(-entries)
    if {[catch {llength $entries} count] || $count == 0} {
        fail GATE "check_fits_only: the gate names no entries"
    }
    set seen {}
    foreach entry $entries {
        set checked [::epocharc::gate::check_entry $entry]
        if {$checked in $seen} {
            fail GATE "check_fits_only: $entry is named twice"
        }
        lappend seen $checked
    }
    set path [expr {[info exists keys(-results)] ? $keys(-results) : [build_path corners $corner.judge.json]}]
    set results [::epocharc::gate::read_results $path]

    set outcomes [lmap entry $entries {::epocharc::gate::judge_entry $results $entry}]
    set passed [llength [lsearch -all -exact [lmap outcome $outcomes {dict get $outcome pass}] 1]]
    set total [llength $outcomes]
    set share [format %g [expr {100.0 * $::epocharc::judge::share}]]
    set floor [format %g [expr {1000.0 * $::epocharc::judge::floor}]]

    set lines [list "# the fits-only gate of $corner, from check_fits_only in [flow_name]: the form from\
        the fits alone against ngspice at every load of the judging list of each named entry, bound $share% or\
        $floor ps, whichever form the library writes"]
    foreach outcome $outcomes {
        lassign [dict get $outcome entry] cell_name arc_id table slew
        set count [llength [dict get $outcome errors]]
        lappend lines "$cell_name $arc_id $table at [format %g $slew] ns:\
            [expr {[dict get $outcome pass] ? "pass" : "FAIL, [dict get $outcome failed] of $count loads missed"}],\
            $count loads, worst [::epocharc::gate::error_text [dict get $outcome worst]]"
    }
    lappend lines "" "# every load: cell, arc, table, slew (ns), load (pF), from the fits alone (ns),\
        ngspice (ns), error, bound (ps)"
    foreach outcome $outcomes {
        lassign [dict get $outcome entry] cell_name arc_id table slew
        foreach error [dict get $outcome errors] {
            lappend lines [format "%s %s %s %g %s %.6f %.6f %+.2f%% %.2f%s" $cell_name $arc_id $table $slew \
                [dict get $error load] [dict get $error predicted] [dict get $error measured] \
                [expr {100.0 * [dict get $error ratio]}] [expr {1000.0 * [dict get $error bound]}] \
                [expr {[dict get $error pass] ? "" : " FAIL"}]]
        }
    }
    lappend lines "" "fits-only gate: [expr {$passed == $total ? "PASS" : "FAIL"}], $passed of $total entries\
        within $share% or $floor ps at every load"
    if {[info exists keys(-report)]} {
        write_text $keys(-report) "[join $lines \n]\n"
    }
    note "check_fits_only $corner: $passed of $total entries pass"
    return [dict create corner $corner outcomes $outcomes passed $passed total $total \
        pass [expr {$passed == $total}] lines $lines]
}
