set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home tcl]
cd $home
package require epocharc

set library_name hd_full
set reports build/reports/hd_full
source flows/hd_full_cells.tcl
source flows/library.tcl

# device fits at the widths of the library's cells, for the scaled corners
fit_devices -cells $cells -jobs $jobs -json [::epocharc::build_path devices $library_name.json] \
    -report $reports/devices.txt

report_left_out $reports/left_out.txt
report_grid $reports/grid.txt
