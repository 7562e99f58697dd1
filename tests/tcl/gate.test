package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set scratch [::epocharc::build_path test gate]
file delete -force $scratch
file mkdir $scratch

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return ok
    }
    list [dict get $options -errorcode] $message
}

# the entry list as the flow writes it
proc flow_entries {} {
    set text [::epocharc::read_text [file join $::repo flows fits_only_gate.tcl]]
    if {![regexp {\nset entries (\{.*?\n\})\n} $text -> block]} {
        error "flows/fits_only_gate.tcl has no entry list"
    }
    interp create -safe reader
    try {
        return [reader eval [list set entries [lindex $block 0]]]
    } finally {
        interp delete reader
    }
}

# the table of an arc id pin/related/timing_type[/sense] in a library,
# its indices taken from its template where it leaves them out
proc library_table {library cell arc_id table} {
    lassign [split $arc_id /] pin related timing_type sense
    foreach timing [::epocharc::libread::groups [::epocharc::libread::group $cell pin $pin] timing] {
        if {[::epocharc::libread::attribute $timing related_pin ""] ne $related} {
            continue
        }
        if {[::epocharc::libread::attribute $timing timing_type combinational] ne $timing_type} {
            continue
        }
        if {$sense ne "" && [::epocharc::libread::attribute $timing timing_sense ""] ne $sense} {
            continue
        }
        set group [::epocharc::libread::group $timing $table]
        return [::epocharc::constraints::indices $library $group [::epocharc::libread::table $group]]
    }
    error "no $table of $arc_id"
}

# judge results of one arc: points {load predicted measured} at one slew
proc point {slew load predicted measured {table cell_fall}} {
    dict create slew $slew load $load predicted $predicted measured $measured difference 0 ratio 0 bound 0.002 \
        pass 1 cell cell_a arc Y/A/combinational table $table class combinational/fall/delay
}

proc results {predicted {direct {}}} {
    dict create cell_a [dict create Y/A/combinational [dict create chosen calibrated forms \
        [dict create fits_only [dict create pass 1 predicted $predicted direct $direct] \
            calibrated [dict create pass 1 predicted {} direct {}]]]]
}

set sample_entry {cell_a Y/A/combinational cell_fall 0.01}

# the fixed list

test gate-list-1.1 {the flow's list is not empty, names delay tables at 0.01 ns and holds inv_1 and dfrtp_1 CLK to Q, both edges} -body {
    set entries [flow_entries]
    set checked [lmap entry $entries {::epocharc::gate::check_entry $sample_entry}]
    set named {}
    foreach entry $entries {
        lassign $entry cell arc_id table slew
        lappend named "$cell $arc_id $table"
    }
    list [expr {[llength $entries] > 0}] [lsort -unique [lmap entry $checked {lindex $entry 3}]] \
        [expr {[llength [lsort -unique $named]] == [llength $named]}] \
        [lmap name {
            "sky130_fd_sc_hd__inv_1 Y/A/combinational cell_rise"
            "sky130_fd_sc_hd__inv_1 Y/A/combinational cell_fall"
            "sky130_fd_sc_hd__dfrtp_1 Q/CLK/rising_edge cell_rise"
            "sky130_fd_sc_hd__dfrtp_1 Q/CLK/rising_edge cell_fall"
        } {expr {$name in $named}}]
} -result {1 0.01 1 {1 1 1 1}}

# The judging list of a table holds its first and last slew rows at every
# load and their centres, so a named slew must be one of those rows.
proc off_list {entries} {
    set library [::epocharc::libread::read_library [file join $::repo liberty hd_sample__tt_125C_1v80_scaled.lib]]
    set missing {}
    foreach entry $entries {
        lassign $entry cell_name arc_id table slew
        set cell [::epocharc::libread::group $library cell $cell_name]
        set grid [library_table $library $cell $arc_id $table]
        set points [::epocharc::judge::judging_points [dict get $grid index_1] [dict get $grid index_2]]
        set loads [lmap point $points {
            expr {abs([lindex $point 0] - $slew) <= 1e-9 ? [lindex $point 1] : [continue]}
        }]
        if {[llength $loads] < [llength [dict get $grid index_2]]} {
            lappend missing $entry
        }
    }
    return $missing
}

