namespace eval ::epocharc::judge {
    # bound: 5% of the measured value or 2 ps, whichever is larger (ns)
    variable share 0.05
    variable floor 0.002

    # histogram
    variable bin_limit 10
    variable bar_width 50

    variable kinds {cell_rise delay cell_fall delay rise_transition slew fall_transition slew}
}

proc ::epocharc::judge::check_index {name index} {
    if {![llength $index]} {
        ::epocharc::fail JUDGE "$name is empty"
    }
    if {[llength $index] < 2} {
        ::epocharc::fail JUDGE "$name has a single point, so the table has no edge to judge"
    }
    set previous ""
    foreach point $index {
        if {![::epocharc::is_number $point]} {
            ::epocharc::fail JUDGE "$name holds a non-number \"$point\""
        }
        if {$previous ne "" && $point <= $previous} {
            ::epocharc::fail JUDGE "$name is not strictly increasing at $point"
        }
        set previous $point
    }
}

# centres are rounded to twelve digits so that decks and reports carry
# 0.15 rather than 0.15000000000000002
proc ::epocharc::judge::centres {index} {
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result [format %.12g [expr {($low + $high) / 2.0}]]
    }
    return $result
}

proc ::epocharc::judge::sorted_points {points} {
    return [lsort -real -index 0 [lsort -real -index 1 $points]]
}

proc ::epocharc::judge::judging_points {index_1 index_2} {
    check_index index_1 $index_1
    check_index index_2 $index_2

    set edge_slews [list [lindex $index_1 0] [lindex $index_1 end]]
    set edge_loads [list [lindex $index_2 0] [lindex $index_2 end]]
    set points {}

    # first and last rows
    foreach slew $edge_slews {
        foreach load [concat $index_2 [centres $index_2]] {
            lappend points [list $slew $load]
        }
    }

    # first and last columns
    foreach load $edge_loads {
        foreach slew [concat $index_1 [centres $index_1]] {
            lappend points [list $slew $load]
        }
    }

    # corners appear on a row and a column
    set result {}
    set previous ""
    foreach point [sorted_points $points] {
        if {$previous eq "" || [lindex $point 0] != [lindex $previous 0] || [lindex $point 1] != [lindex $previous 1]} {
            lappend result $point
        }
        set previous $point
    }
    return $result
}

proc ::epocharc::judge::judging_rows {points} {
    if {![llength $points]} {
        ::epocharc::fail JUDGE "no points to judge"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![::epocharc::is_number [lindex $point 0]] || ![::epocharc::is_number [lindex $point 1]]} {
            ::epocharc::fail JUDGE "point \"$point\" is not a slew and a load"
        }
    }

    # one row of loads for each slew
    set rows {}
    set slew ""
    set loads {}
    foreach point [sorted_points $points] {
        lassign $point point_slew point_load
        if {$slew ne "" && $point_slew != $slew} {
            lappend rows [list $slew $loads]
            set loads {}
        }
        if {![llength $loads] || $point_load != [lindex $loads end]} {
            lappend loads $point_load
        }
        set slew $point_slew
    }
    lappend rows [list $slew $loads]

    # rows of equal load count
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [llength [lindex $row 1]] $row
    }
    set result {}
    foreach count [lsort -integer [dict keys $groups]] {
        lappend result [list $count [dict get $groups $count]]
    }
    return $result
}

proc ::epocharc::judge::bound {measured} {
    variable share
    variable floor
    if {![::epocharc::is_number $measured]} {
        ::epocharc::fail JUDGE "measured value \"$measured\" is not a number"
    }
    return [expr {max($share * abs($measured), $floor)}]
}

# the ratio is taken to the size of the measured value, so a positive
# ratio means the table is slower than ngspice whatever the sign of the delay
proc ::epocharc::judge::entry_error {table point measured} {
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            ::epocharc::fail JUDGE "table has no $key"
        }
    }
    if {[llength $point] != 2} {
        ::epocharc::fail JUDGE "point \"$point\" is not a slew and a load"
    }
    lassign $point slew load
    set limit [bound $measured]
    if {$measured == 0} {
        ::epocharc::fail JUDGE "measured value at slew $slew, load $load is zero and has no relative error"
    }

    set predicted [::epocharc::interp::bilinear [dict get $table index_1] [dict get $table index_2] \
        [dict get $table values] $slew $load]
    set measured [expr {double($measured)}]
    set difference [expr {$predicted - $measured}]
    return [dict create slew $slew load $load predicted $predicted measured $measured \
        difference $difference ratio [expr {$difference / abs($measured)}] bound $limit \
        pass [expr {abs($difference) <= $limit}]]
}

