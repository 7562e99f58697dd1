package require tcltest
namespace import ::tcltest::*

set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $home tests cases pending]
source [file join $home flows check_pending.tcl]

proc gate_keys {file} {
    global cases
    set keys {}
    foreach row [::pending::gate_rows [file join $cases $file]] {
        lappend keys [lindex $row 0]
    }
    return $keys
}

proc reversed_copy {file} {
    global cases
    set channel [open [file join $cases $file]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set path [file join [makeDirectory pending_scratch] reversed_$file]
    set channel [open $path w]
    puts $channel [join [lreverse $lines] \n]
    close $channel
    return $path
}

# gate keys
foreach {key expected} {
    hd_sample:reference 1
    hd_sample:reference:tt_025C_1v80 1
    hd_full:reference 1
    hd_sample:arcs:sky130_fd_sc_hd__dfrtp_1 1
    epocharc:judge:unseen_points 1
    epocharc:paths:timed 1
    hd_sample:liberty:tt_125C_1v80_scaled/present 0
    arcs:sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge 0
    epocharc:left_out:sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge 0
    epocharc:grid:sky130_fd_sc_hd__dfrtp_1/Q/RESET_B/clear/fall 0
    epocharc:reference:anything 0
    epocharc:fits:devices 0
    other:judge:unseen_points 0
    hd_sample:logic 0
} {
    test pending-1.$key "gate or not: $key" -body {
        ::pending::is_gate $key
    } -result $expected
}

# rows
test pending-2.1 {a gate not built yet stands, the timed paths too} -body {
    gate_keys unbuilt.pending
} -result {hd_sample:reference:tt_125C_1v80_scaled hd_sample:arcs:tt_125C_1v80_scaled epocharc:judge:unseen_points epocharc:paths:timed}

test pending-2.2 {gates with a measured miss are reported} -body {
    gate_keys measured.pending
} -result {hd_sample:reference hd_sample:arcs:sky130_fd_sc_hd__dfrtp_1 epocharc:judge:unseen_points epocharc:paths:timed}

test pending-2.3 {the same rows in the other order} -body {
    lsort [lmap row [::pending::gate_rows [reversed_copy measured.pending]] {lindex $row 0}]
} -result {epocharc:judge:unseen_points epocharc:paths:timed hd_sample:arcs:sky130_fd_sc_hd__dfrtp_1 hd_sample:reference}

test pending-2.4 {a gate stands whatever the spelling of its reason} -body {
    gate_keys just_past.pending
} -result {epocharc:judge:unseen_points epocharc:paths:timed epocharc:paths:timed_125C hd_full:reference}

test pending-2.5 {an empty list has no gates} -body {
    gate_keys empty.pending
} -result {}

test pending-2.6 {the project's own list has no gate row} -body {
    ::pending::gate_rows [file join $home signoff pending]
} -result {}

test pending-2.7 {left-out arcs, grid misses and parts not built are no gates} -body {
    gate_keys allowed.pending
} -result {}

# rows held to the flow's reports
proc unmatched {pending args} {
    global cases
    lassign [::pending::unmatched_rows [file join $cases $pending] \
        [lmap report $args {file join $cases $report}]] missing stale
    list [lmap row $missing {lindex $row 0}] [lmap row $stale {lindex $row 0}]
}

test pending-5.1 {a reported arc missing from the list and a row no report holds are both named} -body {
    unmatched listed.pending left_out.report grid.report
} -result {epocharc:left_out:sky130_fd_sc_hd__dfrtp_1/RESET_B/CLK/removal_rising epocharc:left_out:sky130_fd_sc_hd__dfrtp_1/D/CLK/hold_rising}

test pending-5.2 {the same with the reports in the other order} -body {
    unmatched listed.pending grid.report left_out.report
} -result {epocharc:left_out:sky130_fd_sc_hd__dfrtp_1/RESET_B/CLK/removal_rising epocharc:left_out:sky130_fd_sc_hd__dfrtp_1/D/CLK/hold_rising}

test pending-5.3 {a grid row without its report is stale} -body {
    unmatched listed.pending left_out.report
} -result {epocharc:left_out:sky130_fd_sc_hd__dfrtp_1/RESET_B/CLK/removal_rising {epocharc:left_out:sky130_fd_sc_hd__dfrtp_1/D/CLK/hold_rising epocharc:grid:sky130_fd_sc_hd__dfrtp_1/Q/RESET_B/clear/fall}}

test pending-5.4 {a list that matches its reports leaves nothing over} -body {
    unmatched allowed.pending grid.report
} -result {{} epocharc:left_out:sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge}

test pending-5.5 {a missing report fails} -body {
    unmatched listed.pending none.report
} -returnCodes error -match glob -result {check_pending: no report *none.report}

test pending-5.6 {a report line without a reason fails} -body {
    unmatched listed.pending garbled.report
} -returnCodes error -match glob -result {check_pending: line 1 of *garbled.report is not a key and a reason*}

# lists that cannot be read
test pending-3.1 {a missing list fails} -body {
    gate_keys none.pending
} -returnCodes error -match glob -result {check_pending: no pending list *}

test pending-3.2 {a row without a reason fails} -body {
    gate_keys garbled.pending
} -returnCodes error -match glob -result {check_pending: line 2 of *}

test pending-3.3 {a key without a colon fails} -body {
    gate_keys no_colon.pending
} -returnCodes error -match glob -result {check_pending: line 1 of *}

# the script as CI runs it
proc run_check {args} {
    global home cases
    set status [catch {exec [info nameofexecutable] [file join $home flows check_pending.tcl] \
        {*}[lmap name $args {file join $cases $name}]} output]
    set lines [lsearch -all -inline -not [split $output \n] {child process exited abnormally}]
    list $status [lmap line $lines {lindex [split $line :] 0}]
}

test pending-4.1 {exit status 1 and one line for each gate} -body {
    run_check measured.pending
} -result {1 {{accuracy gate on the pending list} {accuracy gate on the pending list} {accuracy gate on the pending list} {accuracy gate on the pending list}}}

test pending-4.2 {exit status 0 on rows that may stand} -body {
    run_check allowed.pending
} -result {0 {}}

test pending-4.3 {exit status 1 on a missing list} -body {
    lindex [run_check none.pending] 0
} -result 1

test pending-4.4 {exit status 1 and a line for a reported row missing and for a stale row} -body {
    run_check listed.pending left_out.report grid.report
} -result {1 {{left open by the flow but not on the pending list} {on the pending list but not left open by the flow}}}

test pending-4.5 {exit status 1 on a missing report} -body {
    lindex [run_check allowed.pending none.report] 0
} -result 1

cleanupTests
