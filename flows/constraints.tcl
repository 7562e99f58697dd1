set home [file dirname [file dirname [file normalize [info script]]]]
cd $home
lappend auto_path tcl
package require epocharc

set jobs [expr {[info exists env(EPOCHARC_JOBS)] ? $env(EPOCHARC_JOBS) : [exec nproc]}]
set report reports/constraints/hd_sample.txt
file delete -force $report

# Points between the grid entries of the sample's first tables where those
# tables missed ngspice by up to 12 times the bound, and a grid entry whose
# search landed 3.3 ps past its own criterion. Each stays on the list.
set cases {
    {tt_125C_1v80_scaled sky130_fd_sc_hd__dfrtp_1 D CLK hold_rising rise_constraint 0.1 0.01}
    {tt_125C_1v80_scaled sky130_fd_sc_hd__dfrtp_1 D CLK hold_rising fall_constraint 0.1 0.01}
    {tt_125C_1v80_scaled sky130_fd_sc_hd__dfrtp_1 D CLK hold_rising rise_constraint 0.1 0.5}
    {tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1 D CLK hold_rising fall_constraint 0.1 0.1}
    {tt_125C_1v80_scaled sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising rise_constraint 0.5 0.1}
    {tt_125C_1v80_scaled sky130_fd_sc_hd__dlxtn_1 D GATE_N setup_rising rise_constraint 0.5 0.1}
    {tt_125C_1v80_scaled sky130_fd_sc_hd__dlxtn_1 D GATE_N hold_rising rise_constraint 0.1 0.01}
    {tt_125C_1v80_scaled sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising rise_constraint 0.1 0.01}
    {tt_125C_1v80_scaled sky130_fd_sc_hd__dfrtp_1 CLK CLK min_pulse_width rise_constraint 0.1 {}}
    {tt_125C_1v80_scaled sky130_fd_sc_hd__dfrtp_1 CLK CLK min_pulse_width fall_constraint 0.1 {}}
    {tt_125C_1v80_scaled sky130_fd_sc_hd__dlxtn_1 GATE_N GATE_N min_pulse_width fall_constraint 0.1 {}}
    {tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1 D CLK hold_rising fall_constraint 1.5 0.5}
}

# every corner that the sample flow built
set libraries [lsort [glob -nocomplain [::epocharc::build_path lib hd_sample__*.lib]]]
if {![llength $libraries]} {
    puts stderr "constraints.tcl: no sample library in [::epocharc::build_path lib] (run flows/hd_sample.tcl first)"
    exit 1
}

set lines [list "# every constraint and pulse-width table against ngspice, from flows/constraints.tcl" \
    "# dense: every grid entry and cell centre, a deck of one instance with the settled preamble and a 5 ps step" \
    "# anchor: the entry nearest 0.5 ns on both slews (the first of a pulse-width row) and the listed cases,\
        the steps played 1 ns apart and a 1 ps step" \
    "# each point passes at the table value plus 5% of it over 1.05 or 2 ps and fails at the value less that"]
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
        check_constraints -corner $corner -library $library -cases $cases -jobs $jobs
    } result]} {
        puts stderr "constraints.tcl: $corner: $result"
        lappend lines "corner $corner, library $shown: FAIL: [::epocharc::report::one_line $result]"
        lappend unchecked $corner
        continue
    }
    set corner_lines [dict get $result lines]
    lset corner_lines 0 [string map [list [dict get $result library] $shown] [lindex $corner_lines 0]]
    lappend lines {*}[lrange $corner_lines 0 end-1]
    incr failed [expr {[dict get $result total] - [dict get $result passed]}]
    incr total [dict get $result total]
}

if {[llength $unchecked]} {
    lappend lines "constraints: FAIL, $failed of $total points missed, and [join $unchecked {, }] could not be checked"
} elseif {$failed} {
    lappend lines "constraints: FAIL, $failed of $total points outside the bound or not decided"
} else {
    lappend lines "constraints: PASS, $total of $total points within\
        [format %g [expr {100.0 * $::epocharc::constraints::bound}]]% or\
        [format %g [expr {1e12 * $::epocharc::constraints::floor}]] ps of ngspice"
}
::epocharc::write_text $report "[join $lines \n]\n"
foreach line $lines {
    if {[string match "*FAIL*" $line]} {
        puts $line
    }
}
puts [lindex $lines end]
exit [expr {$failed || [llength $unchecked] ? 1 : 0}]
