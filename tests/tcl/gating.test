package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set cell_name sky130_fd_sc_hd__dfrtp_1
set corner tt_025C_1v80
read_kit sky130_fd_sc_hd -corner $corner
define_cell $cell_name -netlist [file join $repo netlists $cell_name.spice]
set found [discover_arcs $cell_name]
set scratch [::epocharc::build_path tests gating]
file delete -force $scratch
file mkdir $scratch

proc arc {id} {
    foreach arc [dict get $::found arcs] {
        if {[dict get $arc id] eq $id} {
            return $arc
        }
    }
    error "no arc $id"
}

# one rising edge kept small, and the clear arc with an opposite stimulus
# planted so that its second run moves Q
set rising [arc Q/CLK/rising_edge]
dict set rising cases [dict create rise [dict get $rising cases rise]]
dict set rising tables {cell_rise rise_transition}
set clear [arc Q/RESET_B/clear]
set planted [lindex [dict get $clear cases fall] 0]
dict set planted to 1
dict set clear opposite $planted
set ::epocharc::discovery($cell_name) [dict replace $found arcs [list $rising $clear]]

# two slews and two loads, and no refinement, which gating does not need
rename ::epocharc::kit::cell_grid ::kit_cell_grid
proc ::epocharc::kit::cell_grid {args} {
    return {index_1 {0.01 1.5} index_2 {0.0005 0.174876}}
}
set rounds $::epocharc::char::rounds
set ::epocharc::char::rounds 1
set confirmed [confirm_arcs -jobs 2 $cell_name]
char_arcs -corner $corner -jobs 2 $cell_name
set ::epocharc::char::rounds $rounds
rename ::epocharc::kit::cell_grid {}
rename ::kit_cell_grid ::epocharc::kit::cell_grid
set library_path [file join $scratch gated.lib]
write_liberty -corner $corner $library_path
set left_out_path [file join $scratch left_out.txt]
report_left_out $left_out_path

test gating-1.1 {the planted opposite fails its confirmation and the other arc passes} -body {
    list [dict get $confirmed arcs Q/CLK/rising_edge pass] [dict get $confirmed arcs Q/RESET_B/clear pass] \
        [dict get $confirmed arcs Q/RESET_B/clear reason]
} -match glob -result {1 0 {opposite: output leaves the high rail band*}}

test gating-1.2 {the failed arc has no tables and is listed as left out with its reason} -body {
    set measured $::epocharc::tables($corner,$cell_name)
    list [dict keys [dict get $measured arcs]] [dict keys [dict get $measured omitted]] \
        [string match "confirmation failed: opposite: output leaves the high rail band*" \
            [dict get $measured omitted Q/RESET_B/clear]]
} -result {Q/CLK/rising_edge Q/RESET_B/clear 1}

test gating-1.3 {the written Liberty keeps the confirmed arc and leaves out the other} -body {
    set library [::epocharc::libread::read_library $library_path]
    set pin [::epocharc::libread::group [::epocharc::libread::group $library cell $cell_name] pin Q]
    list [lmap timing [::epocharc::libread::groups $pin timing] {
        ::epocharc::libread::attribute $timing timing_type
    }] [string match "*$cell_name Q/RESET_B/clear is left out: confirmation failed*" \
        [::epocharc::read_text $library_path]]
} -result {rising_edge 1}

test gating-1.4 {the left-out report names the arc as a pending key with its reason} -body {
    set lines [lsearch -all -inline -not [split [string trim [::epocharc::read_text $left_out_path]] \n] #*]
    list [llength $lines] [lindex $lines 0 0] \
        [string match "*at tt_025C_1v80, confirmation failed: opposite: output leaves the high rail band*" \
            [lindex $lines 0]]
} -result {1 epocharc:left_out:tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1/Q/RESET_B/clear 1}

test gating-1.5 {an empty report is written when nothing is left out} -body {
    set saved $::epocharc::tables($corner,$cell_name)
    dict set ::epocharc::tables($corner,$cell_name) omitted {}
    set path [file join $scratch none.txt]
    list [report_left_out $path] [llength [lsearch -all -inline -not \
        [split [string trim [::epocharc::read_text $path]] \n] #*]]
} -cleanup {
    set ::epocharc::tables($corner,$cell_name) $saved
} -result {0 0}

cleanupTests
