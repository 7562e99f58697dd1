package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set levels {vdd 1.8}

# settling time

test delay-1.1 {a falling output settles where it enters the low band} -body {
    set wave {time {0 1e-9 2e-9 3e-9} v(q_1) {1.8 1.8 0.36 0.0}}
    format %.4g [::epocharc::char::settled_at $wave q_1 0 $levels 0]
} -result 2.5e-09

test delay-1.2 {a rising output settles where it enters the high band} -body {
    set wave {time {0 1e-9 2e-9} v(q_1) {0.0 0.9 1.8}}
    format %.4g [::epocharc::char::settled_at $wave q_1 1 $levels 0]
} -result 1.8e-09

test delay-1.3 {an output that never reaches its band fails} -body {
    set wave {time {0 1e-9 2e-9} v(q_1) {1.8 1.0 0.9}}
    ::epocharc::char::settled_at $wave q_1 0 $levels 0
} -returnCodes error -match glob -result *

test delay-1.4 {a row is settled only when every output ends in its band, checked just inside and just past it} -body {
    set inside {time {0 1e-9 2e-9} v(q_1) {1.8 0.0 0.0} v(q_2) {1.8 0.180001 0.180001}}
    set past {time {0 1e-9 2e-9} v(q_1) {1.8 0.0 0.0} v(q_2) {1.8 0.180002 0.180002}}
    list [::epocharc::char::all_settled $inside {q_1 q_2} 0 $levels 2e-9] \
        [::epocharc::char::all_settled $past {q_1 q_2} 0 $levels 2e-9] \
        [::epocharc::char::all_settled $past {q_2 q_1} 0 $levels 2e-9]
} -result {1 0 0}

# splits and hints

test delay-1.5 {loads split where instances times settling add up least, in both orders} -body {
    list [::epocharc::char::load_split {0.1 0.1 0.1 3.0}] [::epocharc::char::load_split {3.0 0.1 0.1 0.1}] \
        [::epocharc::char::load_split {1.0 1.0 1.0 1.0}] [::epocharc::char::load_split {2.0}]
} -result {3 1 4 1}

test delay-1.6 {a split gives each deck the largest settling of its loads, never below the floor} -body {
    ::epocharc::char::split_groups {1e-11 2e-10 3e-9} 3
} -result {{name delay_light first 0 count 2 settle 3e-10} {name delay_heavy first 2 count 1 settle 3e-9}}

test delay-1.7 {a hint is the slowest known settling of the load or of the nearest heavier one} -body {
    set known {{0.01 0.0005} {0.3 0.03} {1.5 0.0005} {0.5 0.03} {0.01 0.17} {1.0 0.7}}
    set reversed {{0.01 0.17} {1.0 0.7} {1.5 0.0005} {0.5 0.03} {0.01 0.0005} {0.3 0.03}}
    set hints [::epocharc::char::settle_hints $known {0.0005 0.1 0.17}]
    list [lmap hint $hints {format %.4g $hint}] \
        [expr {$hints eq [::epocharc::char::settle_hints $reversed {0.0005 0.1 0.17}]}] \
        [::epocharc::char::settle_hints $known {0.2}] [::epocharc::char::settle_hints {} {0.1}]
} -result {{5.36e-10 1.84e-09 1.84e-09} 1 {} {}}

# a stop time that follows the load, in ngspice

read_kit sky130_fd_sc_hd -corner tt_025C_1v80
set cell_name sky130_fd_sc_hd__dfrtp_1
define_cell $cell_name -netlist [file join $repo netlists $cell_name.spice]
set record $::epocharc::cells($cell_name)
set found [::epocharc::read_text [file join $repo tests cases stimuli $cell_name.arcs]]
set model [::epocharc::switch_model $record]
set scratch [::epocharc::build_path tests delay]
file delete -force $scratch

proc fall_case {} {
    foreach arc [dict get $::found arcs] {
        if {[dict get $arc id] eq "Q/CLK/rising_edge"} {
            set stimulus [lindex [dict get $arc cases fall] 0]
            dict set stimulus state [::epocharc::char::stored_state $::model [dict get $::found loops] $stimulus test]
            return $stimulus
        }
    }
}

proc heavy_row {name stop follow} {
    set saved $::epocharc::char::follow
    set ::epocharc::char::follow [dict merge $saved $follow]
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        set result [::epocharc::char::delay_job [dict create kit $::epocharc::kit temp 25.0 cell $::record \
            stimulus [fall_case] count 1 rows {{0.01 {0.174876}}} title $name preamble ic stop $stop]]
    } finally {
        cd $here
        set ::epocharc::char::follow $saved
    }
    return $result
}

test delay-2.1 {a row that ends short is run again, longer, and measures as a fixed stop does} -body {
    set fixed [heavy_row fixed fixed {}]
    ::epocharc::spice::reset_stats
    set short [heavy_row short follow {floor 2e-10 per_pf 0 tries 4}]
    set stats [::epocharc::spice::stats]
    lassign [lindex [dict get $fixed points] 0] - - fixed_delay fixed_slew
    lassign [lindex [dict get $short points] 0] - - short_delay short_slew
    list [dict get $short ok] [expr {abs($short_delay - $fixed_delay) <= 1e-5}] \
        [expr {abs($short_slew - $fixed_slew) <= 1e-5}] [expr {[dict get $stats transients] + [dict get $stats cached]}]
} -result {1 1 1 4}

test delay-2.2 {a row that still ends short after its last try stops the table, naming the deck} -body {
    set result [heavy_row spent follow {floor 2e-10 per_pf 0 tries 1}]
    list [dict get $result ok] [string match "*spent/delay.sp: q_1 ends at * V, not at its low rail" \
        [dict get $result error]]
} -result {0 1}

cleanupTests
