set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home tcl]
cd $home
package require epocharc

set library_name hd_sample
set reports build/reports
source flows/hd_sample_cells.tcl
file delete -force $reports/left_out.txt $reports/grid.txt $reports/sample_times.txt

# seconds of each part, for the CI budget
set times {}
set mark [clock seconds]
proc lap {name} {
    global times mark
    lappend times [format "%-12s %d" $name [expr {[clock seconds] - $mark}]]
    set mark [clock seconds]
}

source flows/library.tcl
lap "25 C"

# device fits at the widths of the library's cells, for the scaled corners
fit_devices -cells $cells -jobs $jobs -json [::epocharc::build_path devices $library_name.json] \
    -report $reports/devices.txt
lap fits

source flows/corner.tcl

report_left_out -corner {tt_025C_1v80 tt_125C_1v80_scaled} $reports/left_out.txt
report_grid -corner tt_025C_1v80 $reports/grid.txt
::epocharc::write_text $reports/sample_times.txt "[join $times \n]\n"
