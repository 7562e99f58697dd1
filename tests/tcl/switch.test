package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set fixtures [file join $root tests fixtures sky130_fd_sc_hd]
set cases [file join $root tests cases netlists]

proc case_model {cell file} {
    return [::epocharc::switch_model [define_cell $cell -netlist [file join $::cases $file]]]
}

proc level {model inputs node args} {
    dict get [::epocharc::switch_eval $model $inputs {*}$args] $node
}

proc error_kind {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [lindex [dict get $options -errorcode] 1]
}

# plain evaluation
test switch-1.1 {inverter chain} -body {
    set model [case_model case_chain3 inverter_chain_3.spice]
    list [level $model {A 0} Y] [level $model {A 1} Y] [level $model {A X} Y] [level $model {A Z} Y]
} -result {1 0 X X}

test switch-1.2 {an unknown gate is handled conservatively} -body {
    set model [case_model case_nand gates.spice]
    list [level $model {A 0 B X} Y] [level $model {A 1 B X} Y] [level $model {A 1 B 1} Y]
} -result {1 X 0}

test switch-1.3 {a node with no path keeps its charge} -body {
    set model [case_model case_pass gates.spice]
    set values [::epocharc::switch_eval $model {A 0 EN 1}]
    set held [::epocharc::switch_eval $model {A 1 EN 0} -previous $values]
    set unknown [::epocharc::switch_eval $model {A 1 EN X} -previous $values]
    list [dict get $values Y] [dict get $held Y] [dict get $unknown Y] [level $model {A 1 EN 0} Y]
} -result {1 1 X X}

test switch-1.4 {a gate that nothing drives is unknown} -body {
    set model [case_model case_undriven undriven_gate.spice]
    list [level $model {A 0} Y] [level $model {A 1} Y]
} -result {X X}

test switch-1.5 {a pull-up or pull-down weaker than a square device still drives its output} -body {
    set up [case_model case_weak_up weak_inverter.spice]
    set down [case_model case_weak_down weak_inverter.spice]
    list [level $up {A 0} Y] [level $up {A 1} Y] [level $down {A 0} Y] [level $down {A 1} Y]
} -result {1 0 1 0}

# fights: the stronger side wins only beyond 2 to 1
test switch-2.1 {pull-down just past 2 to 1 wins} -body {
    level [case_model case_down_wins fights.spice] {A 0 B 1} Y
} -result 0

test switch-2.2 {pull-up just past 2 to 1 wins} -body {
    level [case_model case_up_wins fights.spice] {A 0 B 1} Y
} -result 1

test switch-2.3 {pull-down at exactly 2 to 1 is unknown} -body {
    level [case_model case_down_at_limit fights.spice] {A 0 B 1} Y
} -result X

test switch-2.4 {pull-up at exactly 2 to 1 is unknown} -body {
    level [case_model case_up_at_limit fights.spice] {A 0 B 1} Y
} -result X

test switch-2.5 {series devices are reduced before the ratio} -body {
    level [case_model case_series fights.spice] {A 0 B 1} Y
} -result X

test switch-2.6 {no fight when one side is off} -body {
    set model [case_model case_down_at_limit fights.spice]
    list [level $model {A 0 B 0} Y] [level $model {A 1 B 1} Y]
} -result {1 0}

# settling limit
test switch-3.1 {default limit is four times the node count} -body {
    dict get [case_model case_chain3 inverter_chain_3.spice] limit
} -result 12

test switch-3.2 {three inverters settle in exactly three rounds} -body {
    level [case_model case_chain3 inverter_chain_3.spice] {A 0} Y -limit 3
} -result 1

test switch-3.3 {one round short of settling is reported as oscillation} -body {
    set model [case_model case_chain3 inverter_chain_3.spice]
    error_kind {::epocharc::switch_eval $model {A 0} -limit 2}
} -result OSCILLATION

test switch-3.4 {a ring of three inverters oscillates} -body {
    set model [case_model case_ring ring_of_three.spice]
    error_kind {::epocharc::switch_eval $model {} -state {Y 0}}
} -result OSCILLATION

test switch-3.5 {an unset ring stays unknown} -body {
    level [case_model case_ring ring_of_three.spice] {} Y
} -result X

# bad calls
test switch-4.1 {an input level is missing} -body {
    set model [case_model case_nand gates.spice]
    error_kind {::epocharc::switch_eval $model {A 1}}
} -result SWITCH

test switch-4.2 {a level is not 0, 1, X or Z} -body {
    set model [case_model case_nand gates.spice]
    error_kind {::epocharc::switch_eval $model {A 1 B 2}}
} -result SWITCH

test switch-4.3 {a stored state names no node} -body {
    set model [case_model case_nand gates.spice]
    error_kind {::epocharc::switch_eval $model {A 1 B 1} -state {nowhere 1}}
} -result SWITCH

# stored state in dfrtp_1
test switch-5.1 {the slave of dfrtp_1 holds either value with the clock low} -body {
    set model [::epocharc::switch_model [define_cell sky130_fd_sc_hd__dfrtp_1 \
        -netlist [file join $fixtures sky130_fd_sc_hd__dfrtp_1.spice]]]
    lmap stored {0 1} {
        level $model {CLK 0 D 0 RESET_B 1} Q -state [list a_1108_47# $stored]
    }
} -result {0 1}

test switch-5.2 {reset clears the slave whatever it held} -body {
    set model [::epocharc::switch_model [define_cell sky130_fd_sc_hd__dfrtp_1 \
        -netlist [file join $fixtures sky130_fd_sc_hd__dfrtp_1.spice]]]
    lmap stored {0 1} {
        level $model {CLK 0 D 1 RESET_B 0} Q -state [list a_1108_47# $stored]
    }
} -result {0 0}

test switch-5.3 {paths of the master keeper, pull-up and pull-down} -body {
    set model [::epocharc::switch_model [define_cell sky130_fd_sc_hd__dfrtp_1 \
        -netlist [file join $fixtures sky130_fd_sc_hd__dfrtp_1.spice]]]
    lmap stored {1 0} {
        set values [::epocharc::switch_eval $model {CLK 1 D 0 RESET_B 1} -state [list a_543_47# $stored]]
        ::epocharc::switch_path $model $values a_543_47# a_761_289#
    }
} -result {{X24 X12} {X13 X27 X9}}

test switch-5.4 {no keeper path while the clock is low} -body {
    set model [::epocharc::switch_model [define_cell sky130_fd_sc_hd__dfrtp_1 \
        -netlist [file join $fixtures sky130_fd_sc_hd__dfrtp_1.spice]]]
    set values [::epocharc::switch_eval $model {CLK 0 D 0 RESET_B 1}]
    list [dict get $values a_543_47#] [::epocharc::switch_path $model $values a_543_47# a_761_289#] \
        [::epocharc::switch_path $model $values a_543_47#]
} -result {1 {} {X23 X8}}

# paths in small models
test switch-6.1 {a model with nothing to solve gives no path} -body {
    set model [dict create solve {}]
    list [::epocharc::switch_path $model {Y 0} Y] [::epocharc::switch_path $model {Y 1} Y]
} -result {{} {}}

test switch-6.2 {the output of the first stage has a path} -body {
    set model [case_model case_chain3 inverter_chain_3.spice]
    lmap input {0 1} {
        ::epocharc::switch_path $model [::epocharc::switch_eval $model [list A $input]] n1
    }
} -result {X1 X0}

cleanupTests
