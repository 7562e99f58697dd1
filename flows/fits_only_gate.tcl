# The fits-only gate at tt_125C_1v80_scaled (design review R21 and R22).
# Two weights fitted at -40 and 85 C would absorb a wrong device fit, so
# the form from the fits alone is held to ngspice on its own, at the fast
# input edge where the step-input equations hold, whichever form the
# library writes. It reads the judge's results of the sample flow; a miss,
# a missing run or a missing result fails.
set home [file dirname [file dirname [file normalize [info script]]]]
cd $home
lappend auto_path tcl
package require epocharc

set corner tt_125C_1v80_scaled
set report reports/corners/fits_only_gate.txt

# The fixed list: {cell arc table slew}, every load of the judging list at
# the slew. Chosen from judge_corner's results of the healthy sample build
# (tree of 09d4809 with the matched drive of design review R26): each
# delay table whose form from the fits alone used at most three quarters
# of the bound at every load at 0.01 ns. Left out for want of that margin,
# with the share of the bound used: buf_1 cell_fall 0.78, dfrtp_1
# RESET_B cell_fall 0.93, dlxtn_1 GATE_N cell_rise 0.94, mux2_1 A0 0.86
# and 0.98, A1 0.86 and 0.97, S positive_unate 0.82 and 0.83, S
# negative_unate cell_fall 0.86.
set entries {
    {sky130_fd_sc_hd__buf_1 X/A/combinational cell_rise 0.01}
    {sky130_fd_sc_hd__dfrtp_1 Q/CLK/rising_edge cell_rise 0.01}
    {sky130_fd_sc_hd__dfrtp_1 Q/CLK/rising_edge cell_fall 0.01}
    {sky130_fd_sc_hd__dlxtn_1 Q/D/combinational cell_rise 0.01}
    {sky130_fd_sc_hd__dlxtn_1 Q/D/combinational cell_fall 0.01}
    {sky130_fd_sc_hd__dlxtn_1 Q/GATE_N/falling_edge cell_fall 0.01}
    {sky130_fd_sc_hd__inv_1 Y/A/combinational cell_rise 0.01}
    {sky130_fd_sc_hd__inv_1 Y/A/combinational cell_fall 0.01}
    {sky130_fd_sc_hd__mux2_1 X/S/combinational/negative_unate cell_rise 0.01}
    {sky130_fd_sc_hd__nand2_1 Y/A/combinational cell_rise 0.01}
    {sky130_fd_sc_hd__nand2_1 Y/A/combinational cell_fall 0.01}
    {sky130_fd_sc_hd__nand2_1 Y/B/combinational cell_rise 0.01}
    {sky130_fd_sc_hd__nand2_1 Y/B/combinational cell_fall 0.01}
}

file delete -force $report
if {[catch {check_fits_only -corner $corner -entries $entries -report $report} result]} {
    set line "fits-only gate: FAIL, [::epocharc::report::one_line $result]"
    ::epocharc::write_text $report "# the fits-only gate of $corner, from check_fits_only in fits_only_gate.tcl\n$line\n"
    puts $line
    exit 1
}

# the entries that missed, one line each
foreach line [dict get $result lines] {
    if {[string match "* ns: FAIL*" $line]} {
        puts $line
    }
}
puts [lindex [dict get $result lines] end]
exit [expr {[dict get $result pass] ? 0 : 1}]
