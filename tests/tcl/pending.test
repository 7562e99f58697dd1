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
    hd_sample:arcs:sky130_fd_sc_hd__dfrtp_1 1
    epocharc:judge:unseen_points 1
    epocharc:paths:timed 1
    hd_sample:liberty:tt_125C_1v80_scaled/present 0
    arcs:sky130_fd_sc_hd__dfrtp_1/Q/CLK/rising_edge 0
    epocharc:fits:devices 0
    other:judge:unseen_points 0
    hd_sample:logic 0
} {
    test pending-1.$key "gate or not: $key" -body {
        ::pending::is_gate $key
    } -result $expected
}

# rows
test pending-2.1 {gates not built yet may stand} -body {
    gate_keys unbuilt.pending
} -result {}

test pending-2.2 {gates with a measured miss are reported} -body {
    gate_keys measured.pending
} -result {hd_sample:reference hd_sample:arcs:sky130_fd_sc_hd__dfrtp_1 epocharc:judge:unseen_points epocharc:paths:timed}

test pending-2.3 {the same rows in the other order} -body {
    lsort [lmap row [::pending::gate_rows [reversed_copy measured.pending]] {lindex $row 0}]
} -result {epocharc:judge:unseen_points epocharc:paths:timed hd_sample:arcs:sky130_fd_sc_hd__dfrtp_1 hd_sample:reference}

test pending-2.4 {a reason just short of "not built yet" counts as a miss} -body {
    gate_keys just_past.pending
} -result {epocharc:judge:unseen_points epocharc:paths:timed epocharc:judge:histograms}

test pending-2.5 {an empty list has no gates} -body {
    gate_keys empty.pending
} -result {}

test pending-2.6 {the project's own list has no gate with a measured miss} -body {
    ::pending::gate_rows [file join $home signoff pending]
} -result {}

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
test pending-4.1 {exit status 1 and one line for each gate} -body {
    set status [catch {exec [info nameofexecutable] [file join $home flows check_pending.tcl] \
        [file join $cases measured.pending]} output]
    list $status [llength [lsearch -all [split $output \n] {accuracy gate on the pending list: *}]]
} -result {1 4}

test pending-4.2 {exit status 0 on gates not built yet} -body {
    exec [info nameofexecutable] [file join $home flows check_pending.tcl] [file join $cases unbuilt.pending]
} -result {}

test pending-4.3 {exit status 1 on a missing list} -body {
    catch {exec [info nameofexecutable] [file join $home flows check_pending.tcl] [file join $cases none.pending]}
} -result 1

cleanupTests
