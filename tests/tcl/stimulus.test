package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

read_kit sky130_fd_sc_hd -corner tt_025C_1v80
set cell_name sky130_fd_sc_hd__dfrtp_1
define_cell $cell_name -netlist [file join $repo netlists $cell_name.spice]
set record $::epocharc::cells($cell_name)
set found [::epocharc::read_text [file join $repo tests cases stimuli $cell_name.arcs]]
set model [::epocharc::switch_model $record]
set loops [dict get $found loops]
set inputs {CLK D RESET_B}
set outputs {Q}

proc first_case {id edge} {
    foreach arc [dict get $::found arcs] {
        if {[dict get $arc id] eq $id} {
            return [lindex [dict get $arc cases $edge] 0]
        }
    }
    error "no arc $id"
}

proc with_state {stimulus} {
    dict set stimulus state [::epocharc::char::stored_state $::model $::loops $stimulus test]
    return $stimulus
}

# stored state from the switch-level model

test stimulus-1.1 {a clock-to-Q fall holds Q high in the slave and D low in the open master} -body {
    ::epocharc::char::stored_state $model $loops [first_case Q/CLK/rising_edge fall] test
} -result {a_543_47# 1 a_761_289# 0 a_1283_21# 0 a_1108_47# 1}

test stimulus-1.2 {a clock-to-Q rise holds the cleared value in the slave} -body {
    ::epocharc::char::stored_state $model $loops [first_case Q/CLK/rising_edge rise] test
} -result {a_543_47# 0 a_761_289# 1 a_1283_21# 1 a_1108_47# 0}

test stimulus-1.3 {steps that never store a value leave a loop node unknown, which fails} -body {
    set stimulus [first_case Q/CLK/rising_edge rise]
    dict set stimulus steps {{CLK 0 D 1 RESET_B 1}}
    ::epocharc::char::stored_state $model $loops $stimulus "unclocked"
} -returnCodes error -match glob -result {unclocked: the steps leave loop node a_1283_21# at X}

test stimulus-1.4 {clocking Q in moves the output during the steps, a reset held from the start does not} -body {
    list [::epocharc::char::output_moves $model [first_case Q/CLK/rising_edge fall]] \
        [::epocharc::char::output_moves $model [first_case Q/CLK/rising_edge rise]]
} -result {1 0}

test stimulus-1.5 {a delay job takes the ic preamble only where the steps move the output} -body {
    set group [dict create arc Q/CLK/rising_edge edge rise slews {0.01} loads {0.0005} points {} \
        stimuli [list [with_state [first_case Q/CLK/rising_edge rise]] [with_state [first_case Q/CLK/rising_edge fall]]]]
    set stimuli {}
    foreach stimulus [dict get $group stimuli] {
        dict set stimulus output_moves [::epocharc::char::output_moves $model $stimulus]
        lappend stimuli $stimulus
    }
    dict set group stimuli $stimuli
    set jobs [::epocharc::char::delay_jobs $group 0 1 {preamble brief moving_preamble ic} /nowhere]
    lmap job $jobs {dict get [lindex [dict get $job command] 1] preamble}
} -result {brief ic}

# the ic preamble

test stimulus-2.1 {every input starts at its level after the steps, the events follow the short settle} -body {
    set form [::epocharc::char::stimulus_pwl [with_state [first_case Q/CLK/rising_edge fall]] 1 \
        $inputs $outputs 1.8 test ic]
    list [dict get $form base] [dict get $form corners D] [dict get $form corners RESET_B] \
        [lrange [dict get $form corners CLK] 0 0] [dict get $form state]
} -result {1e-10 {{0 0.0}} {{0 1.8}} {{0 0.0}} {a_543_47# 1.8 a_761_289# 0.0 a_1283_21# 0.0 a_1108_47# 1.8}}

test stimulus-2.2 {the clocked preamble keeps its steps 1 ns apart and sets no state} -body {
    set form [::epocharc::char::stimulus_pwl [with_state [first_case Q/CLK/rising_edge fall]] 1 \
        $inputs $outputs 1.8 test clocked]
    list [dict get $form base] [dict get $form state] [llength [dict get $form corners CLK]]
} -result {8.05e-9 {} 7}

test stimulus-2.3 {the instance sets both nodes of every loop by .ic} -body {
    set form [::epocharc::char::stimulus_pwl [with_state [first_case Q/CLK/rising_edge fall]] 3 \
        $inputs $outputs 1.8 test ic]
    lsearch -inline -glob [::epocharc::char::instance_lines $record $form 3 Q] .ic*
} -result {.ic v(x3.a_543_47#)=1.8 v(x3.a_761_289#)=0 v(x3.a_1283_21#)=0 v(x3.a_1108_47#)=1.8}

test stimulus-2.4 {the ic preamble without a stored state fails} -body {
    ::epocharc::char::stimulus_pwl [first_case Q/CLK/rising_edge fall] 1 $inputs $outputs 1.8 nostate ic
} -returnCodes error -result {nostate: the ic preamble needs the stored state of the stimulus}

test stimulus-2.5 {a garbled stored level fails} -body {
    set stimulus [first_case Q/CLK/rising_edge fall]
    dict set stimulus state {a_543_47# X}
    ::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 garbled ic
} -returnCodes error -result {garbled: loop node a_543_47# is at 'X', not 0 or 1}

test stimulus-2.6 {an unknown preamble fails} -body {
    ::epocharc::char::stimulus_pwl [first_case Q/CLK/rising_edge fall] 1 $inputs $outputs 1.8 test long
} -returnCodes error -result {test: preamble 'long' is not clocked, brief, ic or settled}

test stimulus-2.7 {a sequential cell without loops cannot have its state set} -body {
    ::epocharc::char::with_states [dict remove $found loops] $model
} -returnCodes error -result {char_arcs: sky130_fd_sc_hd__dfrtp_1 is a ff with no storage loop to set}

# the settled preamble

set settled {nodes {a_1217_47# 1.18235 a_543_47# 3.22734e-08 a_651_413# 0.892591 a_805_47# -1.85386e-11} ports {Q 1.8}}

test stimulus-2.8 {the settled preamble starts every input at its level after the steps and its events after the short settle} -body {
    set stimulus [first_case D/CLK/setup_rising fall]
    dict set stimulus settled $settled
    set form [::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 test settled]
    list [dict get $form base] [dict get $form corners D] [dict get $form corners RESET_B] \
        [lrange [dict get $form corners CLK] 0 1] [dict get $form state] [dict get $form port_state]
} -result {1e-10 {{0 1.8} {tev_1_1-rmp_1_1/2 1.8} {tev_1_1-rmp_1_1/2+rmp_1_1 0.0}} {{0 1.8}} {{0 0.0} {tev_1_2-rmp_1_2/2 0.0}} {a_1217_47# 1.18235 a_543_47# 3.22734e-08 a_651_413# 0.892591 a_805_47# -1.85386e-11} {Q 1.8}}

test stimulus-2.9 {the instance sets every node given by .ic, the cell's nodes and the output on lines of their own} -body {
    set stimulus [first_case D/CLK/setup_rising fall]
    dict set stimulus settled $settled
    set form [::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 test settled]
    lsearch -all -inline -glob [::epocharc::char::instance_lines $record $form 1 Q] .ic*
} -result {{.ic v(x1.a_1217_47#)=1.18235 v(x1.a_543_47#)=3.22734e-08 v(x1.a_651_413#)=0.892591 v(x1.a_805_47#)=-1.85386e-11} {.ic v(q_1)=1.8}}

test stimulus-2.10 {the settled preamble without its voltages, or without the output's, fails} -body {
    set stimulus [first_case D/CLK/setup_rising fall]
    set none [list [catch {::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 unsettled settled} message] \
        $message]
    dict set stimulus settled [dict remove $settled ports]
    list $none [catch {::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 unsettled settled} message] \
        [string match *ports* $message]
} -result {{1 {unsettled: the settled preamble needs the node voltages of a played one}} 1 1}

test stimulus-2.11 {a garbled node or output voltage fails} -body {
    set stimulus [first_case D/CLK/setup_rising fall]
    set messages {}
    foreach {part node volts} {nodes a_651_413# X nodes a_651_413# nan nodes a_651_413# {} ports Q 1.8V} {
        set garbled $settled
        dict set garbled $part $node $volts
        dict set stimulus settled $garbled
        catch {::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 garbled settled} message
        lappend messages $message
    }
    set messages
} -result {{garbled: node a_651_413# is at 'X' V after the played preamble} {garbled: node a_651_413# is at 'nan' V after the played preamble} {garbled: node a_651_413# is at '' V after the played preamble} {garbled: node Q is at '1.8V' V after the played preamble}}

test stimulus-2.12 {an infinite node voltage fails} -body {
    set stimulus [first_case D/CLK/setup_rising fall]
    set infinite $settled
    dict set infinite nodes a_651_413# inf
    dict set stimulus settled $infinite
    ::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 garbled settled
} -returnCodes error -result {garbled: node a_651_413# is at 'inf' V after the played preamble}

# the ic preamble against the clocked one, in ngspice

set scratch [::epocharc::build_path tests stimulus]
file delete -force $scratch

proc row {preamble stimulus} {
    set folder [file join $::scratch $preamble]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        set result [::epocharc::char::delay_job [dict create kit $::epocharc::kit temp 25.0 cell $::record \
            stimulus [with_state $stimulus] count 1 rows {{0.01 {0.0005}}} title "$preamble row" \
            preamble $preamble stop fixed]]
    } finally {
        cd $here
    }
    if {![dict get $result ok]} {
        error [dict get $result error]
    }
    return [lindex [dict get $result points] 0]
}

test stimulus-3.1 {set by .ic, the clock-to-Q fall and its slew are those of the clocked state within 0.5 ps} -body {
    lassign [row clocked [first_case Q/CLK/rising_edge fall]] - - clocked_delay clocked_slew
    lassign [row ic [first_case Q/CLK/rising_edge fall]] - - ic_delay ic_slew
    list [expr {abs($ic_delay - $clocked_delay) <= 5e-4 ? 1 : "$ic_delay $clocked_delay"}] \
        [expr {abs($ic_slew - $clocked_slew) <= 5e-4 ? 1 : "$ic_slew $clocked_slew"}] \
        [expr {$clocked_delay > 0.2 && $clocked_slew > 0.01}]
} -result {1 1 1}

cleanupTests
