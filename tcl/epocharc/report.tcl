namespace eval ::epocharc::report {}

proc ::epocharc::report::measured_cells {pattern} {
    variable ::epocharc::tables
    set found {}
    foreach key [lsort [array names tables $pattern]] {
        lappend found $tables($key)
    }
    return $found
}

proc ::epocharc::report::one_line {text} {
    return [join [split $text \n] " "]
}

# Each line is a signoff/pending key and its reason, so that CI can hold the
# list to what the flow left open.
proc ::epocharc::report::write {command path lines what} {
    set header "# $what, from $command in [::epocharc::flow_name]"
    ::epocharc::write_text $path "[join [concat [list $header] $lines] \n]\n"
    ::epocharc::note "$command: [llength $lines] $what, listed in $path"
    return [llength $lines]
}

::epocharc::define_cmd_args "leave_out" {[-corner corner] -reason text cell}

# A cell that discovery or confirmation refuses stays out of every library
# written after this, and report_left_out names it at its corner, which is
# the corner of the kit read unless -corner names another.
proc ::epocharc::leave_out {args} {
    variable left_out
    variable discovery
    parse_key_args "leave_out" args keys {-corner -reason} flags {}
    check_argc "leave_out" $args 1
    if {![info exists keys(-reason)] || [string trim $keys(-reason)] eq ""} {
        cmd_usage_error "leave_out" "-reason is required"
    }
    if {[info exists keys(-corner)]} {
        set corner $keys(-corner)
        kit::parse_corner $corner
    } else {
        set corner [dict get [require_kit "leave_out"] corner]
    }
    set cell_name [lindex $args 0]
    set left_out($corner,$cell_name) [report::one_line $keys(-reason)]
    array unset discovery $cell_name
    note "leave_out: $cell_name is left out at $corner, $left_out($corner,$cell_name)"
    return $left_out($corner,$cell_name)
}

::epocharc::define_cmd_args "report_left_out" {[-corner corners] path}

proc ::epocharc::report_left_out {args} {
    parse_key_args "report_left_out" args keys {-corner} flags {}
    check_argc "report_left_out" $args 1
    set patterns *
    if {[info exists keys(-corner)]} {
        set patterns [lmap corner $keys(-corner) {
            kit::parse_corner $corner
            string cat $corner ,*
        }]
    }
    set lines {}
    foreach pattern $patterns {
        foreach name [lsort [array names ::epocharc::left_out $pattern]] {
            lassign [split $name ,] corner cell_name
            lappend lines "epocharc:left_out:$corner/$cell_name  at $corner, $::epocharc::left_out($name)"
        }
    }
    foreach measured [concat {*}[lmap pattern $patterns {report::measured_cells $pattern}]] {
        if {![dict exists $measured omitted]} {
            continue
        }
        set corner [dict get $measured corner]
        dict for {arc_id reason} [dict get $measured omitted] {
            lappend lines "epocharc:left_out:$corner/[dict get $measured cell]/$arc_id  at\
                $corner, [report::one_line $reason]"
        }
    }
    return [report::write report_left_out [lindex $args 0] $lines "cells and arcs left out of the written libraries"]
}

::epocharc::define_cmd_args "report_grid" {[-corner corner] path}

# grid centres still over the midpoint limit after the last round
proc ::epocharc::report_grid {args} {
    parse_key_args "report_grid" args keys {-corner} flags {}
    check_argc "report_grid" $args 1
    set pattern [expr {[info exists keys(-corner)] ? "$keys(-corner),*" : "*"}]
    set limit [expr {100.0 * $::epocharc::char::midpoint_limit}]
    set lines {}
    foreach measured [report::measured_cells $pattern] {
        if {![dict exists $measured grid]} {
            continue
        }
        dict for {arc_id edges} [dict get $measured grid] {
            dict for {edge grid} $edges {
                set misses [dict get $grid misses]
                if {![llength $misses]} {
                    continue
                }
                set centres [lmap miss $misses {
                    lassign $miss slew load error
                    format "%s ns and %s pF by %.1f%%" $slew $load [expr {100.0 * $error}]
                }]
                set corner [dict get $measured corner]
                lappend lines [format "epocharc:grid:%s/%s/%s/%s  at %s, %d centres miss bilinear interpolation\
                    by more than %g%% after %d rounds: %s" $corner [dict get $measured cell] $arc_id $edge \
                    $corner [llength $misses] $limit [dict get $grid rounds] [join $centres {, }]]
            }
        }
    }
    foreach measured [report::measured_cells $pattern] {
        if {![dict exists $measured constraint_grid]} {
            continue
        }
        dict for {arc_id tables} [dict get $measured constraint_grid] {
            dict for {table grid} $tables {
                set misses [dict get $grid misses]
                if {![llength $misses]} {
                    continue
                }
                set corner [dict get $measured corner]
                lappend lines [format "epocharc:grid:%s/%s/%s/%s  at %s, %d points miss their share of the 5%%\
                    or 2 ps bound less %g ps after %d rounds: %s" $corner [dict get $measured cell] $arc_id $table \
                    $corner [llength $misses] [expr {$::epocharc::refine::margin * 1e12}] [dict get $grid rounds] \
                    [join $misses {, }]]
            }
        }
    }
    return [report::write report_grid [lindex $args 0] $lines "delay and constraint grids over their limits"]
}
