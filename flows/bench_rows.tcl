set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home tcl]
cd $home
package require epocharc
source [file join $home flows bench_common.tcl]

set cell sky130_fd_sc_hd__dfrtp_1
set corner tt_025C_1v80
set arcs {Q/CLK/rising_edge Q/RESET_B/clear}
set jobs [expr {[info exists env(EPOCHARC_JOBS)] ? $env(EPOCHARC_JOBS) : [exec nproc]}]
set report build/reports/bench_rows.txt
set work [file normalize build/bench_rows]

file delete -force $work $report
file mkdir $work
set ::env(EPOCHARC_BUILD) [file join $work build]

read_kit sky130_fd_sc_hd -corner $corner
define_cell $cell
extract_cell $cell
discover_arcs $cell
confirm_arcs $cell

# every delay table of the cell, one transient a point and then a row of
# loads in each transient, each from an empty cache
set methods {point {-loads point} row {-loads row}}
set results [dict create]
foreach {name method} $methods {
    set ::env(EPOCHARC_CACHE) [file join $work $name cache]
    dict set results $name [dict get [char_arcs -corner $corner -jobs $jobs -arcs $arcs {*}$method $cell] $cell]
}

# the two tables must agree entry by entry where both have the point
set worst 0.0
set where ""
set compared 0
dict for {arc tables} [dict get $results row arcs] {
    dict for {table grid} $tables {
        set other [dict get $results point arcs $arc $table]
        foreach slew [dict get $grid index_1] row [dict get $grid values] {
            set i [lsearch -real [dict get $other index_1] $slew]
            if {$i < 0} {
                continue
            }
            foreach load [dict get $grid index_2] value $row {
                set j [lsearch -real [dict get $other index_2] $load]
                if {$j < 0} {
                    continue
                }
                incr compared
                set difference [expr {abs($value - [lindex [dict get $other values] $i $j]) * 1e3}]
                if {$difference > $worst} {
                    set worst $difference
                    set where "$arc $table at $slew ns, $load pF"
                }
            }
        }
    }
}
if {!$compared} {
    puts stderr "bench_rows.tcl: the two runs share no table entry"
    exit 1
}

set commit [bench_commit $home]
set lines [list "epoch-arc benchmark of a row of loads in each transient, written by flows/bench_rows.tcl" \
    "run of commit $commit, cell $cell at $corner, arcs [join $arcs {, }], $jobs jobs" ""]
lappend lines {*}[bench_cost_lines loads $methods $results]
set ratio [expr {[dict get $results row stats core_seconds] / [dict get $results point stats core_seconds]}]
lappend lines "" [format "core-seconds, row over point: %.3f (target 0.333)" $ratio]
lappend lines [format "worst difference of %d shared table entries: %.3f ps, %s" $compared $worst $where]
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
