package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc
file mkdir [::epocharc::build_path tests reference]
configure -tmpdir [::epocharc::build_path tests reference]

set cases [file join [file dirname [file dirname [file normalize [info script]]]] cases liberty]

proc error_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [lrange [dict get $options -errorcode] 0 1] $message]
}

proc case_discovery {name} {
    return [dict get [::epocharc::read_text [file join $::cases $name.dict]] discovery]
}

# arc list of a discovery with one arc changed by a script on the variable arc
proc edit_arc {found arc_id script} {
    set arcs {}
    foreach arc [dict get $found arcs] {
        if {[dict get $arc id] eq $arc_id} {
            eval $script
        }
        if {$arc ne ""} {
            lappend arcs $arc
        }
    }
    dict set found arcs $arcs
    return $found
}

proc compare {cell found} {
    set ::epocharc::discovery($cell) $found
    return [compare_reference $cell -report [file join $::report_folder $cell.txt]]
}

set report_folder [makeDirectory reports]
set dfrtp sky130_fd_sc_hd__dfrtp_1
set dlclkp sky130_fd_sc_hd__dlclkp_4
read_kit sky130_fd_sc_hd -corner tt_025C_1v80

# matching discoveries

test reference-dfrtp-1 {the hand-written dfrtp_1 discovery has no misses} -body {
    set result [compare $dfrtp [case_discovery dfrtp_1]]
    list [dict get $result misses] [llength [dict get $result both]] \
        [dict get $result discovery_only] [dict get $result kit_only]
} -result {0 8 {} {}}

test reference-dfrtp-2 {arcs in both carry pin, related pin, type and sense} -body {
    set result [compare $dfrtp [case_discovery dfrtp_1]]
    lmap entry [dict get $result both] {dict get $entry arc}
} -result {{Q CLK rising_edge non_unate} {Q RESET_B clear positive_unate} {D CLK setup_rising} {D CLK hold_rising} {RESET_B CLK recovery_rising} {RESET_B CLK removal_rising} {CLK CLK min_pulse_width} {RESET_B RESET_B min_pulse_width}}

test reference-dfrtp-3 {the report names the kit file only and says how it was read} -body {
    set result [compare $dfrtp [case_discovery dfrtp_1]]
    set text [::epocharc::read_text [dict get $result report]]
    list [string match "*sky130_fd_sc_hd__tt_025C_1v80.lib, which was read as a reference only.*" $text] \
        [string first $::env(PDK_ROOT) $text] [string match "*Misses (0)*" $text] \
        [dict get $result liberty]
} -result {1 -1 1 sky130_fd_sc_hd__tt_025C_1v80.lib}

test reference-dfrtp-4 {the default report goes to reports/discovery} -body {
    string map [list [::epocharc::home_path] HOME] [::epocharc::reference::default_report $dfrtp]
} -result HOME/reports/discovery/sky130_fd_sc_hd__dfrtp_1.txt

test reference-dfrtp-5 {functions and group attributes compare by truth table} -body {
    set found [case_discovery dfrtp_1]
    dict set found group attributes {clocked_on CLK&CLK next_state !!D clear !(RESET_B)}
    dict set found pins Q function "IQ | (IQ & D)"
    set result [compare $dfrtp $found]
    list [dict get $result misses] [lsearch -all -inline [dict get $result matches] {group next_state*}]
} -result {0 {{group next_state !!D}}}

test reference-dlclkp-1 {a clock gate with its statetable has no misses} -body {
    set result [compare $dlclkp [case_discovery dlclkp_4]]
    list [dict get $result misses] [lmap entry [dict get $result both] {dict get $entry arc}]
} -result {0 {{GCLK CLK combinational positive_unate} {GATE CLK setup_rising} {GATE CLK hold_rising} {CLK CLK min_pulse_width}}}

test reference-dlclkp-2 {a statetable with its rows reordered still matches} -body {
    set found [case_discovery dlclkp_4]
    dict set found group statetable table {H - : - : N, L H : - : H, L L : - : L}
    dict get [compare $dlclkp $found] misses
} -result 0

