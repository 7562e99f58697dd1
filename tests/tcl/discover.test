package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc
package require json

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set fixtures [file join $root tests fixtures sky130_fd_sc_hd]
set cases [file join $root tests cases netlists]
set cells {dfrtp_1 dfbbp_1 sdfxtp_1 edfxtp_1 dlxtn_1 dlclkp_4}

foreach cell $cells {
    define_cell sky130_fd_sc_hd__$cell -netlist [file join $fixtures sky130_fd_sc_hd__$cell.spice]
    set found($cell) [discover_arcs sky130_fd_sc_hd__$cell]
}

proc arc {cell id} {
    foreach arc [dict get $::found($cell) arcs] {
        if {[dict get $arc id] eq $id} {
            return $arc
        }
    }
    return {}
}

proc first {arc key} {
    return [lindex [dict get $arc cases $key] 0]
}

proc outline {stimuli} {
    lmap stimulus $stimuli {
        list [dict get $stimulus side] [dict get $stimulus output] [dict get $stimulus from] [dict get $stimulus to]
    }
}

proc events {stimulus} {
    lmap event [dict get $stimulus events] {list [dict get $event pin] [dict get $event edge] [dict get $event role]}
}

# replays a stimulus from all X and lists what does not hold
proc replay {name discovery stimulus} {
    set record $::epocharc::cells($name)
    set model [::epocharc::switch_model $record]
    set inputs [dict get $record inputs]
    set loop_nodes {}
    foreach loop [dict get $discovery loops] {
        lappend loop_nodes {*}[dict get $loop nodes]
    }
    set problems {}
    set steps [dict get $stimulus steps]
    if {[lsort [dict keys [lindex $steps 0]]] ne [lsort $inputs]} {
        lappend problems "first step does not set every input"
    }
    set vector [lindex $steps 0]
    set values [::epocharc::switch_eval $model $vector]
    foreach step [lrange $steps 1 end] {
        if {[dict size $step] != 1} {
            lappend problems "step $step changes more than one pin"
        }
        set vector [dict merge $vector $step]
        set values [::epocharc::switch_eval $model $vector -previous $values]
    }
    foreach node $loop_nodes {
        if {[dict get $values $node] ni {0 1}} {
            lappend problems "$node unknown"
        }
    }
    dict for {pin level} [dict get $stimulus side] {
        if {[dict get $vector $pin] != $level} {
            lappend problems "$pin is not at its side level"
        }
    }
    set output [dict get $stimulus output]
    if {[dict get $values $output] ne [dict get $stimulus from]} {
        lappend problems "$output starts at [dict get $values $output]"
    }
    set seen {}
    foreach event [dict get $stimulus events] {
        set pin [dict get $event pin]
        set level [expr {[dict get $event edge] eq "rise" ? 1 : 0}]
        if {![dict exists $seen $pin] && [dict get $vector $pin] == $level} {
            lappend problems "$pin already sits at its event level"
        }
        dict set seen $pin 1
        dict set vector $pin $level
        set values [::epocharc::switch_eval $model $vector -previous $values]
        if {[dict get $stimulus from] == [dict get $stimulus to] && [dict get $values $output] ne [dict get $stimulus to]} {
            lappend problems "held $output moves to [dict get $values $output] after $pin [dict get $event edge]"
        }
    }
    if {[dict get $values $output] ne [dict get $stimulus to]} {
        lappend problems "$output ends at [dict get $values $output]"
    }
    return $problems
}

# dfrtp_1 against the agreed arc list
test discover-1.1 {dfrtp_1 arc ids} -body {
    lmap arc [dict get $found(dfrtp_1) arcs] {dict get $arc id}
} -result {Q/CLK/rising_edge Q/RESET_B/clear D/CLK/setup_rising D/CLK/hold_rising RESET_B/CLK/recovery_rising RESET_B/CLK/removal_rising CLK/CLK/min_pulse_width RESET_B/RESET_B/min_pulse_width}

