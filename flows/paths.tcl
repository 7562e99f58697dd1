set home [file dirname [file dirname [file normalize [info script]]]]
cd $home
lappend auto_path tcl
package require epocharc

set jobs [expr {[info exists env(EPOCHARC_JOBS)] ? $env(EPOCHARC_JOBS) : [exec nproc]}]
set report [::epocharc::build_path reports paths.txt]
file delete -force $report

# EPOCHARC_NETLISTS points the decks at netlists other than the committed ones
set netlists [expr {[info exists env(EPOCHARC_NETLISTS)] && $env(EPOCHARC_NETLISTS) ne ""
    ? $env(EPOCHARC_NETLISTS) : "netlists"}]

# every corner that the sample flow built
set libraries [lsort [glob -nocomplain [::epocharc::build_path lib hd_sample__*.lib]]]
if {![llength $libraries]} {
    puts stderr "paths.tcl: no sample library in [::epocharc::build_path lib] (run flows/hd_sample.tcl first)"
    exit 1
}

set lines {}
set failed 0
set total 0
set unchecked {}
foreach library $libraries {
    regexp {^hd_sample__(.+)\.lib$} [file tail $library] -> corner

    # a corner that cannot be checked is a miss, and the others still run
    if {[catch {
        # a scaled corner takes the header of the corner it was scaled from
        read_kit sky130_fd_sc_hd -corner [expr {[dict get [::epocharc::kit::parse_corner $corner] suffix] eq ""
            ? $corner : "tt_025C_1v80"}]
        check_paths -corner $corner -library $library -netlists $netlists -jobs $jobs
    } result]} {
        puts stderr "paths.tcl: $corner: $result"
        lappend lines "corner $corner, library $library: FAIL: $result"
        lappend unchecked $corner
        continue
    }
    lappend lines {*}[lrange [dict get $result lines] 0 end-1]
    incr failed [expr {[dict get $result asked] - [dict get $result passed]}]
    incr total [dict get $result asked]
}

if {[llength $unchecked]} {
    lappend lines "paths: FAIL, $failed of $total paths missed, and [join $unchecked {, }] could not be checked"
} elseif {$failed} {
    lappend lines "paths: FAIL, $failed of $total paths missed, could not be simulated or were not reported"
} else {
    lappend lines "paths: PASS, $total of $total paths within\
        [format %g $::epocharc::paths::bound]% of ngspice"
}
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [lindex $lines end]
exit [expr {$failed || [llength $unchecked] ? 1 : 0}]
