package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set scratch [::epocharc::build_path tests flow]
file delete -force $scratch
file mkdir $scratch

# The package runs from a copy of the project's code and data, because
# compare_reference writes its discovery report beside the package and
# extract_cell reads the committed netlists there.
proc home_copy {name {patch ""}} {
    set home [file join $::scratch $name home]
    file mkdir $home
    foreach folder {tcl decks extract netlists} {
        file copy [file join $::repo $folder] $home
    }
    if {$patch ne ""} {
        exec patch -s -p1 -d $home -i $patch
    }
    return $home
}

# The cell loop of flows/library.tcl and the flows' two reports run in a
# tclsh of its own, with a build folder of its own, so that it never deletes
# a library that a flow built. Grids of two slews by two loads without
# refinement keep the gates quick to characterise.
proc run_flow {name home cells {prelude ""}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set script [join [list \
        [list lappend auto_path [file join $home tcl]] \
        {package require epocharc} \
        [list set library_name flow_$name] \
        [list set reports [file join $folder reports]] \
        [list set cells $cells] \
        {proc ::epocharc::kit::cell_grid {args} {return {index_1 {0.01 1.5} index_2 {0.0005 0.174876}}}} \
        {set ::epocharc::char::rounds 1} \
        $prelude \
        [list source [file join $::repo flows library.tcl]] \
        {report_left_out $reports/left_out.txt} \
        {report_grid $reports/grid.txt}] \n]
    set path [file join $folder flow.tcl]
    ::epocharc::write_text $path $script
    set saved [array get ::env EPOCHARC_*]
    set ::env(EPOCHARC_BUILD) [file join $folder build]
    set ::env(EPOCHARC_JOBS) 2
    try {
        set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    } finally {
        array unset ::env EPOCHARC_*
        array set ::env $saved
    }
    ::epocharc::write_text [file join $folder flow.log] $output
    return [dict create status $status output $output folder $folder \
        library [file join $folder build lib flow_${name}__tt_025C_1v80.lib]]
}

proc library_cells {path} {
    lmap cell [::epocharc::libread::groups [::epocharc::libread::read_library $path] cell] {
        ::epocharc::libread::name $cell
    }
}

proc report_lines {path} {
    lsearch -all -inline -not [split [string trim [::epocharc::read_text $path]] \n] #*
}

# a worker that dies

# Every confirmation job of inv_1 is made to exit its worker before it
# writes a result, so that the pool sees a worker end without one.
set dying {
    rename ::epocharc::pool::run ::epocharc::pool::run_jobs
    proc ::epocharc::pool::run {jobs args} {
        run_jobs [lmap job $jobs {
            if {[string match *sky130_fd_sc_hd__inv_1* [dict get $job folder]]} {
                dict set job command {exit 3}
            }
            set job
        }] {*}$args
    }
}

test flow-1.1 {a worker that dies in confirm_arcs stops the flow with no library and no reports} -body {
    set run [run_flow dead [home_copy dead] {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1} $dying]
    set folder [dict get $run folder]
    list [dict get $run status] [file exists [dict get $run library]] \
        [file exists [file join $folder reports left_out.txt]] [file exists [file join $folder reports grid.txt]]
} -result {1 0 0 0}

test flow-1.2 {the flow stops on the dead worker itself, before the next cell, and leaves nothing out} -body {
    set output [dict get $run output]
    list [regexp {job \S+: worker left no result \(child process exited abnormally\)} $output] \
        [string match *leave_out* $output] [string match *sky130_fd_sc_hd__buf_1* $output]
} -result {1 0 0}

# a design refusal, under the planted polarity fault

test flow-2.1 {a latch that discovery refuses is left out, and the flow writes the library of the other cell} -body {
    set home [home_copy refused [file join $repo tests faults dlxtn_enable_polarity.patch]]
    set run [run_flow refused $home {sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__inv_1}]
    list [dict get $run status] [library_cells [dict get $run library]]
} -result {0 sky130_fd_sc_hd__inv_1}

test flow-2.2 {the refused latch is listed at its corner with the refusal as its reason} -body {
    report_lines [file join [dict get $run folder] reports left_out.txt]
} -result {{epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dlxtn_1  at tt_025C_1v80, sky130_fd_sc_hd__dlxtn_1: the latch has no delay arc to an output}}

test flow-2.3 {the grid report names the corner in the key of each grid over the limit} -body {
    lmap line [report_lines [file join [dict get $run folder] reports grid.txt]] {lindex $line 0}
} -result {epocharc:grid:tt_025C_1v80/sky130_fd_sc_hd__inv_1/Y/A/combinational/rise epocharc:grid:tt_025C_1v80/sky130_fd_sc_hd__inv_1/Y/A/combinational/fall}

cleanupTests