test discover-1.2 {dfrtp_1 types, senses and tables} -body {
    lmap arc [dict get $found(dfrtp_1) arcs] {
        list [dict get $arc timing_type] [expr {[dict exists $arc timing_sense] ? [dict get $arc timing_sense] : "-"}] \
            [dict get $arc tables] [expr {[dict exists $arc related_output_pin] ? [dict get $arc related_output_pin] : "-"}] \
            [dict get $arc when]
    }
} -result {{rising_edge non_unate {cell_rise rise_transition cell_fall fall_transition} - {}} {clear positive_unate {cell_fall fall_transition} - {}} {setup_rising - {rise_constraint fall_constraint} Q {}} {hold_rising - {rise_constraint fall_constraint} Q {}} {recovery_rising - rise_constraint Q {}} {removal_rising - rise_constraint Q {}} {min_pulse_width - {rise_constraint fall_constraint} Q {}} {min_pulse_width - fall_constraint Q {}}}

test discover-1.3 {dfrtp_1 clock to Q} -body {
    set arc [arc dfrtp_1 Q/CLK/rising_edge]
    list [outline [dict get $arc cases rise]] [outline [dict get $arc cases fall]] \
        [outline [list [dict get $arc opposite]]] [events [first $arc rise]] \
        [dict get $arc opposite steps]
} -result {{{{D 1 RESET_B 1} Q 0 1}} {{{D 0 RESET_B 1} Q 1 0}} {{{D 0 RESET_B 1} Q 0 0}} {{CLK rise related}} {{CLK 0 D 0 RESET_B 0} {RESET_B 1}}}

test discover-1.4 {dfrtp_1 steps are no longer than the agreed ones} -body {
    set arc [arc dfrtp_1 Q/CLK/rising_edge]
    list [expr {[llength [dict get [first $arc rise] steps]] <= 3}] \
        [expr {[llength [dict get [first $arc fall] steps]] <= 5}] \
        [expr {[llength [dict get [first [arc dfrtp_1 D/CLK/setup_rising] fall] steps]] <= 4}]
} -result {1 1 1}

test discover-1.5 {dfrtp_1 clear from every side state} -body {
    outline [dict get [arc dfrtp_1 Q/RESET_B/clear] cases fall]
} -result {{{CLK 0 D 0} Q 1 0} {{CLK 0 D 1} Q 1 0} {{CLK 1 D 0} Q 1 0} {{CLK 1 D 1} Q 1 0}}

test discover-1.6 {dfrtp_1 setup} -body {
    set arc [arc dfrtp_1 D/CLK/setup_rising]
    list [outline [dict get $arc cases rise]] [outline [dict get $arc cases fall]] \
        [events [first $arc rise]] [dict get [first $arc rise] steps]
} -result {{{{RESET_B 1} Q 0 1}} {{{RESET_B 1} Q 1 0}} {{D rise constrained} {CLK rise related}} {{CLK 0 D 0 RESET_B 0} {RESET_B 1}}}

test discover-1.7 {dfrtp_1 hold captures the value before the change} -body {
    set arc [arc dfrtp_1 D/CLK/hold_rising]
    list [outline [dict get $arc cases rise]] [outline [dict get $arc cases fall]] [events [first $arc rise]]
} -result {{{{RESET_B 1} Q 1 0}} {{{RESET_B 1} Q 0 1}} {{CLK rise related} {D rise constrained}}}

test discover-1.8 {dfrtp_1 recovery and removal} -body {
    set recovery [arc dfrtp_1 RESET_B/CLK/recovery_rising]
    set removal [arc dfrtp_1 RESET_B/CLK/removal_rising]
    list [outline [dict get $recovery cases rise]] [events [first $recovery rise]] \
        [outline [dict get $removal cases rise]] [events [first $removal rise]]
} -result {{{{D 1} Q 0 1}} {{RESET_B rise constrained} {CLK rise related}} {{{D 1} Q 0 0}} {{CLK rise related} {RESET_B rise constrained}}}