test gate-list-1.2 {every entry's slew is on the judging list of its table in the committed 125 C library, and 0.05 ns is not} -body {
    list [off_list [flow_entries]] \
        [off_list {{sky130_fd_sc_hd__inv_1 Y/A/combinational cell_fall 0.05}}]
} -result {{} {{sky130_fd_sc_hd__inv_1 Y/A/combinational cell_fall 0.05}}}

test gate-list-1.3 {an empty list, a doubled entry, a slew table, a garbled slew and a short entry fail} -body {
    list [failure {check_fits_only -corner tt_125C_1v80_scaled -entries {}}] \
        [failure {check_fits_only -corner tt_125C_1v80_scaled -entries [list $sample_entry $sample_entry]}] \
        [failure {::epocharc::gate::check_entry {cell_a Y/A/combinational fall_transition 0.01}}] \
        [failure {::epocharc::gate::check_entry {cell_a Y/A/combinational cell_fall 10ps}}] \
        [failure {::epocharc::gate::check_entry {cell_a Y/A/combinational cell_fall}}]
} -result {{{EPOCHARC GATE} {check_fits_only: the gate names no entries}} {{EPOCHARC GATE} {check_fits_only: cell_a Y/A/combinational cell_fall 0.01 is named twice}} {{EPOCHARC GATE} {cell_a Y/A/combinational: fall_transition is not a delay table (cell_rise, cell_fall)}} {{EPOCHARC GATE} {cell_a Y/A/combinational cell_fall: the slew '10ps' is not a positive number}} {{EPOCHARC GATE} {a gate entry is a cell, an arc, a delay table and a slew: cell_a Y/A/combinational cell_fall}}}

# the bound: 5% of the ngspice delay or 2 ps, whichever is larger

test gate-bound-1.1 {5% of a 100 ps delay: just inside passes, just past fails, both senses} -body {
    lmap predicted {0.104999 0.105001 0.095001 0.094999} {
        dict get [::epocharc::gate::point_error [point 0.01 0.01 $predicted 0.1] test] pass
    }
} -result {1 0 1 0}

test gate-bound-1.2 {2 ps on a 20 ps delay, where 5% would be 1 ps: just inside passes, just past fails} -body {
    lmap predicted {0.021999 0.022001 0.018001 0.017999} {
        dict get [::epocharc::gate::point_error [point 0.01 0.01 $predicted 0.02] test] pass
    }
} -result {1 0 1 0}

test gate-bound-1.3 {the error is worked out again from the two values, whatever the judge wrote} -body {
    set written [dict merge [point 0.01 0.01 0.2 0.1] {pass 1 difference 0 ratio 0 bound 1.0}]
    set error [::epocharc::gate::point_error $written test]
    list [dict get $error pass] [format %.4f [dict get $error ratio]] [format %.4f [dict get $error bound]]
} -result {0 1.0000 0.0050}

# an entry

test gate-entry-1.1 {an entry passes only when every load passes, and the worst is the larger share of its bound in either order} -body {
    set small [point 0.01 0.001 0.0205 0.02]
    set large [point 0.01 0.1 0.53 0.5]
    set other_slew [point 1.5 0.1 0.9 0.5]
    set forward [::epocharc::gate::judge_entry [results [list $small $large $other_slew]] $sample_entry]
    set backward [::epocharc::gate::judge_entry [results [list $large $small]] $sample_entry]
    list [dict get $forward pass] [llength [dict get $forward errors]] \
        [dict get $forward worst load] [dict get $backward worst load] \
        [lmap error [dict get $backward errors] {dict get $error load}]
} -result {0 2 0.1 0.1 {0.001 0.1}}

