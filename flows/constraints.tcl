set home [file dirname [file dirname [file normalize [info script]]]]
cd $home
lappend auto_path tcl
package require epocharc

set jobs [expr {[info exists env(EPOCHARC_JOBS)] ? $env(EPOCHARC_JOBS) : [exec nproc]}]
set report reports/constraints/hd_sample.txt
file delete -force $report

# every corner that the sample flow built
set libraries [lsort [glob -nocomplain [::epocharc::build_path lib hd_sample__*.lib]]]
if {![llength $libraries]} {
    puts stderr "constraints.tcl: no sample library in [::epocharc::build_path lib] (run flows/hd_sample.tcl first)"
    exit 1
}

set lines [list "# middle entry of every constraint and pulse-width table, searched again, from flows/constraints.tcl"]
set failed 0
set total 0
set unchecked {}
foreach library $libraries {
    regexp {^hd_sample__(.+)\.lib$} [file tail $library] -> corner
    set shown [file join lib [file tail $library]]

    # a corner that cannot be checked is a miss, and the others still run
    if {[catch {
        # a scaled corner takes the header of the corner it was scaled from
        read_kit sky130_fd_sc_hd -corner [expr {[dict get [::epocharc::kit::parse_corner $corner] suffix] eq ""
            ? $corner : "tt_025C_1v80"}]
        check_constraints -corner $corner -library $library -jobs $jobs
    } result]} {
        puts stderr "constraints.tcl: $corner: $result"
        lappend lines "corner $corner, library $shown: FAIL: [::epocharc::report::one_line $result]"
        lappend unchecked $corner
        continue
    }
    set corner_lines [dict get $result lines]
    lset corner_lines 0 [string map [list [dict get $result library] $shown] [lindex $corner_lines 0]]
    lappend lines {*}[lrange $corner_lines 0 end-1]
    incr failed [expr {[llength [dict get $result results]] - [dict get $result passed]}]
    incr total [llength [dict get $result results]]
}

if {[llength $unchecked]} {
    lappend lines "constraints: FAIL, $failed of $total entries missed, and [join $unchecked {, }] could not be checked"
} elseif {$failed} {
    lappend lines "constraints: FAIL, $failed of $total entries missed or could not be searched"
} else {
    lappend lines "constraints: PASS, $total of $total entries within\
        [format %g [expr {100.0 * $::epocharc::constraints::bound}]]% or\
        [format %g [expr {1e12 * $::epocharc::constraints::floor}]] ps of a second bisection"
}
::epocharc::write_text $report "[join $lines \n]\n"
puts [lindex $lines end]
exit [expr {$failed || [llength $unchecked] ? 1 : 0}]