test discover-1.11 {the removal opposite releases before the clock, so the clock captures} -body {
    set removal [arc dfrtp_1 RESET_B/CLK/removal_rising]
    list [outline [list [dict get $removal opposite]]] [events [dict get $removal opposite]] \
        [expr {[dict get $removal opposite steps] eq [dict get [first $removal rise] steps]}]
} -result {{{{D 1} Q 0 1}} {{RESET_B rise constrained} {CLK rise related}} 1}

test discover-1.9 {dfrtp_1 pulse widths, a clock pulse loading either value} -body {
    set clock [arc dfrtp_1 CLK/CLK/min_pulse_width]
    set reset [arc dfrtp_1 RESET_B/RESET_B/min_pulse_width]
    list [outline [dict get $clock cases rise]] [events [first $clock rise]] \
        [outline [dict get $clock cases fall]] [events [first $clock fall]] \
        [lsort -unique [lmap item [outline [dict get $reset cases fall]] {lrange $item 1 end}]] \
        [events [first $reset fall]]
} -result {{{{D 1 RESET_B 1} Q 0 1} {{D 0 RESET_B 1} Q 1 0}} {{CLK rise pulse} {CLK fall pulse}} {{{D 1 RESET_B 1} Q 0 1} {{D 0 RESET_B 1} Q 1 0}} {{CLK fall pulse} {CLK rise pulse}} {{Q 1 0}} {{RESET_B fall pulse} {RESET_B rise pulse}}}

test discover-1.10 {dfrtp_1 pins and power pins} -body {
    list [dict get $found(dfrtp_1) pins] [dict get $found(dfrtp_1) pg_pins] [dict get $found(dfrtp_1) clocks]
} -result {{CLK {direction input clock true related_power_pin VPWR related_ground_pin VGND} D {direction input clock false related_power_pin VPWR related_ground_pin VGND} RESET_B {direction input clock false related_power_pin VPWR related_ground_pin VGND} Q {direction output function IQ related_power_pin VPWR related_ground_pin VGND}} {VGND {pg_type primary_ground related_bias_pin VNB voltage_name VGND} VNB {pg_type pwell physical_connection device_layer voltage_name VNB} VPB {pg_type nwell physical_connection device_layer voltage_name VPB} VPWR {pg_type primary_power related_bias_pin VPB voltage_name VPWR}} {CLK {polarity rising loops {L0 L1}}}}

# every stimulus replays in the switch-level model, and of the two
# confirmation runs exactly one switches the output
foreach cell $cells {
    test discover-2.$cell "stimuli of $cell replay" -body {
        set problems {}
        foreach arc [dict get $found($cell) arcs] {
            dict for {key stimuli} [dict get $arc cases] {
                foreach stimulus $stimuli {
                    foreach problem [replay sky130_fd_sc_hd__$cell $found($cell) $stimulus] {
                        lappend problems "[dict get $arc id] $key: $problem"
                    }
                    if {[dict get $stimulus from] == [dict get $stimulus to] \
                            && [dict get $arc timing_type] ni {hold_rising hold_falling removal_rising removal_falling setup_rising setup_falling}} {
                        lappend problems "[dict get $arc id] $key: output does not switch"
                    }
                }
            }
            if {[dict size [dict get $arc opposite]]} {
                set opposite [dict get $arc opposite]
                foreach problem [replay sky130_fd_sc_hd__$cell $found($cell) $opposite] {
                    lappend problems "[dict get $arc id] opposite: $problem"
                }
                set case [lindex [dict get $arc cases] 1 0]
                set switching [lmap stimulus [list $case $opposite] {
                    expr {[dict get $stimulus from] != [dict get $stimulus to]}
                }]
                if {$switching ni {{1 0} {0 1}}} {
                    lappend problems "[dict get $arc id] case and opposite switch as $switching"
                }
            }
        }
        set problems
    } -result {}
}

