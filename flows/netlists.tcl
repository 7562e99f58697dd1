set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home tcl]
cd $home
package require epocharc

read_kit sky130_fd_sc_hd -corner tt_025C_1v80

source flows/hd_sample_cells.tcl
set sample $cells
source flows/hd_full_cells.tcl

foreach cell [lsort -unique [concat $sample $cells]] {
    define_cell $cell
    extract_cell -out netlists/$cell.spice $cell
}
