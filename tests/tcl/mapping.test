package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set sample [::epocharc::read_text [file join $repo liberty hd_sample__tt_025C_1v80.lib]]
set design [file join $repo tests cases designs seq_mix.v]

# the four register cells that the sample lacks, with their groups as
# discovery writes them and bare pins
proc pins {args} {
    set text ""
    foreach {name direction function} $args {
        append text "        pin (\"$name\") {\n            direction : \"$direction\";\n"
        if {$function ne ""} {
            append text "            $function;\n"
        }
        append text "        }\n"
    }
    return $text
}

proc register_cells {} {
    set text ""
    append text "    cell (\"sky130_fd_sc_hd__dfbbp_1\") {\n        area : 26.27;\n" \
        "        ff (\"IQ\", \"IQ_N\") {\n            clear : \"!RESET_B\";\n" \
        "            clear_preset_var1 : \"H\";\n            clear_preset_var2 : \"L\";\n" \
        "            clocked_on : \"CLK\";\n            next_state : \"D\";\n            preset : \"!SET_B\";\n" \
        "        }\n" \
        [pins CLK input "" D input "" RESET_B input "" SET_B input "" \
            Q output {function : "IQ"} Q_N output {function : "IQ_N"}] "    }\n"
    append text "    cell (\"sky130_fd_sc_hd__dlclkp_4\") {\n        area : 21.27;\n" \
        "        clock_gating_integrated_cell : \"latch_posedge\";\n" \
        "        statetable (\"CLK GATE\", \"IQ\") {\n" \
        "            table : \"L L : - : L, L H : - : H, H - : - : N\";\n        }\n" \
        [pins CLK input {clock_gate_clock_pin : "true"} GATE input {clock_gate_enable_pin : "true"}] \
        "        pin (\"GCLK\") {\n            direction : \"output\";\n            state_function : \"CLK&IQ\";\n" \
        "            clock_gate_out_pin : \"true\";\n        }\n" \
        "        pin (\"IQ\") {\n            direction : \"internal\";\n            internal_node : \"IQ\";\n" \
        "        }\n    }\n"
    append text "    cell (\"sky130_fd_sc_hd__edfxtp_1\") {\n        area : 30.03;\n" \
        "        ff (\"IQ\", \"IQ_N\") {\n            clocked_on : \"CLK\";\n" \
        "            next_state : \"(D&DE) | (!DE&IQ)\";\n        }\n" \
        [pins CLK input "" D input "" DE input "" Q output {function : "IQ"}] "    }\n"
    append text "    cell (\"sky130_fd_sc_hd__sdfxtp_1\") {\n        area : 26.27;\n" \
        "        ff (\"IQ\", \"IQ_N\") {\n            clocked_on : \"CLK\";\n" \
        "            next_state : \"(D&!SCE) | (SCD&SCE)\";\n        }\n" \
        [pins CLK input "" D input "" SCD input "" SCE input "" Q output {function : "IQ"}] "    }\n"
    return $text
}

proc with_registers {text} {
    set end [string last "\}" $text]
    return "[string range $text 0 [expr {$end - 1}]][register_cells]\}\n"
}

# TEXT without the first group of TYPE in CELL
proc strip_group {text cell type} {
    set at [string first "cell (\"$cell\")" $text]
    set start [string first "$type (" $text $at]
    if {$at < 0 || $start < 0} {
        error "no $type group in $cell"
    }
    set depth 0
    for {set index [string first "\{" $text $start]} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string replace $text $start $index]
                }
            }
        }
    }
    error "the $type group of $cell does not end"
}

# TEXT with the first FROM after the cell's start replaced
proc edit_cell {text cell from to} {
    set at [string first "cell (\"$cell\")" $text]
    set start [string first $from $text $at]
    if {$at < 0 || $start < 0} {
        error "no '$from' in $cell"
    }
    return [string replace $text $start [expr {$start + [string length $from] - 1}] $to]
}