# the second confirmation run of every arc needs an opposite stimulus
foreach cell $cells {
    test discover-3.$cell "every arc of $cell has an opposite stimulus" -body {
        lmap arc [dict get $found($cell) arcs] {
            expr {[dict size [dict get $arc opposite]] ? [continue] : [dict get $arc id]}
        }
    } -result {}
}

# other cells
test discover-4.1 {dfbbp_1 arcs and output functions} -body {
    list [lmap arc [dict get $found(dfbbp_1) arcs] {
        list [dict get $arc id] [expr {[dict exists $arc timing_sense] ? [dict get $arc timing_sense] : "-"}]
    }] [dict get $found(dfbbp_1) pins Q function] [dict get $found(dfbbp_1) pins Q_N function]
} -result {{{Q/CLK/rising_edge non_unate} {Q/RESET_B/clear positive_unate} {Q/SET_B/preset negative_unate} {Q_N/CLK/rising_edge non_unate} {Q_N/RESET_B/preset negative_unate} {Q_N/SET_B/clear positive_unate} {D/CLK/setup_rising -} {D/CLK/hold_rising -} {RESET_B/CLK/recovery_rising -} {RESET_B/CLK/removal_rising -} {SET_B/CLK/recovery_rising -} {SET_B/CLK/removal_rising -} {CLK/CLK/min_pulse_width -} {RESET_B/RESET_B/min_pulse_width -} {SET_B/SET_B/min_pulse_width -}} IQ IQ_N}

test discover-4.2 {dlxtn_1 arcs} -body {
    lmap arc [dict get $found(dlxtn_1) arcs] {
        list [dict get $arc id] [expr {[dict exists $arc timing_sense] ? [dict get $arc timing_sense] : "-"}] [dict get $arc tables]
    }
} -result {{Q/D/combinational positive_unate {cell_rise rise_transition cell_fall fall_transition}} {Q/GATE_N/falling_edge non_unate {cell_rise rise_transition cell_fall fall_transition}} {D/GATE_N/setup_rising - {rise_constraint fall_constraint}} {D/GATE_N/hold_rising - {rise_constraint fall_constraint}} {GATE_N/GATE_N/min_pulse_width - fall_constraint}}

test discover-4.3 {dlclkp_4 arcs and pins} -body {
    list [lmap arc [dict get $found(dlclkp_4) arcs] {
        list [dict get $arc id] [expr {[dict exists $arc timing_sense] ? [dict get $arc timing_sense] : "-"}] [dict get $arc tables]
    }] [dict get $found(dlclkp_4) pins GCLK] [dict get $found(dlclkp_4) pins GATE clock_gate_enable_pin]
} -result {{{GCLK/CLK/combinational positive_unate {cell_rise rise_transition cell_fall fall_transition}} {GATE/CLK/setup_rising - {rise_constraint fall_constraint}} {GATE/CLK/hold_rising - {rise_constraint fall_constraint}} {CLK/CLK/min_pulse_width - fall_constraint}} {direction output clock_gate_out_pin true state_function CLK&IQ related_power_pin VPWR related_ground_pin VGND} true}

test discover-4.4 {edfxtp_1 and sdfxtp_1 constrain every pin in next_state} -body {
    list [lmap arc [dict get $found(edfxtp_1) arcs] {dict get $arc id}] \
        [lmap arc [dict get $found(sdfxtp_1) arcs] {dict get $arc id}]
} -result {{Q/CLK/rising_edge D/CLK/setup_rising D/CLK/hold_rising DE/CLK/setup_rising DE/CLK/hold_rising CLK/CLK/min_pulse_width} {Q/CLK/rising_edge D/CLK/setup_rising D/CLK/hold_rising SCD/CLK/setup_rising SCD/CLK/hold_rising SCE/CLK/setup_rising SCE/CLK/hold_rising CLK/CLK/min_pulse_width}}

test discover-4.5 {edfxtp_1 enable setup has both edges, the falling one holding the output} -body {
    set arc [arc edfxtp_1 DE/CLK/setup_rising]
    list [outline [dict get $arc cases rise]] [outline [dict get $arc cases fall]]
} -result {{{{D 0} Q 1 0} {{D 1} Q 0 1}} {{{D 0} Q 1 1} {{D 1} Q 0 0}}}

