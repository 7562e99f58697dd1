set folder [file normalize [lindex $argv 0]]
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require epocharc

cd $folder
set job [::epocharc::read_text job.tcl]
::epocharc::cache::folder [dict get $job cache]

set status [catch {uplevel #0 [dict get $job command]} value options]
catch {::epocharc::spice::close}
set stats [::epocharc::spice::stats]
if {$status == 1} {
    set result [dict create status error message $value \
        errorcode [dict get $options -errorcode] errorinfo [dict get $options -errorinfo] stats $stats]
} else {
    set result [dict create status ok result $value stats $stats]
}

# renamed into place so the pool never reads half a result
set channel [open result.tcl.tmp w]
puts -nonewline $channel $result
close $channel
file rename -force result.tcl.tmp result.tcl
