namespace eval ::pending {
    # rows that the flow's own reports list, kept equal to them
    variable reported_areas {left_out grid}
}

# kit median and arcs of any configuration, unseen points and timed paths
proc ::pending::is_gate {key} {
    lassign [split $key :] name area
    if {$name eq "" || $area eq ""} {
        return 0
    }
    if {$name eq "epocharc"} {
        return [expr {$area in {judge paths}}]
    }
    return [expr {$area in {reference arcs}}]
}

proc ::pending::read_rows {path {what "pending list"}} {
    if {![file exists $path]} {
        error "check_pending: no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows {}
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
        lappend rows [list $key $reason]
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

# Keys that a report of the flow lists and the pending list lacks, and rows
# of the reported areas that no report lists. Without reports there is
# nothing to hold the rows to.
proc ::pending::unmatched_rows {path reports} {
    variable reported_areas
    if {![llength $reports]} {
        return {{} {}}
    }
    set listed [dict create]
    foreach row [read_rows $path] {
        dict set listed [lindex $row 0] [lindex $row 1]
    }
    set reported [dict create]
    foreach report $reports {
        foreach row [read_rows $report report] {
            dict set reported [lindex $row 0] [lindex $row 1]
        }
    }
    set missing {}
    dict for {key reason} $reported {
        if {![dict exists $listed $key]} {
            lappend missing [list $key $reason]
        }
    }
    set stale {}
    dict for {key reason} $listed {
        lassign [split $key :] name area
        if {$name eq "epocharc" && $area in $reported_areas && ![dict exists $reported $key]} {
            lappend stale [list $key $reason]
        }
    }
    return [list $missing $stale]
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
        lassign [::pending::unmatched_rows $path $reports] missing stale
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
    exit [expr {[llength $standing] + [llength $missing] + [llength $stale] ? 1 : 0}]
}