# when conditions
test discover-5.1 {a blocking pin outside the group functions gives a when} -body {
    ::epocharc::discover::when_condition {A,0 {0 0} A,1 {1 0} B,0 {1} B,1 {1}} {}
} -result A

test discover-5.2 {a blocking pin at its high level gives an inverted literal} -body {
    ::epocharc::discover::when_condition {A,0 {1} A,1 {0 0}} {}
} -result !A

test discover-5.3 {a pin named by the group functions gives none} -body {
    ::epocharc::discover::when_condition {A,0 {0 0} A,1 {1 0}} {A}
} -result {}

# output file and errors
test discover-6.1 {the discovery is written as JSON} -body {
    set data [::json::json2dict [::epocharc::read_text \
        [::epocharc::build_path discovery sky130_fd_sc_hd__dfrtp_1.json]]]
    list [dict get $data cell] [llength [dict get $data arcs]] \
        [dict get [lindex [dict get [lindex [dict get $data arcs] 0] cases rise] 0] side] \
        [dict get $data group attributes clocked_on]
} -result {sky130_fd_sc_hd__dfrtp_1 8 {D 1 RESET_B 1} CLK}

test discover-6.2 {a cell that is not defined} -body {
    catch {discover_arcs sky130_fd_sc_hd__nothing} message options
    dict get $options -errorcode
} -result {EPOCHARC NOCELL}

test discover-6.3 {a cell with no storage loop gives combinational arcs} -body {
    define_cell case_chain3 -netlist [file join $cases inverter_chain_3.spice]
    set discovery [discover_arcs case_chain3]
    list [dict get $discovery group kind] [dict get $discovery pins Y function] \
        [lmap arc [dict get $discovery arcs] {list [dict get $arc id] [dict get $arc timing_sense]}]
} -result {combinational !A {{Y/A/combinational negative_unate}}}

test discover-6.4 {NAND arcs, each opposite forcing the output with the other input} -body {
    define_cell case_nand -netlist [file join $cases gates.spice]
    set discovery [discover_arcs case_nand]
    set problems {}
    foreach arc [dict get $discovery arcs] {
        dict for {key stimuli} [dict get $arc cases] {
            foreach stimulus $stimuli {
                lappend problems {*}[replay case_nand $discovery $stimulus]
            }
        }
        lappend problems {*}[replay case_nand $discovery [dict get $arc opposite]]
    }
    list [lmap arc [dict get $discovery arcs] {
        list [dict get $arc id] [dict get $arc timing_sense] [outline [list [dict get $arc opposite]]]
    }] [::epocharc::logic::equivalent [dict get $discovery pins Y function] {!(A&B)}] $problems
} -result {{{Y/A/combinational negative_unate {{{B 0} Y 1 1}}} {Y/B/combinational negative_unate {{{A 0} Y 1 1}}}} 1 {}}

# the gates of the timed paths, functions as the kit's Liberty gives them
set gates {
    inv_1 {Y !A}
    buf_1 {X A}
    nand2_1 {Y !(A&B)}
    mux2_1 {X (A0&!S)|(A1&S)}
}
dict for {gate expected} $gates {
    define_cell sky130_fd_sc_hd__$gate -netlist [file join $fixtures sky130_fd_sc_hd__$gate.spice]
    set found($gate) [discover_arcs sky130_fd_sc_hd__$gate]
}

test discover-7.1 {gates have no storage loop and are combinational} -body {
    lmap gate [dict keys $gates] {
        list $gate [dict get $found($gate) group kind] [llength [dict get $found($gate) loops]] \
            [dict get $found($gate) clocks]
    }
} -result {{inv_1 combinational 0 {}} {buf_1 combinational 0 {}} {nand2_1 combinational 0 {}} {mux2_1 combinational 0 {}}}

