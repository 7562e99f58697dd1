set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home tcl]
cd $home
package require epocharc

read_kit sky130_fd_sc_hd -corner tt_025C_1v80

foreach cell {sky130_fd_sc_hd__dfrtp_1} {
    define_cell $cell
    extract_cell -out netlists/$cell.spice $cell
}