test reference-dlclkp-3 {a statetable with one next state changed is a miss} -body {
    set found [case_discovery dlclkp_4]
    dict set found group statetable table {L L : - : L, L H : - : L, H - : - : N}
    set result [compare $dlclkp $found]
    list [dict get $result misses] [string range [lindex [dict get $result miss_list] 0] 0 11]
} -result {1 {statetable: }}

# discoveries from the netlists

set repo [file dirname [file dirname $cases]]
define_cell $dfrtp -netlist [file join [file dirname $repo] netlists $dfrtp.spice]
define_cell $dlclkp -netlist [file join $repo fixtures sky130_fd_sc_hd $dlclkp.spice]

test reference-discovered-1 {dfrtp_1 as discovered has no misses} -body {
    set result [compare $dfrtp [discover_arcs $dfrtp]]
    list [dict get $result misses] [llength [dict get $result both]]
} -result {0 8}

test reference-discovered-2 {dlclkp_4 as discovered matches with its node renamed} -body {
    set result [compare $dlclkp [discover_arcs $dlclkp]]
    list [dict get $result miss_list] [lsearch -inline -all [dict get $result matches] {*state*}]
} -result {{} {{statetable internal node IQ, named M0 in the kit} {statetable L L : - : L,L H : - : H,H - : - : N} {GCLK state_function CLK&IQ}}}

test reference-discovered-3 {a discovered statetable with a changed row is a miss} -body {
    set found [discover_arcs $dlclkp]
    dict set found group statetable table {L L : - : H, L H : - : H, H - : - : N}
    dict get [compare $dlclkp $found] miss_list
} -result {{statetable: discovery 'L L : - : H, L H : - : H, H - : - : N', kit 'L L : - : L,L H : - : H,H - : - : N'}}

# named misses

test reference-miss-1 {one arc removed and one sense flipped are named misses} -body {
    set found [case_discovery dfrtp_1]
    set found [edit_arc $found D/CLK/hold_rising {set arc ""}]
    set found [edit_arc $found Q/RESET_B/clear {dict set arc timing_sense negative_unate}]
    set result [compare $dfrtp $found]
    list [dict get $result misses] [dict get $result miss_list] \
        [lmap entry [dict get $result discovery_only] {dict get $entry arc}] \
        [lmap entry [dict get $result kit_only] {dict get $entry arc}]
} -result {3 {{arc only in the discovery: Q RESET_B clear negative_unate} {arc only in the kit: D CLK hold_rising} {arc only in the kit: Q RESET_B clear positive_unate}} {{Q RESET_B clear negative_unate}} {{D CLK hold_rising} {Q RESET_B clear positive_unate}}}

test reference-miss-2 {an arc that the kit lacks is a miss in the discovery list} -body {
    set found [case_discovery dfrtp_1]
    dict lappend found arcs {id Q/D/combinational pin Q related_pin D timing_type combinational
        timing_sense positive_unate when RESET_B tables {cell_rise}}
    set result [compare $dfrtp $found]
    list [dict get $result misses] [dict get $result discovery_only]
} -result {1 {{arc {Q D combinational positive_unate} when RESET_B}}}

test reference-miss-3 {a wrong output function is a named miss} -body {
    set found [case_discovery dfrtp_1]
    dict set found pins Q function IQ_N
    dict get [compare $dfrtp $found] miss_list
} -result {{Q function: discovery 'IQ_N', kit 'IQ'}}

test reference-miss-4 {a wrong group kind, next state and an extra preset are named misses} -body {
    set found [case_discovery dfrtp_1]
    dict set found group kind latch
    dict set found group attributes {clocked_on CLK next_state !D clear !RESET_B preset !D}
    dict get [compare $dfrtp $found] miss_list
} -result {{group kind: discovery 'latch', kit 'ff'} {group next_state: discovery '!D', kit 'D'} {group preset only in the discovery: !D}}

test reference-miss-5 {a missing clear and a missing pin are named misses} -body {
    set found [case_discovery dfrtp_1]
    dict set found group attributes {clocked_on CLK next_state D}
    dict unset found pins RESET_B
    dict get [compare $dfrtp $found] miss_list
} -result {{group clear only in the kit: !RESET_B} {pin RESET_B only in the kit}}