proc ::epocharc::judge::worst {errors} {
    if {![llength $errors]} {
        ::epocharc::fail JUDGE "no errors to compare"
    }
    set result ""
    set largest -1.0
    foreach error $errors {
        if {![dict exists $error difference] || ![dict exists $error bound]} {
            ::epocharc::fail JUDGE "error \"$error\" has no difference or bound"
        }
        set difference [dict get $error difference]
        set limit [dict get $error bound]
        if {![::epocharc::is_number $difference] || ![::epocharc::is_number $limit] || $limit <= 0} {
            ::epocharc::fail JUDGE "error \"$error\" has a garbled difference or bound"
        }
        set share [expr {abs($difference) / $limit}]
        if {$share > $largest} {
            set largest $share
            set result $error
        }
    }
    return $result
}

proc ::epocharc::judge::arc_class {timing_type edge table} {
    variable kinds
    if {![regexp {^[a-z][a-z0-9_]*$} $timing_type]} {
        ::epocharc::fail JUDGE "timing type \"$timing_type\" is garbled"
    }
    if {$edge ni {rise fall}} {
        ::epocharc::fail JUDGE "edge \"$edge\" is neither rise nor fall"
    }
    if {![dict exists $kinds $table]} {
        ::epocharc::fail JUDGE "table \"$table\" is not a delay or slew table"
    }
    return $timing_type/$edge/[dict get $kinds $table]
}

proc ::epocharc::judge::percent {ratio} {
    return [format %+.2f%% [expr {100.0 * $ratio}]]
}

