package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set fixtures [file join $root tests fixtures sky130_fd_sc_hd]
set cases [file join $root tests cases netlists]

proc fixture {cell} {
    return [define_cell sky130_fd_sc_hd__$cell -netlist [file join $::fixtures sky130_fd_sc_hd__$cell.spice]]
}

proc loop_summary {loops} {
    lmap loop $loops {
        list [dict get $loop id] [dict get $loop role] [dict get $loop nodes] [dict get $loop keeper] \
            [dict get $loop cut] [dict get $loop clock] [dict get $loop opens_at]
    }
}

# storage loops closed in the switch-level model
test loops-1.1 {dfrtp_1 has two closed loops, cut by the clocked keepers} -body {
    loop_summary [dict get [discover_arcs [dict get [fixture dfrtp_1] name]] loops]
} -result {{L0 master {a_543_47# a_761_289#} S1 {X12 X9} CLK 0} {L1 slave {a_1283_21# a_1108_47#} S3 {X10 X4} CLK 1}}

test loops-1.2 {the master transmission gate is never taken as the cut} -body {
    set cut [dict get [lindex [dict get [discover_arcs [dict get [fixture dfrtp_1] name]] loops] 0] cut]
    list [expr {"X7" in $cut}] [expr {"X8" in $cut}]
} -result {0 0}

test loops-1.3 {edfxtp_1 slave-to-master path is a recirculation, not a loop} -body {
    set found [::epocharc::find_loops [::epocharc::switch_model [fixture edfxtp_1]]]
    list [lmap loop [dict get $found loops] {dict get $loop stages}] [dict get $found recirculations]
} -result {{{S1 S5} {S3 S6}} {{id R0 stages {S1 S5 S3 S6} nodes {a_986_413# a_1150_159# a_1591_413# a_791_264#}}}}

test loops-1.4 {edfxtp_1 loops} -body {
    loop_summary [dict get [discover_arcs [dict get [fixture edfxtp_1] name]] loops]
} -result {{L0 master {a_986_413# a_1150_159#} S1 {X0 X23} CLK 0} {L1 slave {a_1591_413# a_791_264#} S3 {X7 X25} CLK 1}}

test loops-1.5 {an inverter chain has no loop} -body {
    set found [::epocharc::find_loops [::epocharc::switch_model \
        [define_cell case_chain3 -netlist [file join $cases inverter_chain_3.spice]]]]
    list [dict get $found loops] [dict get $found recirculations]
} -result {{} {}}

# groups
test loops-2.1 {dfrtp_1 is a flip-flop clocked on CLK, not !CLK} -body {
    dict get [discover_arcs [dict get [fixture dfrtp_1] name]] group
} -result {kind ff names {IQ IQ_N} attributes {clocked_on CLK next_state D clear !RESET_B}}

test loops-2.2 {edfxtp_1 keeps IQ in next_state} -body {
    set group [dict get [discover_arcs [dict get [fixture edfxtp_1] name]] group]
    list [dict get $group kind] [dict get $group attributes clocked_on] \
        [::epocharc::logic::equivalent [dict get $group attributes next_state] {(D&DE) | (IQ&!DE)}]
} -result {ff CLK 1}

test loops-2.3 {dlxtn_1 is a latch open while GATE_N is low} -body {
    dict get [discover_arcs [dict get [fixture dlxtn_1] name]] group
} -result {kind latch names {IQ IQ_N} attributes {enable !GATE_N data_in D}}

test loops-2.4 {dlclkp_4 is a clock gate} -body {
    dict get [discover_arcs [dict get [fixture dlclkp_4] name]] group
} -result {kind clock_gate names IQ attributes {clock_gating_integrated_cell latch_posedge} statetable {inputs {CLK GATE} internal IQ table {L L : - : L, L H : - : H, H - : - : N}}}

test loops-2.5 {sdfxtp_1 selects scan data} -body {
    set group [dict get [discover_arcs [dict get [fixture sdfxtp_1] name]] group]
    list [dict get $group attributes clocked_on] \
        [::epocharc::logic::equivalent [dict get $group attributes next_state] {(D&!SCE) | (SCD&SCE)}]
} -result {CLK 1}

# clock tracer
test loops-3.1 {odd inverter chain inverts} -body {
    set record [define_cell case_chain3 -netlist [file join $cases inverter_chain_3.spice]]
    ::epocharc::trace_clock $record [::epocharc::find_stages $record] Y
} -result {pin A inversions 3}

test loops-3.2 {even inverter chain does not} -body {
    set record [define_cell case_chain4 -netlist [file join $cases inverter_chain_4.spice]]
    ::epocharc::trace_clock $record [::epocharc::find_stages $record] Y
} -result {pin A inversions 4}

test loops-3.3 {a pin is its own clock} -body {
    set record [define_cell case_chain4 -netlist [file join $cases inverter_chain_4.spice]]
    ::epocharc::trace_clock $record [::epocharc::find_stages $record] A
} -result {pin A inversions 0}

test loops-3.4 {a NAND output is no inverter chain} -body {
    set record [define_cell case_nand -netlist [file join $cases gates.spice]]
    catch {::epocharc::trace_clock $record [::epocharc::find_stages $record] Y} message options
    list [dict get $options -errorcode] $message
} -result {{EPOCHARC LOOP} {case_nand: control net Y does not come from an inverter chain}}

test loops-3.5 {dlxtn_1 keeper gates trace to GATE_N with opposite polarities} -body {
    set record [fixture dlxtn_1]
    set stages [::epocharc::find_stages $record]
    lmap net {a_27_47# a_193_47#} {::epocharc::trace_clock $record $stages $net}
} -result {{pin GATE_N inversions 1} {pin GATE_N inversions 2}}

test loops-3.6 {odd and even chains close the same device at opposite pin levels} -body {
    set levels {}
    foreach length {3 4} {
        set record [define_cell case_chain$length -netlist [file join $cases inverter_chain_$length.spice]]
        set trace [::epocharc::trace_clock $record [::epocharc::find_stages $record] Y]
        lappend levels [lmap type {n p} {::epocharc::loops::closing_level $type [dict get $trace inversions]}]
    }
    set levels
} -result {{0 1} {1 0}}

# asynchronous pins, found together
proc dfbbp_async {pins} {
    set record [fixture dfbbp_1]
    set model [::epocharc::switch_model $record]
    set loops [dict get [::epocharc::find_loops $model] loops]
    set states [::epocharc::discover::stored_states $loops]
    ::epocharc::classify_async $model {node a_1429_21# invert 0} $pins $states
}

test loops-4.1 {dfbbp_1 set and reset, reset tried first} -body {
    dfbbp_async {CLK D RESET_B SET_B}
} -result {RESET_B {level 0 value 0} SET_B {level 0 value 1}}

test loops-4.2 {dfbbp_1 set and reset, set tried first} -body {
    dfbbp_async {SET_B RESET_B D CLK}
} -result {RESET_B {level 0 value 0} SET_B {level 0 value 1}}

test loops-4.3 {reset alone does not force IQ while set may be low} -body {
    set record [fixture dfbbp_1]
    set model [::epocharc::switch_model $record]
    set results {}
    foreach set_b {0 1} {
        set values [::epocharc::switch_eval $model [list CLK 0 D 0 RESET_B 0 SET_B $set_b]]
        lappend results [dict get $values a_1429_21#]
    }
    set results
} -result {1 0}

test loops-4.4 {dfbbp_1 group with both pins asserted} -body {
    dict get [discover_arcs [dict get [fixture dfbbp_1] name]] group attributes
} -result {clocked_on CLK next_state D clear !RESET_B preset !SET_B clear_preset_var1 H clear_preset_var2 L}

test loops-4.5 {dfrtp_1 has one asynchronous pin} -body {
    set record [fixture dfrtp_1]
    set model [::epocharc::switch_model $record]
    set loops [dict get [::epocharc::find_loops $model] loops]
    ::epocharc::classify_async $model {node a_1283_21# invert 1} {RESET_B D CLK} \
        [::epocharc::discover::stored_states $loops]
} -result {RESET_B {level 0 value 0}}

# output tracing
test loops-5.1 {outputs trace back to the slave} -body {
    set model [::epocharc::switch_model [fixture dfbbp_1]]
    set nodes {a_474_413# a_648_21# a_1429_21# a_1255_47#}
    lmap output {Q Q_N} {::epocharc::trace_output $model $output $nodes}
} -result {{node a_1429_21# inversions 2} {node a_1429_21# inversions 1}}

cleanupTests
