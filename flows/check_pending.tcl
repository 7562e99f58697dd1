namespace eval ::pending {
    # rows that the flow's own reports list, kept equal to them
    variable reported_areas {left_out grid fits}

    # areas whose keys name a corner ahead of the cell
    variable cornered_areas {left_out grid}
    variable corner_pattern {^(tt|ff|ss|sf|fs)_n?[0-9]+C_[0-9]v[0-9]+(_[A-Za-z0-9]+)?/}
}

# kit median and arcs of any configuration, unseen points, the form from
# the fits alone, timed paths and constraints against a second bisection
proc ::pending::is_gate {key} {
    lassign [split $key :] name area
    if {$name eq "" || $area eq ""} {
        return 0
    }
    if {$name eq "epocharc"} {
        return [expr {$area in {judge fits_only paths constraints}}]
    }
    return [expr {$area in {reference arcs}}]
}

proc ::pending::is_reported {key} {
    variable reported_areas
    lassign [split $key :] name area
    return [expr {$name eq "epocharc" && $area in $reported_areas}]
}

proc ::pending::is_cornered {key} {
    variable cornered_areas
    lassign [split $key :] name area
    return [expr {$name eq "epocharc" && $area in $cornered_areas}]
}

# Each row is its key, its reason and the whole line. A row of a reported
# area must name its corner ahead of the cell, and no key may stand twice.
proc ::pending::read_rows {path {what "pending list"}} {
    variable corner_pattern
    if {![file exists $path]} {
        error "check_pending: no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows {}
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason] || [string first : $key] < 0} {
            error "check_pending: line $number of $path is not a key and a reason: $line"
        }
        if {[is_cornered $key] && ![regexp $corner_pattern [join [lrange [split $key :] 2 end] :]]} {
            error "check_pending: line $number of $path does not name the corner of $key"
        }
        if {[dict exists $seen $key]} {
            error "check_pending: line $number of $path repeats $key of line [dict get $seen $key]"
        }
        dict set seen $key $number
        lappend rows [list $key $reason $line]
    }
    return $rows
}

# Every accuracy gate runs on every landing, so a gate row stands whatever
# its reason.
proc ::pending::gate_rows {path} {
    set standing {}
    foreach row [read_rows $path] {
        if {[is_gate [lindex $row 0]]} {
            lappend standing $row
        }
    }
    return $standing
}

# A report is read only under the header line that its command writes.
proc ::pending::report_rows {path} {
    if {![file exists $path]} {
        error "check_pending: no report $path"
    }
    set channel [open $path]
    set header [gets $channel]
    close $channel
    if {![regexp {^# .*, from (report_left_out|report_grid|fit_devices) in \S.*$} $header]} {
        error "check_pending: report $path does not begin with the header of report_left_out, report_grid or fit_devices"
    }
    return [read_rows $path report]
}

# Keys that a report of the flow lists and the pending list lacks, rows of
# the reported areas that no report lists, and rows whose text after the
# key differs from the report's line. Without reports there is nothing to
# hold the rows to.
proc ::pending::unmatched_rows {path reports} {
    if {![llength $reports]} {
        return {{} {} {}}
    }
    set listed [dict create]
    foreach row [read_rows $path] {
        dict set listed [lindex $row 0] $row
    }
    set reported [dict create]
    foreach report $reports {
        foreach row [report_rows $report] {
            if {[dict exists $reported [lindex $row 0]]} {
                error "check_pending: [lindex $row 0] stands in more than one report"
            }
            dict set reported [lindex $row 0] $row
        }
    }
    set missing {}
    set differing {}
    dict for {key row} $reported {
        if {![dict exists $listed $key]} {
            lappend missing [lrange $row 0 1]
        } elseif {[lindex [dict get $listed $key] 2] ne [lindex $row 2]} {
            lappend differing [list $key [lindex [dict get $listed $key] 1] [lindex $row 1]]
        }
    }
    set stale {}
    dict for {key row} $listed {
        if {[is_reported $key] && ![dict exists $reported $key]} {
            lappend stale [lrange $row 0 1]
        }
    }
    return [list $missing $stale $differing]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh flows/check_pending.tcl PENDING ?REPORT ...?"
        exit 2
    }
    set path [lindex $argv 0]
    set reports [lrange $argv 1 end]
    if {[catch {
        set standing [::pending::gate_rows $path]
        lassign [::pending::unmatched_rows $path $reports] missing stale differing
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach row $standing {
        puts "accuracy gate on the pending list: [lindex $row 0]  [lindex $row 1]"
    }
    foreach row $missing {
        puts "left open by the flow but not on the pending list: [lindex $row 0]  [lindex $row 1]"
    }
    foreach row $stale {
        puts "on the pending list but not left open by the flow: [lindex $row 0]"
    }
    foreach row $differing {
        lassign $row key listed reported
        puts "on the pending list but not as the flow reports it: $key\n  listed:   $listed\n  reported: $reported"
    }
    exit [expr {[llength $standing] + [llength $missing] + [llength $stale] + [llength $differing] ? 1 : 0}]
}