test reference-miss-6 {state_function against function is a miss} -body {
    set found [case_discovery dlclkp_4]
    dict set found pins GCLK {direction output function CLK&M0}
    dict get [compare $dlclkp $found] miss_list
} -result {{GCLK function only in the discovery: CLK&M0} {GCLK state_function only in the kit: (CLK*M0)}}

test reference-miss-7 {the kit's non-sequential arcs of dfbbp_1 are listed from the kit} -body {
    set cell [::epocharc::kit::cell_group sky130_fd_sc_hd__dfbbp_1]
    lsort -unique [lmap arc [::epocharc::reference::kit_arcs $cell] {
        ::epocharc::reference::arc_key $arc
    }]
} -result {{CLK CLK min_pulse_width} {D CLK hold_rising} {D CLK setup_rising} {Q CLK rising_edge non_unate} {Q RESET_B clear positive_unate} {Q SET_B preset negative_unate} {Q_N CLK rising_edge non_unate} {Q_N RESET_B preset negative_unate} {Q_N SET_B clear positive_unate} {RESET_B CLK recovery_rising} {RESET_B CLK removal_rising} {RESET_B RESET_B min_pulse_width} {RESET_B SET_B non_seq_hold_rising} {RESET_B SET_B non_seq_setup_rising} {SET_B CLK recovery_rising} {SET_B CLK removal_rising} {SET_B RESET_B non_seq_hold_rising} {SET_B RESET_B non_seq_setup_rising} {SET_B SET_B min_pulse_width}}

test reference-kit-group {the kit groups of dfbbp_1, dlxtn_1 and dlclkp_4} -body {
    lmap name {dfbbp_1 dlxtn_1 dlclkp_4} {
        ::epocharc::reference::kit_group [::epocharc::kit::cell_group sky130_fd_sc_hd__$name]
    }
} -result {{kind ff names {IQ IQ_N} attributes {clocked_on CLK next_state D clear !RESET_B preset !SET_B clear_preset_var1 H clear_preset_var2 L}} {kind latch names {IQ IQ_N} attributes {enable !GATE_N data_in D}} {kind clock_gate names M0 attributes {clock_gating_integrated_cell latch_posedge} statetable {inputs {CLK GATE} internal M0 table {L L : - : L,L H : - : H,H - : - : N}}}}

test reference-kit-gates {the kit's gates are combinational, the mux select in two unate groups} -body {
    lmap name {inv_1 nand2_1 mux2_1} {
        set cell [::epocharc::kit::cell_group sky130_fd_sc_hd__$name]
        list [dict get [::epocharc::reference::kit_group $cell] kind] \
            [lmap arc [::epocharc::reference::kit_arcs $cell] {::epocharc::reference::arc_key $arc}]
    }
} -result {{combinational {{Y A combinational negative_unate}}} {combinational {{Y A combinational negative_unate} {Y B combinational negative_unate}}} {combinational {{X A0 combinational positive_unate} {X A1 combinational positive_unate} {X S combinational positive_unate} {X S combinational negative_unate}}}}

test reference-gates {the gates as discovered have no misses} -body {
    set root [file dirname [file dirname $cases]]
    lmap name {inv_1 buf_1 nand2_1 mux2_1} {
        set cell sky130_fd_sc_hd__$name
        define_cell $cell -netlist [file join $root fixtures sky130_fd_sc_hd $cell.spice]
        discover_arcs $cell
        set result [compare_reference $cell -report [file join $report_folder $cell.txt]]
        list $name [dict get $result misses] [llength [dict get $result both]]
    }
} -result {{inv_1 0 1} {buf_1 0 1} {nand2_1 0 2} {mux2_1 0 4}}

