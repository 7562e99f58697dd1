set home [file dirname [file dirname [file normalize [info script]]]]
cd $home
lappend auto_path tcl
package require epocharc

set jobs [expr {[info exists env(EPOCHARC_JOBS)] ? $env(EPOCHARC_JOBS) : [exec nproc]}]

# every cell of the sample and the full build
source flows/hd_sample_cells.tcl
set sample $cells
source flows/hd_full_cells.tcl
set cells [lsort -unique [concat $sample $cells]]

read_kit sky130_fd_sc_hd -corner tt_025C_1v80
set run [fit_devices -cells $cells -fit {-40 25 85} -judge {0 50 125} -extrapolate {150} \
    -jobs $jobs -report reports/devices/fits.txt -misses [::epocharc::build_path reports devices_misses.txt]]
puts [lindex [dict get $run lines] end]