proc library {name text} {
    makeFile $text $name.lib
    return [file join [temporaryDirectory] $name.lib]
}

proc kind_results {result} {
    lmap kind [dict get [lindex [dict get $result results] 0] mapped] {
        list [dict get $kind kind] [dict get $kind pass]
    }
}

proc kind_reason {result kind} {
    foreach mapped [dict get [lindex [dict get $result results] 0] mapped] {
        if {[dict get $mapped kind] eq $kind} {
            return [dict get $mapped reason]
        }
    }
    return "no result for $kind"
}

proc map_one {path kind} {
    set folder [makeDirectory map_$kind]
    ::epocharc::mapping::map_kind $path [::epocharc::mapping::library_cells $path] $kind $::design $folder
}

set full [library full [with_registers $sample]]

# kinds and matching

test mapping-kinds-1.1 {kinds follow the cells held, and a register cell of no kind is a stray} -body {
    set cells [dict create sky130_fd_sc_hd__dfrtp_1 ff sky130_fd_sc_hd__dlxtn_1 latch \
        sky130_fd_sc_hd__inv_1 {} sky130_fd_sc_hd__dfrtp_2 ff]
    ::epocharc::mapping::sort_kinds $cells
} -result {held {reset latch} absent {set_reset scan enable clock_gate} strays sky130_fd_sc_hd__dfrtp_2}

test mapping-kinds-1.2 {register groups and the clock-gate attribute are read from the library} -body {
    set cells [::epocharc::mapping::library_cells $full]
    lmap name {dfrtp_1 dlxtn_1 dlclkp_4 sdfxtp_1 mux2_1} {dict get $cells sky130_fd_sc_hd__$name}
} -result {ff latch {statetable clock_gating_integrated_cell} ff {}}

set gate_cells {
    {icg {CLK clk GATE enable GCLK *gated}}
    {reg {CLK *gated D d Q q}}
}

test mapping-match-1.1 {an internal net binds once and must be the same at each use} -body {
    set found [list \
        [dict create name a cell reg pins {CLK $9 D d Q q}] \
        [dict create name b cell icg pins {CLK clk GATE enable GCLK $9}]]
    lassign [::epocharc::mapping::match $gate_cells $found] matched misses
    list [lmap instance $matched {dict get $instance name}] $misses
} -result {{b a} {}}

test mapping-match-1.2 {a port net cannot stand for an internal one} -body {
    set found [list \
        [dict create name a cell reg pins {CLK clk D d Q q}] \
        [dict create name b cell icg pins {CLK clk GATE enable GCLK clk}]]
    lindex [::epocharc::mapping::match $gate_cells $found] 1
} -result {{no icg CLK clk, GATE enable, GCLK *gated} {no reg CLK *gated, D d, Q q} {unexpected reg CLK clk, D d, Q q} {unexpected icg CLK clk, GATE enable, GCLK clk}}

test mapping-match-1.3 {a register on another internal net, a missing pin and an extra cell are misses} -body {
    set found [list \
        [dict create name a cell reg pins {CLK $10 D d Q q}] \
        [dict create name b cell icg pins {CLK clk GATE enable GCLK $9}] \
        [dict create name c cell reg pins {CLK $9 D d}]]
    lindex [::epocharc::mapping::match $gate_cells $found] 1
} -result {{no reg CLK *gated, D d, Q q} {unexpected reg CLK $10, D d, Q q} {unexpected reg CLK $9, D d}}