test reference-latches {dlxtn_1 and dlclkp_4 as discovered match the kit: group, enable, functions by truth table, arcs, senses} -body {
    set root [file dirname [file dirname $cases]]
    lmap name {dlxtn_1 dlclkp_4} {
        set cell sky130_fd_sc_hd__$name
        define_cell $cell -netlist [file join $root fixtures sky130_fd_sc_hd $cell.spice]
        discover_arcs $cell
        set result [compare_reference $cell -report [file join $report_folder $cell.txt]]
        list $name [dict get $result misses] [llength [dict get $result matches]] [lmap entry [dict get $result both] {dict get $entry arc}]
    }
} -result {{dlxtn_1 0 5 {{Q D combinational positive_unate} {Q GATE_N falling_edge non_unate} {D GATE_N setup_rising} {D GATE_N hold_rising} {GATE_N GATE_N min_pulse_width}}} {dlclkp_4 0 6 {{GCLK CLK combinational positive_unate} {GATE CLK setup_rising} {GATE CLK hold_rising} {CLK CLK min_pulse_width}}}}

test reference-flops {the three flip-flops as discovered match the kit by truth table, dfbbp_1 short of the kit's non-sequential arcs} -body {
    set root [file dirname [file dirname $cases]]
    lmap name {dfbbp_1 sdfxtp_1 edfxtp_1} {
        set cell sky130_fd_sc_hd__$name
        define_cell $cell -netlist [file join $root fixtures sky130_fd_sc_hd $cell.spice]
        discover_arcs $cell
        set result [compare_reference $cell -report [file join $report_folder $cell.txt]]
        list $name [llength [dict get $result both]] [dict get $result miss_list]
    }
} -result {{dfbbp_1 15 {{arc only in the kit: RESET_B SET_B non_seq_setup_rising} {arc only in the kit: RESET_B SET_B non_seq_hold_rising} {arc only in the kit: SET_B RESET_B non_seq_setup_rising} {arc only in the kit: SET_B RESET_B non_seq_hold_rising}}} {sdfxtp_1 8 {}} {edfxtp_1 6 {}}}

# inputs that must fail

test reference-bad-1 {no discovery fails} -body {
    array unset ::epocharc::discovery sky130_fd_sc_hd__dfxtp_1
    error_of {compare_reference sky130_fd_sc_hd__dfxtp_1}
} -result {{EPOCHARC NODISCOVERY} {compare_reference: no discovery for sky130_fd_sc_hd__dfxtp_1 (run discover_arcs first)}}

test reference-bad-2 {a discovery without arcs fails} -body {
    set found [case_discovery dfrtp_1]
    dict unset found arcs
    error_of {compare $dfrtp $found}
} -result {{EPOCHARC NODISCOVERY} {compare_reference: the discovery of sky130_fd_sc_hd__dfrtp_1 has no arcs}}

test reference-bad-3 {a cell that the kit lacks fails} -body {
    set found [case_discovery dfrtp_1]
    lindex [error_of {compare sky130_fd_sc_hd__nocell_1 $found}] 1
} -match glob -result {*: no cell sky130_fd_sc_hd__nocell_1}

test reference-bad-4 {without the truth-table comparison the check fails} -setup {
    rename ::epocharc::logic::equivalent ::epocharc::logic::equivalent_saved
} -body {
    error_of {compare $dfrtp [case_discovery dfrtp_1]}
} -cleanup {
    rename ::epocharc::logic::equivalent_saved ::epocharc::logic::equivalent
} -result {{EPOCHARC NOLOGIC} {compare_reference: ::epocharc::logic::equivalent is not loaded, so functions cannot be compared}}

test reference-bad-5 {without a kit the check fails} -setup {
    set saved_kit $::epocharc::kit
    set ::epocharc::kit [dict create]
} -body {
    error_of {compare $dfrtp [case_discovery dfrtp_1]}
} -cleanup {
    set ::epocharc::kit $saved_kit
} -result {{EPOCHARC NOKIT} {compare_reference: no kit is read (run read_kit first)}}

test reference-bad-6 {a garbled function fails rather than passing} -body {
    set found [case_discovery dfrtp_1]
    dict set found pins Q function "IQ &"
    lindex [error_of {compare $dfrtp $found}] 0
} -match glob -result {EPOCHARC *}

removeDirectory reports
cleanupTests