test gate-entry-1.2 {a point without its ngspice value, a garbled value and a zero delay fail} -body {
    set short [dict remove [point 0.01 0.01 0.1 0.1] measured]
    set garbled [point 0.01 0.01 0.1 0.1x]
    set zero [point 0.01 0.01 0.1 0.0]
    list [failure {::epocharc::gate::judge_entry [results [list $short]] $sample_entry}] \
        [failure {::epocharc::gate::judge_entry [results [list $garbled]] $sample_entry}] \
        [failure {::epocharc::gate::judge_entry [results [list $zero]] $sample_entry}]
} -result {{{EPOCHARC GATE} {cell_a Y/A/combinational cell_fall at 0.01 ns has no measured value (a missing run at the corner)}} {{EPOCHARC GATE} {cell_a Y/A/combinational cell_fall at 0.01 ns has a measured of '0.1x', not a number}} {{EPOCHARC GATE} {cell_a Y/A/combinational cell_fall at 0.01 ns has a measured delay of 0.0 ns}}}

test gate-entry-1.3 {an entry with no judged point, a missing cell or arc and an entry run directly fail} -body {
    set rise [point 0.01 0.01 0.1 0.1 cell_rise]
    list [failure {::epocharc::gate::judge_entry [results [list $rise]] $sample_entry}] \
        [failure {::epocharc::gate::judge_entry [results [list $rise]] {cell_b Y/A/combinational cell_fall 0.01}}] \
        [failure {::epocharc::gate::judge_entry [results {} [list [point 0.01 0.01 0.1 0.1]]] $sample_entry}]
} -result {{{EPOCHARC GATE} {cell_a Y/A/combinational cell_fall has no judged point at 0.01 ns}} {{EPOCHARC GATE} {cell_b Y/A/combinational has no fits_only results from the judge}} {{EPOCHARC GATE} {cell_a Y/A/combinational cell_fall at 0.01 ns is run directly at the corner, so it holds no fits_only prediction}}}

# the command

test gate-command-1.1 {a passing and a missing entry give a failing gate and a report naming the miss} -body {
    set path [file join $scratch pass_and_miss.json]
    set judged [results [list [point 0.01 0.001 0.0205 0.02] [point 0.01 0.001 0.2 0.1 cell_rise]]]
    ::epocharc::write_text $path [::epocharc::judge::judge_json $judged]
    set report [file join $scratch gate.txt]
    set result [check_fits_only -corner tt_125C_1v80_scaled -results $path -report $report \
        -entries [list $sample_entry {cell_a Y/A/combinational cell_rise 0.01}]]
    set lines [split [string trim [::epocharc::read_text $report]] \n]
    list [dict get $result pass] [dict get $result passed] [lindex $lines 1] [lindex $lines 2] [lindex $lines end]
} -result {0 1 {cell_a Y/A/combinational cell_fall at 0.01 ns: pass, 1 loads, worst +2.50% (+0.50 ps) at 0.001 pF} {cell_a Y/A/combinational cell_rise at 0.01 ns: FAIL, 1 of 1 loads missed, 1 loads, worst +100.00% (+100.00 ps) at 0.001 pF} {fits-only gate: FAIL, 1 of 2 entries within 5% or 2 ps at every load}}

test gate-command-1.2 {missing and garbled results fail} -body {
    set garbled [file join $scratch garbled.json]
    ::epocharc::write_text $garbled "\{\"cell_a\": \[1, 2"
    list [failure {check_fits_only -corner tt_125C_1v80_scaled -results [file join $scratch none.json] -entries [list $sample_entry]}] \
        [failure {check_fits_only -corner tt_125C_1v80_scaled -results $garbled -entries [list $sample_entry]}] \
        [failure {check_fits_only -entries [list $sample_entry]}]
} -match glob -result {{{EPOCHARC GATE} {the judge's results */none.json are missing (run judge_corner first)}} {{EPOCHARC GATE} {the judge's results */garbled.json are not a JSON object}} {*-corner is required*}}

cleanupTests