test mapping-json-1.1 {a Yosys netlist names each pin's net, bus bits and constants included} -body {
    set text {{"modules": {"gated_bank": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "q": {"direction": "output", "bits": [7, 8]}},
        "cells": {"$auto$1": {"type": "reg", "connections": {"CLK": [9], "Q": [8], "RESET_B": ["1"]}}},
        "netnames": {"q": {"hide_name": 0, "bits": [7, 8]}, "$auto$2": {"hide_name": 1, "bits": [9]}}}}}}
    lmap instance [::epocharc::mapping::bank_instances $text gated_bank] {dict get $instance pins}
} -result {{CLK {$9} Q {q[1]} RESET_B 1'b1}}

test mapping-json-1.2 {a netlist without the bank, or one that is not JSON, fails} -body {
    list [catch {::epocharc::mapping::bank_instances {{"modules": {}}} reset_bank} first] $first \
        [catch {::epocharc::mapping::bank_instances "\{\"modules\": \{" reset_bank} second] \
        [string match "the Yosys netlist cannot be read: *" $second]
} -result {1 {the Yosys netlist holds no module reset_bank} 1 1}

test mapping-warnings-1.1 {only the latch warning of the design's own latch passes} -body {
    ::epocharc::mapping::unexpected_warnings [join {
        {Warning: Latch inferred for signal `\latch_bank.\q' from process `\latch_bank.$proc$seq_mix.v:54$10'}
        {Warning: Latch inferred for signal `\gated_bank.\q' from process `\gated_bank.$proc$seq_mix.v:60$3'}
        {Warning: Identifier `\alias' is implicitly declared.}
        {Warnings: 3 unique messages, 3 total}
    } \n]
} -result {{Warning: Latch inferred for signal `\gated_bank.\q' from process `\gated_bank.$proc$seq_mix.v:60$3'} {Warning: Identifier `\alias' is implicitly declared.}}

# mapping

test mapping-map-1.1 {the sample maps its flip-flop and latch and reads clean} -body {
    set result [check_libraries [file join $repo liberty hd_sample__tt_025C_1v80.lib]]
    set library [lindex [dict get $result results] 0]
    list [dict get $result pass] [kind_results $result] [dict get $library absent] \
        [lmap kind [dict get $library mapped] {lmap instance [dict get $kind instances] {dict get $instance cell}}] \
        [dict get $library read summary] [lindex [dict get $result lines] end]
} -result {1 {{reset 1} {latch 1}} {set_reset scan enable clock_gate} {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlxtn_1} {read library hd_sample__tt_025C_1v80, 6 cells, OpenSTA 3.1.0} {libraries: PASS, 1 of 1 libraries pass, 2 register kinds mapped, 1 reads clean}}

test mapping-map-1.2 {every kind maps onto its own cell on the library with all six} -body {
    set result [check_libraries $full]
    set library [lindex [dict get $result results] 0]
    list [dict get $result pass] [kind_results $result] \
        [lmap kind [dict get $library mapped] {llength [dict get $kind instances]}] \
        [lsearch -all -inline -glob [dict get $result lines] {*sky130_fd_sc_hd__sdfxtp_1*}]
} -result {1 {{reset 1} {set_reset 1} {scan 1} {enable 1} {latch 1} {clock_gate 1}} {1 1 1 1 1 3} {{        sky130_fd_sc_hd__sdfxtp_1 CLK clk, D d, Q q, SCD scan_in, SCE scan_enable}}}

test mapping-map-1.3 {the check fails where dfrtp_1 has no ff group} -body {
    set path [library no_flop [strip_group $sample sky130_fd_sc_hd__dfrtp_1 ff]]
    set result [check_libraries $path]
    list [dict get $result pass] [kind_results $result] [kind_reason $result reset]
} -match glob -result {0 {{reset 0} {latch 1}} {Yosys exited with 1: ERROR: FF reset_bank.* (type $_DFF_PN0_) cannot be legalized:*}}

test mapping-map-1.4 {a latch enable of the wrong polarity leaves an inverter} -body {
    set path [library active_high [edit_cell $sample sky130_fd_sc_hd__dlxtn_1 {enable : "!GATE_N"} {enable : "GATE_N"}]]
    dict get [map_one $path latch] reason
} -match glob -result {Yosys exited with 1: ERROR: Assertion failed: selection is not empty: t:$*; cells left unmapped: 1 $_NOT_}

test mapping-map-1.5 {a scan flip-flop with its select inverted lands on the wrong pins} -body {
    set path [library scan_inverted [edit_cell [with_registers $sample] sky130_fd_sc_hd__sdfxtp_1 \
        {(D&!SCE) | (SCD&SCE)} {(D&SCE) | (SCD&!SCE)}]]
    dict get [map_one $path scan] reason
} -result {no sky130_fd_sc_hd__sdfxtp_1 CLK clk, D d, Q q, SCD scan_in, SCE scan_enable; unexpected sky130_fd_sc_hd__sdfxtp_1 CLK clk, D scan_in, Q q, SCD d, SCE scan_enable}

test mapping-map-1.6 {set and reset swapped in dfbbp_1 land on the wrong pins} -body {
    set text [edit_cell [with_registers $sample] sky130_fd_sc_hd__dfbbp_1 {clear : "!RESET_B"} {clear : "!SET_B"}]
    set path [library swapped [edit_cell $text sky130_fd_sc_hd__dfbbp_1 {preset : "!SET_B"} {preset : "!RESET_B"}]]
    dict get [map_one $path set_reset] reason
} -match glob -result {no sky130_fd_sc_hd__dfbbp_1 *; unexpected sky130_fd_sc_hd__dfbbp_1 CLK clk, D d, Q q, Q_N q_n, RESET_B set_n, SET_B reset_n}

test mapping-map-1.7 {an enable of the wrong polarity and a clock gate without its attribute leave gates} -body {
    set text [with_registers $sample]
    set inverted [library enable_inverted [edit_cell $text sky130_fd_sc_hd__edfxtp_1 \
        {(D&DE) | (!DE&IQ)} {(D&!DE) | (DE&IQ)}]]
    set plain [library no_gating [edit_cell $text sky130_fd_sc_hd__dlclkp_4 \
        {clock_gating_integrated_cell : "latch_posedge";} ""]]
    list [dict get [map_one $inverted enable] pass] [dict get [map_one $plain clock_gate] reason]
} -match glob -result {0 {*cells left unmapped: 2 $_MUX_}}

test mapping-map-1.8 {the clock gate needs dfrtp_1 for its registers} -body {
    set text [string map {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfrtp_9} [with_registers $sample]]
    dict get [map_one [library no_reset $text] clock_gate] reason
} -result {the bank needs sky130_fd_sc_hd__dfrtp_1, which the library does not hold}

test mapping-map-1.9 {a library of gates, a stray register cell and an unreadable library fail} -body {
    set gates [strip_group [strip_group $sample sky130_fd_sc_hd__dfrtp_1 ff] sky130_fd_sc_hd__dlxtn_1 latch]
    set gates [string map {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__gate_a sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__gate_b} $gates]
    set stray [string map {sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__dlxtn_2} $sample]
    set broken [string range $sample 0 [expr {[string length $sample] / 2}]]
    set result [check_libraries [library gates $gates] [library stray $stray] [library broken $broken]]
    list [dict get $result pass] [lmap library [dict get $result results] {
        list [dict get $library pass] [dict get $library reason] [dict get $library strays]
    }]
} -match glob -result {0 {{0 {the library holds no cell of any register kind} {}} {0 {} sky130_fd_sc_hd__dlxtn_2} {0 {the library cannot be read: *} {}}}}

test mapping-map-2.0 {a design without the bank fails the kind} -body {
    set text [::epocharc::read_text $design]
    set start [string first "module latch_bank" $text]
    set end [string first "endmodule" $text $start]
    set variant [makeFile [string replace $text $start [expr {$end + 8}]] no_latch.v]
    set result [check_libraries -design [file join [temporaryDirectory] no_latch.v] \
        [file join $repo liberty hd_sample__tt_025C_1v80.lib]]
    list [kind_results $result] [kind_reason $result latch]
} -match glob -result {{{reset 1} {latch 0}} {Yosys exited with 1: ERROR: Module `latch_bank' not found!*}}

# reads

# OpenSTA names an unknown clock at the line of its ff group, the sample's
# first
set clock_line [llength [split [string range $sample 0 [string first {ff ("IQ", "IQ_N")} $sample]] \n]]

test mapping-read-1.1 {a bad unit and a clock on an unknown pin are OpenSTA warnings, and fail} -body {
    set folder [makeDirectory reads]
    lmap {name from to} {
        bad_unit {time_unit : "1ns"} {time_unit : "1xs"}
        unknown_pin {clocked_on : "CLK"} {clocked_on : "CLKX"}
    } {
        set path [library $name [string map [list $from $to] $sample]]
        set read [::epocharc::mapping::read_check $path $folder]
        list [dict get $read pass] [regsub {[^ ]*/} [dict get $read reason] {}]
    }
} -result [list {0 {OpenSTA printed: Warning 1151: bad_unit.lib line 5, unknown unit scale x.}} \
    [list 0 "OpenSTA printed: Warning 1130: unknown_pin.lib line $clock_line, clocked_on references unknown port CLKX."]]

test mapping-read-1.2 {an OpenSTA error and a missing file fail} -body {
    set folder [makeDirectory reads]
    set path [library bad_function [string map {{function : "IQ";} {function : "IQ && (";}} $sample]]
    set error [::epocharc::mapping::read_check $path $folder]
    set missing [::epocharc::mapping::read_check [file join $folder none.lib] $folder]
    list [dict get $error pass] [string match "OpenSTA exited with 1, OpenSTA printed: Error: 1131 *function syntax error." \
        [dict get $error reason]] [dict get $missing pass] [dict get $missing reason]
} -result {0 1 0 {the library is missing}}

test mapping-read-1.3 {a missing library fails both checks} -body {
    set result [check_libraries [file join [temporaryDirectory] none.lib]]
    set library [lindex [dict get $result results] 0]
    list [dict get $result pass] [dict get $library reason] [dict get $library read reason]
} -result {0 {the library is missing} {the library is missing}}

# command

test mapping-command-1.1 {check_libraries needs a library, knows its options and takes distinct names} -body {
    lmap arguments {{} {-jobs 2 a.lib} {a/x.lib b/x.lib}} {
        catch {check_libraries {*}$arguments} message
        lindex [split $message \n] 0
    }
} -result {{check_libraries: wrong number of arguments} {check_libraries: unknown option -jobs} {check_libraries: two libraries have the same file name}}

test mapping-command-1.2 {a missing tool or design stops the command} -setup {
    set saved $::env(PATH)
    set empty [makeDirectory no_tools]
} -body {
    set yosys_only [makeDirectory yosys_only]
    foreach tool {yosys timeout env} {
        file link -symbolic [file join $yosys_only $tool] [auto_execok $tool]
    }
    set messages {}
    foreach folder [list $empty $yosys_only] {
        set ::env(PATH) $folder
        array unset ::auto_execs
        catch {check_libraries x.lib} message options
        lappend messages [dict get $options -errorcode] $message
    }
    set ::env(PATH) $saved
    array unset ::auto_execs
    catch {check_libraries -design [file join $empty none.v] x.lib} message options
    lappend messages [dict get $options -errorcode]
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -result {{EPOCHARC TOOL} {check_libraries: yosys is not on PATH} {EPOCHARC TOOL} {check_libraries: sta is not on PATH} {EPOCHARC MAPPING}}

test mapping-command-1.3 {a run over the time limit fails} -setup {
    set saved $::epocharc::mapping::time_limit
} -body {
    set ::epocharc::mapping::time_limit 0.001
    set result [check_libraries [file join $repo liberty hd_sample__tt_025C_1v80.lib]]
    set library [lindex [dict get $result results] 0]
    list [dict get $result pass] [kind_reason $result reset] [dict get $library read reason]
} -cleanup {
    set ::epocharc::mapping::time_limit $saved
} -result {0 {Yosys timed out after 0.001 s} {OpenSTA timed out after 0.001 s}}

cleanupTests
