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
    epocharc:constraints:second_bisection 1
    epocharc:constraints 1
    hd_sample:liberty:tt_125C_1v80_scaled/present 0
    arcs:sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge 0
    epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge 0
    epocharc:grid:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/RESET_B/clear/fall 0
    epocharc:reference:anything 0
    epocharc:fits:devices 0
    other:judge:unseen_points 0
    hd_sample:logic 0
} {
    test pending-1.$key "gate or not: $key" -body {
        ::pending::is_gate $key
    } -result $expected
}

test pending-1.constraints {constraints against a second bisection are a gate, a key one letter short or of a signoff configuration is not} -body {
    lmap key {epocharc:constraints:second_bisection epocharc:constraint:second_bisection hd_sample:constraints:second_bisection} {
        ::pending::is_gate $key
    }
} -result {1 0 0}

test pending-1.fits_only {the fits-only gate is a gate, a key one letter short or of a signoff configuration is not} -body {
    lmap key {epocharc:fits_only:tt_125C_1v80_scaled epocharc:fit_only:tt_125C_1v80_scaled hd_sample:fits_only:tt_125C_1v80_scaled} {
        ::pending::is_gate $key
    }
} -result {1 0 0}

# rows
test pending-2.1 {a gate not built yet stands, the timed paths too} -body {
    gate_keys unbuilt.pending
} -result {hd_sample:reference:tt_125C_1v80_scaled hd_sample:arcs:tt_125C_1v80_scaled epocharc:judge:unseen_points epocharc:paths:timed epocharc:constraints:second_bisection}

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
        [lmap report $args {file join $cases $report}]] missing stale differing
    list [lmap row $missing {lindex $row 0}] [lmap row $stale {lindex $row 0}] [lmap row $differing {lindex $row 0}]
}

test pending-5.1 {a reported arc missing from the list, a row no report holds and rows whose reasons differ are named} -body {
    unmatched listed.pending left_out.report grid.report
} -result {epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/RESET_B/CLK/removal_rising epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/D/CLK/hold_rising {epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge epocharc:grid:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/RESET_B/clear/fall}}

test pending-5.2 {the same with the reports in the other order} -body {
    lmap names [unmatched listed.pending grid.report left_out.report] {lsort $names}
} -result {epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/RESET_B/CLK/removal_rising epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/D/CLK/hold_rising {epocharc:grid:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/RESET_B/clear/fall epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge}}

test pending-5.3 {a grid row without its report is stale} -body {
    unmatched listed.pending left_out.report
} -result {epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/RESET_B/CLK/removal_rising {epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/D/CLK/hold_rising epocharc:grid:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/RESET_B/clear/fall} epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge}

test pending-5.4 {a grid row equal to its report leaves nothing over} -body {
    unmatched allowed.pending grid.report
} -result {{} epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge {}}

test pending-5.5 {a missing report fails} -body {
    unmatched listed.pending none.report
} -returnCodes error -match glob -result {check_pending: no report *none.report}

test pending-5.6 {a report line without a reason fails} -body {
    unmatched listed.pending garbled.report
} -returnCodes error -match glob -result {check_pending: line 2 of *garbled.report is not a key and a reason*}

test pending-5.7 {a list equal to both reports leaves nothing over, and one figure, word or space off the report is a difference} -body {
    list [unmatched matched.pending left_out.report grid.report] \
        [unmatched figure.pending left_out.report grid.report] \
        [unmatched word.pending left_out.report grid.report] \
        [unmatched spacing.pending left_out.report grid.report]
} -result {{{} {} {}} {{} {} epocharc:grid:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/RESET_B/clear/fall} {{} {} epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/RESET_B/CLK/removal_rising} {{} {} epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge}}

test pending-5.8 {a difference is given with the listed and the reported reason} -body {
    lindex [::pending::unmatched_rows [file join $cases figure.pending] \
        [list [file join $cases left_out.report] [file join $cases grid.report]]] 2 0
} -result {epocharc:grid:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/RESET_B/clear/fall {at tt_025C_1v80, 1 centres miss bilinear interpolation by more than 2% after 3 rounds: 0.755 ns and 0.0874 pF by 2.4%} {at tt_025C_1v80, 1 centres miss bilinear interpolation by more than 2% after 3 rounds: 0.755 ns and 0.0874 pF by 2.3%}}

test pending-5.9 {a report without the header of its command fails, one with another command's header or empty too} -body {
    list [catch {unmatched matched.pending headless.report} message] $message \
        [catch {unmatched matched.pending other_header.report}] [catch {unmatched matched.pending empty.report}]
} -match glob -result {1 {check_pending: report *headless.report does not begin with the header of report_left_out, report_grid or fit_devices} 1 1}

test pending-5.10 {a report row that names no corner fails} -body {
    unmatched matched.pending no_corner.report
} -returnCodes error -match glob -result {check_pending: line 2 of *no_corner.report does not name the corner of epocharc:left_out:sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge}

test pending-5.11 {a row that stands in two reports fails} -body {
    unmatched matched.pending left_out.report left_out.report
} -returnCodes error -result {check_pending: epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge stands in more than one report}

# fitted laws that miss their sweep
test pending-6.1 {fits rows matched word for word by the report leave nothing over} -body {
    unmatched fits_matched.pending fits.report
} -result {{} {} {}}