test discover-7.2 {gate functions equal the kit's by truth table} -body {
    lmap gate [dict keys $gates] {
        lassign [dict get $gates $gate] output function
        list $gate [::epocharc::logic::equivalent [dict get $found($gate) pins $output function] $function]
    }
} -result {{inv_1 1} {buf_1 1} {nand2_1 1} {mux2_1 1}}

test discover-7.3 {gate arcs and senses, the select of mux2_1 in a group of each sense} -body {
    lmap gate [dict keys $gates] {
        lmap arc [dict get $found($gate) arcs] {
            list [dict get $arc id] [dict get $arc timing_sense] [dict keys [dict get $arc cases]]
        }
    }
} -result {{{Y/A/combinational negative_unate {rise fall}}} {{X/A/combinational positive_unate {rise fall}}} {{Y/A/combinational negative_unate {rise fall}} {Y/B/combinational negative_unate {rise fall}}} {{X/A0/combinational positive_unate {rise fall}} {X/A1/combinational positive_unate {rise fall}} {X/S/combinational/positive_unate positive_unate {rise fall}} {X/S/combinational/negative_unate negative_unate {rise fall}}}}

test discover-7.4 {the select of mux2_1 is non_unate, each of its groups one edge to each output edge} -body {
    set edges {}
    foreach sense {positive_unate negative_unate} {
        set arc [arc mux2_1 X/S/combinational/$sense]
        foreach key {rise fall} {
            foreach stimulus [dict get $arc cases $key] {
                lappend edges [list $sense $key [dict get [lindex [dict get $stimulus events] 0] edge] \
                    [dict get $stimulus side]]
            }
        }
    }
    set edges
} -result {{positive_unate rise rise {A0 0 A1 1}} {positive_unate fall fall {A0 0 A1 1}} {negative_unate rise fall {A0 1 A1 0}} {negative_unate fall rise {A0 1 A1 0}}}

test discover-7.5 {only gates with a side pin have an opposite stimulus} -body {
    lmap gate [dict keys $gates] {
        list $gate [lmap arc [dict get $found($gate) arcs] {dict size [dict get $arc opposite]}]
    }
} -result {{inv_1 0} {buf_1 0} {nand2_1 {6 6}} {mux2_1 {6 6 6 6}}}

# the planted polarity fault, on a copy of the package
test discover-8.1 {with the enable read as active-high, dlxtn_1 has no delay arc and is refused} -body {
    set copy [file join [::epocharc::build_path tests discover_fault] copy]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root tcl] $copy
    exec patch -s -p1 -d $copy -i [file join $root tests faults dlxtn_enable_polarity.patch]
    set script [join [list \
        [list lappend auto_path [file join $copy tcl]] \
        {package require epocharc} \
        [list define_cell sky130_fd_sc_hd__dlxtn_1 -netlist [file join $fixtures sky130_fd_sc_hd__dlxtn_1.spice]] \
        {catch {discover_arcs sky130_fd_sc_hd__dlxtn_1} message options} \
        {puts [list [lrange [dict get $options -errorcode] 0 1] $message]}] \n]
    exec [info nameofexecutable] << $script
} -result {{EPOCHARC REFUSE} {sky130_fd_sc_hd__dlxtn_1: the latch has no delay arc to an output}}

test discover-8.2 {a gate whose output follows no input has no delay arc and is refused} -body {
    define_cell case_tie -netlist [file join $cases tie_high.spice]
    catch {discover_arcs case_tie} message options
    list [dict get $options -errorcode] $message [info exists ::epocharc::discovery(case_tie)]
} -result {{EPOCHARC REFUSE} {case_tie: the combinational cell has no delay arc to an output} 0}

test discover-6.5 {a ring with no stable state fails} -body {
    define_cell case_ring -netlist [file join $cases ring_of_three.spice]
    catch {discover_arcs case_ring} message options
    dict get $options -errorcode
} -result {EPOCHARC OSCILLATION}

test discover-6.6 {usage} -body {
    catch {discover_arcs} message options
    lindex [dict get $options -errorcode] 1
} -result USAGE

cleanupTests
