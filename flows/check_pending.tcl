namespace eval ::pending {}

# signoff's own accuracy checks, and the project's unseen-point and timed-path judges
proc ::pending::is_gate {key} {
    lassign [split $key :] name area
    if {$name eq "" || $area eq ""} {
        return 0
    }
    if {$area in {reference arcs}} {
        return 1
    }
    return [expr {$name eq "epocharc" && $area in {judge paths}}]
}

proc ::pending::read_rows {path} {
    if {![file exists $path]} {
        error "check_pending: no pending list $path"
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

# A gate may stand on the list only while the part it judges is not built.
proc ::pending::gate_rows {path} {
    set standing {}
    foreach row [read_rows $path] {
        lassign $row key reason
        if {[is_gate $key] && ![string match "not built yet*" $reason]} {
            lappend standing $row
        }
    }
    return $standing
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : "signoff/pending"}]
    if {[catch {::pending::gate_rows $path} standing]} {
        puts stderr $standing
        exit 1
    }
    foreach row $standing {
        puts "accuracy gate on the pending list: [lindex $row 0]  [lindex $row 1]"
    }
    exit [expr {[llength $standing] ? 1 : 0}]
}
