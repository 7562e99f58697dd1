set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home tcl]
cd $home
package require epocharc

set jobs [expr {[info exists env(EPOCHARC_JOBS)] ? $env(EPOCHARC_JOBS) : [exec nproc]}]
set library build/lib/hd_sample__tt_025C_1v80.lib

# A build that stops must not leave an older library for signoff to judge.
file delete -force $library build/reports/left_out.txt build/reports/grid.txt

read_kit sky130_fd_sc_hd -corner tt_025C_1v80

source flows/hd_sample_cells.tcl

foreach cell $cells {
    define_cell $cell
    extract_cell $cell

    discover_arcs $cell
    confirm_arcs $cell
    compare_reference $cell
}

char_arcs -corner tt_025C_1v80 -jobs $jobs
write_liberty -corner tt_025C_1v80 -comment "Made by the sample flow, flows/hd_sample.tcl." $library
report_left_out build/reports/left_out.txt
report_grid build/reports/grid.txt
