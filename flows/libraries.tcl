set home [file dirname [file dirname [file normalize [info script]]]]
cd $home
lappend auto_path tcl
package require epocharc

set report [::epocharc::build_path reports libraries.txt]
file delete -force $report

# every library that the flows wrote
set libraries [lsort [glob -nocomplain [::epocharc::build_path lib *.lib]]]
if {![llength $libraries]} {
    puts stderr "libraries.tcl: no library in [::epocharc::build_path lib] (run flows/hd_sample.tcl first)"
    exit 1
}

if {[catch {check_libraries {*}$libraries} result]} {
    puts stderr "libraries.tcl: $result"
    set lines [list "libraries: FAIL, the check could not run: $result"]
    set pass 0
} else {
    set lines [dict get $result lines]
    set pass [dict get $result pass]
}

file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [lindex $lines end]
exit [expr {$pass ? 0 : 1}]