proc ::epocharc::judge::median {values} {
    set sorted [lsort -real $values]
    set size [llength $sorted]
    set middle [expr {$size / 2}]
    if {$size % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# bin k holds [k%, k+1%), and the bins past the limit hold the overflow
proc ::epocharc::judge::bin {ratio} {
    variable bin_limit
    set low [expr {-$bin_limit}]
    if {$ratio < $low / 100.0} {
        return under
    }
    if {$ratio >= $bin_limit / 100.0} {
        return over
    }

    # the product can land a hair either side of an edge, so the bin is
    # checked against the edge as a fraction
    set k [expr {int(floor($ratio * 100.0))}]
    if {$ratio < $k / 100.0} {
        incr k -1
    } elseif {$ratio >= ($k + 1) / 100.0} {
        incr k
    }
    return [expr {max($low, min($bin_limit - 1, $k))}]
}

proc ::epocharc::judge::bin_label {name} {
    variable bin_limit
    switch -- $name {
        under {
            return [format {(-inf, %3d%%)} [expr {-$bin_limit}]]
        }
        over {
            return [format {[%3d%%, +inf)} $bin_limit]
        }
    }
    return [format {[%3d%%, %3d%%)} $name [expr {$name + 1}]]
}

proc ::epocharc::judge::histogram_lines {title ratios} {
    variable bin_limit
    variable bar_width
    foreach ratio $ratios {
        if {![::epocharc::is_number $ratio]} {
            ::epocharc::fail JUDGE "relative error \"$ratio\" is not a number"
        }
    }
    if {![llength $ratios]} {
        return [list $title "no entries"]
    }

    # count and summary
    set counts [dict create]
    set largest ""
    foreach ratio $ratios {
        dict incr counts [bin $ratio]
        if {$largest eq "" || abs($ratio) > abs($largest)} {
            set largest $ratio
        }
    }
    set lines [list $title "[llength $ratios] entries, median [percent [median $ratios]],\
        worst [percent $largest]"]

    # bars
    set most [tcl::mathfunc::max {*}[dict values $counts]]
    set scale [expr {$most > $bar_width ? double($bar_width) / $most : 1.0}]
    set widest [expr {max(1, int(round($most * $scale)))}]
    set order [list under]
    for {set k [expr {-$bin_limit}]} {$k < $bin_limit} {incr k} {
        lappend order $k
    }
    lappend order over
    foreach name $order {
        if {![dict exists $counts $name]} {
            continue
        }
        set count [dict get $counts $name]
        set bar [string repeat # [expr {max(1, int(round($count * $scale)))}]]
        lappend lines [format {  %s  %-*s  %d} [bin_label $name] $widest $bar $count]
    }
    return $lines
}

proc ::epocharc::judge::pick_form {results} {
    if {[catch {dict size $results}]} {
        ::epocharc::fail JUDGE "form results \"$results\" are not a dictionary"
    }
    set passes [dict create]
    foreach form {calibrated fits_only} {
        if {![dict exists $results $form]} {
            ::epocharc::fail JUDGE "no result for form $form"
        }
        set result [dict get $results $form]
        if {[catch {dict get $result pass} pass] || $pass ni {0 1}} {
            ::epocharc::fail JUDGE "form $form has no pass of 0 or 1"
        }
        dict set passes $form $pass
    }

    foreach form {calibrated fits_only} {
        if {[dict get $passes $form]} {
            return $form
        }
    }
    return ""
}

proc ::epocharc::judge::is_direct_point {data point} {
    lassign $point slew load
    set i [lsearch -real -exact [dict get $data index_1] $slew]
    set j [lsearch -real -exact [dict get $data index_2] $load]
    return [expr {$i >= 0 && $j >= 0 && [lindex [dict get $data direct] $i $j]}]
}

proc ::epocharc::judge::error_text {error} {
    set text [format "%+.2f%% (%+.2f ps) at %s ns, %s pF" [expr {100.0 * [dict get $error ratio]}] \
        [expr {1000.0 * [dict get $error difference]}] [dict get $error slew] [dict get $error load]]
    if {[dict exists $error table]} {
        append text " in " [dict get $error table]
    }
    return $text
}

# Errors of one arc in one form at every judged point of its delay and
# slew tables, the direct grid entries apart.
proc ::epocharc::judge::arc_errors {cell_name arc names measured form} {
    set predicted {}
    set direct {}
    dict for {name data} $names {
        set edge [regsub {^cell_|_transition$} $name ""]
        set kind [expr {[string match cell_* $name] ? 0 : 1}]
        set class [::epocharc::judge::arc_class [dict get $arc timing_type] $edge $name]
        set table [dict get $data tables $form]
        foreach point [::epocharc::judge::judging_points [dict get $data index_1] [dict get $data index_2]] {
            set key [::epocharc::char::key {*}$point]
            if {![dict exists $measured [dict get $arc id] $edge $key]} {
                ::epocharc::fail SCALE "$cell_name [dict get $arc id] $edge has no run at [lindex $point 0] ns,\
                    [lindex $point 1] pF"
            }
            set value [lindex [dict get $measured [dict get $arc id] $edge $key] $kind]
            set error [dict merge [::epocharc::judge::entry_error $table $point $value] \
                [dict create cell $cell_name arc [dict get $arc id] table $name class $class]]
            if {[is_direct_point $data $point]} {
                lappend direct $error
            } else {
                lappend predicted $error
            }
        }
    }
    set all [concat $predicted $direct]
    set pass [expr {[llength [lsearch -all -exact [lmap error $all {dict get $error pass}] 0]] == 0}]
    return [dict create predicted $predicted direct $direct pass $pass worst [::epocharc::judge::worst $all]]
}

# every judged point of every arc in both forms, for tests and reports
proc ::epocharc::judge::judge_json {results} {
    set error_type {object {slew number load number predicted number measured number difference number
        ratio number bound number pass bool cell string arc string table string class string}}
    set cells {}
    dict for {cell_name arcs} $results {
        set arc_items {}
        dict for {arc_id result} $arcs {
            set form_items {}
            dict for {form outcome} [dict get $result forms] {
                lappend form_items $form [::json::write object \
                    pass [::epocharc::json_value [dict get $outcome pass] bool] \
                    predicted [::epocharc::json_value [dict get $outcome predicted] [list list $error_type]] \
                    direct [::epocharc::json_value [dict get $outcome direct] [list list $error_type]]]
            }
            lappend arc_items $arc_id [::json::write object chosen [::json::write string [dict get $result chosen]] \
                forms [::json::write object {*}$form_items]]
        }
        lappend cells $cell_name [::json::write object {*}$arc_items]
    }
    return [::json::write object {*}$cells]
}

# clocked arcs that the judge leaves out
proc ::epocharc::judge::clocked_misses {found results} {
    set missed {}
    foreach arc [dict get $found arcs] {
        set arc_id [dict get $arc id]
        if {[dict get $arc timing_type] in {rising_edge falling_edge} && [dict exists $results $arc_id]
                && [dict get $results $arc_id chosen] eq ""} {
            lappend missed $arc_id
        }
    }
    return $missed
}

::epocharc::define_cmd_args "judge_corner" {[-jobs count] [-report path] corner}

proc ::epocharc::judge_corner {args} {
    variable tables
    variable discovery
    parse_key_args "judge_corner" args keys {-jobs -report} flags {}
    check_argc "judge_corner" $args 1
    set corner [lindex $args 0]
    if {![dict exists $::epocharc::corner::scaled $corner]} {
        fail JUDGE "judge_corner: $corner is not scaled (run scale_corner first)"
    }
    set job_count [expr {[info exists keys(-jobs)] ? $keys(-jobs) : ""}]
    set scaled [dict get $::epocharc::corner::scaled $corner]
    set celsius [dict get $scaled temperature]
    set direct_corner [dict get $scaled direct]

    set results [dict create]
    set classes [dict create]
    dict for {cell_name cell} [dict get $scaled cells] {
        set data [dict get $cell data]

        # the judging list of every delay and slew table, run at the corner
        set requests [dict create]
        dict for {arc_id names} $data {
            dict for {name table} $names {
                if {![string match cell_* $name]} {
                    continue
                }
                dict set requests $arc_id [string range $name 5 end] \
                    [::epocharc::judge::judging_points [dict get $table index_1] [dict get $table index_2]]
            }
        }
        lassign [::epocharc::char::delay_points $cell_name $direct_corner.judge $celsius $job_count $requests] measured

        foreach arc [dict get $discovery($cell_name) arcs] {
            set arc_id [dict get $arc id]
            if {![dict exists $data $arc_id]} {
                continue
            }
            set forms [dict create]
            foreach form $::epocharc::corner::forms {
                dict set forms $form [::epocharc::judge::arc_errors $cell_name $arc [dict get $data $arc_id] \
                    $measured $form]
                foreach error [dict get $forms $form predicted] {
                    dict lappend classes "[dict get $error class] $form" [dict get $error ratio]
                }
            }
            set chosen [::epocharc::judge::pick_form $forms]
            set measured_cell $tables($corner,$cell_name)
            if {$chosen eq ""} {
                set reason "worst unseen-point error [::epocharc::judge::error_text [dict get $forms calibrated worst]] calibrated,\
                    [::epocharc::judge::error_text [dict get $forms fits_only worst]] from the fits alone, bound 5% or 2 ps"
                dict unset measured_cell arcs $arc_id
                dict set measured_cell omitted $arc_id $reason
            } else {
                dict for {name table} [dict get $data $arc_id] {
                    dict set measured_cell arcs $arc_id $name [dict get $table tables $chosen]
                }
                dict set measured_cell forms $arc_id $chosen
            }
            set tables($corner,$cell_name) $measured_cell
            dict set results $cell_name $arc_id [dict create chosen $chosen forms $forms]
        }

        # A storage cell without its clocked arc is no model that STA can
        # use (a latch's data arc needs its enable arc), so the whole cell
        # is left out of the corner.
        set clocked [::epocharc::judge::clocked_misses $discovery($cell_name) [dict get $results $cell_name]]
        if {[llength $clocked]} {
            set ::epocharc::left_out($corner,$cell_name) "its clocked arc [join $clocked { and }] misses its\
                unseen points: [dict get $tables($corner,$cell_name) omitted [lindex $clocked 0]]"
            unset tables($corner,$cell_name)
            note "judge_corner: $cell_name is left out at $corner, $::epocharc::left_out($corner,$cell_name)"
        }
    }

    # report
    set lines [list "# unseen points of $corner against ngspice at $celsius C, from judge_corner in [flow_name];\
        bound 5% or 2 ps, direct entries counted apart"]
    set written 0
    set total 0
    dict for {cell_name arcs} $results {
        set kept [info exists tables($corner,$cell_name)]
        dict for {arc_id result} $arcs {
            incr total
            set chosen [expr {$kept ? [dict get $result chosen] : ""}]
            set parts {}
            foreach form $::epocharc::corner::forms {
                set outcome [dict get $result forms $form]
                lappend parts "$form [expr {[dict get $outcome pass] ? "pass" : "FAIL"}],\
                    worst [::epocharc::judge::error_text [dict get $outcome worst]]"
            }
            set count [llength [dict get $result forms calibrated direct]]
            lappend lines "$cell_name $arc_id: [join $parts {; }]; $count direct points;\
                [expr {!$kept ? "left out with its cell" : $chosen eq "" ? "left out" : "written $chosen"}]"
            if {$chosen ne ""} {
                incr written
            }
        }
    }
    foreach name [lsort [dict keys $classes]] {
        lassign $name class form
        lappend lines "" {*}[::epocharc::judge::histogram_lines "$class, $form" [dict get $classes $name]]
    }
    lappend lines "" "$corner: $written of $total delay arcs written"
    if {[info exists keys(-report)]} {
        write_text $keys(-report) "[join $lines \n]\n"
    }
    write_text [build_path corners $corner.judge.json] "[::epocharc::judge::judge_json $results]\n"
    note "judge_corner $corner: $written of $total delay arcs written"
    return [dict create corner $corner results $results lines $lines written $written total $total]
}