test pending-6.2 {a fits row on the list that the report lacks is stale} -body {
    unmatched fits_stale.pending fits.report
} -result {{} epocharc:fits:pfet_01v8/1.0 {}}

test pending-6.3 {a fits row in the report that the list lacks is missing} -body {
    unmatched fits_missing.pending fits.report
} -result {epocharc:fits:nfet_01v8/0.42 {} {}}

test pending-6.4 {a missing, a stale and a differing fits row together, and the report beside the others in either order} -body {
    list [unmatched fits_listed.pending fits.report] \
        [lmap names [unmatched fits_listed.pending grid.report fits.report left_out.report] {lsort $names}]
} -result {{epocharc:fits:nfet_01v8/0.42 epocharc:fits:pfet_01v8/1.0 epocharc:fits:pfet_01v8_hvt/0.64} {{epocharc:fits:nfet_01v8/0.42 epocharc:grid:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/RESET_B/clear/fall epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/RESET_B/CLK/removal_rising} epocharc:fits:pfet_01v8/1.0 epocharc:fits:pfet_01v8_hvt/0.64}}

test pending-6.5 {a list equal to all three reports leaves nothing over} -body {
    list [unmatched fits_all.pending left_out.report grid.report fits.report] \
        [unmatched fits_all.pending fits.report grid.report left_out.report]
} -result {{{} {} {}} {{} {} {}}}

test pending-6.6 {fits rows name no corner, on the list and in the report, and are no gates} -body {
    list [gate_keys fits_matched.pending] [llength [::pending::report_rows [file join $cases fits.report]]] \
        [::pending::is_gate epocharc:fits:nfet_01v8/0.42] [::pending::is_reported epocharc:fits:nfet_01v8/0.42] \
        [::pending::is_cornered epocharc:fits:nfet_01v8/0.42]
} -result {{} 2 0 1 0}

test pending-6.7 {a report under the fit_devices header with no rows is accepted and leaves every fits row stale} -body {
    unmatched fits_matched.pending fits_none.report
} -result {{} {epocharc:fits:pfet_01v8_hvt/0.64 epocharc:fits:nfet_01v8/0.42} {}}

test pending-6.8 {a header one letter short of fit_devices fails} -body {
    unmatched fits_matched.pending fits_short_header.report
} -returnCodes error -match glob -result {check_pending: report *fits_short_header.report does not begin with the header of report_left_out, report_grid or fit_devices}

test pending-6.9 {fits rows are stale beside reports that hold no fits report, and held to nothing without reports} -body {
    list [unmatched fits_stale.pending left_out.report grid.report] [unmatched fits_stale.pending]
} -result {{{epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/RESET_B/CLK/removal_rising epocharc:grid:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/RESET_B/clear/fall} {epocharc:fits:pfet_01v8_hvt/0.64 epocharc:fits:nfet_01v8/0.42 epocharc:fits:pfet_01v8/1.0} {}} {{} {} {}}}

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

test pending-3.4 {a left-out row without its corner fails, and a grid row whose corner is garbled} -body {
    list [catch {gate_keys no_corner.pending} message] $message [catch {gate_keys wrong_corner.pending} message] $message
} -match glob -result {1 {check_pending: line 2 of *no_corner.pending does not name the corner of epocharc:left_out:sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge} 1 {check_pending: line 2 of *wrong_corner.pending does not name the corner of epocharc:grid:tt_025_1v80/*}}

test pending-3.5 {a key that stands twice fails} -body {
    gate_keys repeated.pending
} -returnCodes error -match glob -result {check_pending: line 3 of *repeated.pending repeats epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge of line 1}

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

test pending-4.4 {exit status 1 and a line for a reported row missing, for a stale row and for each row that differs} -body {
    run_check listed.pending left_out.report grid.report
} -result {1 {{left open by the flow but not on the pending list} {on the pending list but not left open by the flow} {on the pending list but not as the flow reports it} {  listed} {  reported} {on the pending list but not as the flow reports it} {  listed} {  reported}}}

test pending-4.5 {exit status 1 on a missing report} -body {
    lindex [run_check allowed.pending none.report] 0
} -result 1

test pending-4.6 {exit status 0 on a list equal to its reports, and 1 with the key and both reasons for a row one figure off} -body {
    list [run_check matched.pending left_out.report grid.report] [run_check figure.pending left_out.report grid.report]
} -result {{0 {}} {1 {{on the pending list but not as the flow reports it} {  listed} {  reported}}}}

test pending-4.7 {exit status 1 and a line for a constraints row} -body {
    run_check unbuilt.pending
} -result {1 {{accuracy gate on the pending list} {accuracy gate on the pending list} {accuracy gate on the pending list} {accuracy gate on the pending list} {accuracy gate on the pending list}}}

test pending-4.8 {exit status 0 on fits rows equal to their report, and 1 with a line each for a missing, a stale and a differing one} -body {
    list [run_check fits_all.pending left_out.report grid.report fits.report] [run_check fits_listed.pending fits.report]
} -result {{0 {}} {1 {{left open by the flow but not on the pending list} {on the pending list but not left open by the flow} {on the pending list but not as the flow reports it} {  listed} {  reported}}}}

cleanupTests
