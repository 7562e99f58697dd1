package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set fixtures [file join $root tests fixtures sky130_fd_sc_hd]
set cases [file join $root tests cases netlists]

proc fixture_path {cell} {
    return [file join $::fixtures sky130_fd_sc_hd__$cell.spice]
}

proc device {record name} {
    foreach device [dict get $record devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    return {}
}

proc netlist_error {cell file} {
    if {![catch {::epocharc::read_subckt [file join $::cases $file] $cell} message options]} {
        return "no error"
    }
    return "[lindex [dict get $options -errorcode] 1] $message"
}

# kit format
test netlist-1.1 {kit sizes in u are microns after scaling} -body {
    set subckt [::epocharc::read_subckt [fixture_path dfrtp_1] sky130_fd_sc_hd__dfrtp_1]
    set first [device $subckt X0]
    list [dict get $subckt ports] [llength [dict get $subckt devices]] \
        [dict get $first w] [dict get $first l] [dict get $first type] [dict get $first line] \
        [dict get [device $subckt X19] w] [dict get [device $subckt X7] model]
} -result {{CLK D RESET_B VGND VNB VPB VPWR Q} 28 0.42 0.15 p 18 1 sky130_fd_pr__special_nfet_01v8}

test netlist-1.2 {each device keeps its terminals and multiplier} -body {
    set subckt [::epocharc::read_subckt [fixture_path dfrtp_1] sky130_fd_sc_hd__dfrtp_1]
    dict remove [device $subckt X14] line
} -result {name X14 model sky130_fd_pr__special_nfet_01v8 type n d a_761_289# g a_193_47# s a_1108_47# b VNB w 0.36 l 0.15 m 1}

test netlist-1.3 {the six fixture cells read} -body {
    lmap cell {dfrtp_1 dfbbp_1 sdfxtp_1 edfxtp_1 dlxtn_1 dlclkp_4} {
        llength [dict get [::epocharc::read_subckt [fixture_path $cell] sky130_fd_sc_hd__$cell] devices]
    }
} -result {28 40 32 34 18 26}

# Magic format
test netlist-2.1 {Magic sizes are plain microns, continuation joined} -body {
    set subckt [::epocharc::read_subckt [file join $cases magic_buffer.spice] case_buffer]
    set last [device $subckt X3]
    list [dict get $last w] [dict get $last l] [dict get $last line] [dict get [device $subckt X0] w]
} -result {1 0.15 8 0.42}

test netlist-2.2 {Magic capacitors are kept in farads} -body {
    set subckt [::epocharc::read_subckt [file join $cases magic_buffer.spice] case_buffer]
    lmap cap [dict get $subckt caps] {
        list [dict get $cap name] [dict get $cap a] [dict get $cap b] [dict get $cap value]
    }
} -result {{C0 a_27_47# X 2.5e-16} {C1 A VPWR 0.0} {C2 VPWR VNB 7.9538e-16}}

# garbled netlists fail with file and line
test netlist-3.1 {unknown model} -body {
    netlist_error case_resistor garbled_model.spice
} -match glob -result {NETLIST */garbled_model.spice:6: unknown device model sky130_fd_pr__res_generic_po on XR0}

test netlist-3.2 {file ends without .ends} -body {
    netlist_error case_open garbled_ends_eof.spice
} -match glob -result {NETLIST */garbled_ends_eof.spice:3: subcircuit case_open has no .ends}

test netlist-3.3 {next subcircuit before .ends} -body {
    netlist_error case_open garbled_ends_next.spice
} -match glob -result {NETLIST */garbled_ends_next.spice:3: *no .ends before the next .subckt at line 7}

test netlist-3.4 {unreadable size} -body {
    netlist_error case_size garbled_size.spice
} -match glob -result {NETLIST */garbled_size.spice:5: cannot read size w=0.64.0}

test netlist-3.5 {port that no device touches} -body {
    netlist_error case_port garbled_port.spice
} -match glob -result {NETLIST */garbled_port.spice:3: port B of case_port reaches no device}

test netlist-3.6 {continuation after a comment line} -body {
    netlist_error case_continuation garbled_continuation.spice
} -match glob -result {NETLIST */garbled_continuation.spice:6: continuation line has no statement to continue}

test netlist-3.7 {subcircuit not in the file} -body {
    netlist_error case_missing magic_buffer.spice
} -match glob -result {NETLIST */magic_buffer.spice: subcircuit case_missing not found}

test netlist-3.8 {missing file} -body {
    netlist_error case_buffer no_such_file.spice
} -match glob -result {NETLIST */no_such_file.spice: cannot read the netlist}

# size range 0.01 to 100 um
test netlist-4.1 {sizes at both limits are accepted} -body {
    set subckt [::epocharc::read_subckt [file join $cases size_limits.spice] case_at_limits]
    lmap device [dict get $subckt devices] {list [dict get $device w] [dict get $device l]}
} -result {{100 0.01} {100 0.01}}

test netlist-4.2 {width just over 100 um} -body {
    netlist_error case_too_wide size_limits.spice
} -match glob -result {NETLIST */size_limits.spice:9: size w=100.01 is 100.01 um, outside*}

test netlist-4.3 {length just under 0.01 um} -body {
    netlist_error case_too_short size_limits.spice
} -match glob -result {NETLIST */size_limits.spice:15: size l=9999u is 0.009999 um, outside*}

test netlist-4.4 {kit size without its u} -body {
    netlist_error case_no_unit size_limits.spice
} -match glob -result {NETLIST */size_limits.spice:19: size w=420000 is 420000 um, outside*}

# a kit-sized library file
test netlist-5.1 {the last cell of a 4 MB library is read whole and alone} -setup {
    set source [::epocharc::read_text [fixture_path dfrtp_1]]
    set text ""
    set copy 0
    while {[string length $text] < 4000000} {
        foreach cell {dfrtp_1 dfbbp_1 sdfxtp_1 edfxtp_1 dlxtn_1 dlclkp_4} {
            set body [::epocharc::read_text [fixture_path $cell]]
            append text [string map [list sky130_fd_sc_hd__ copy${copy}__] $body] \n
        }
        incr copy
    }
    set large [::epocharc::build_path test large_library.spice]
    ::epocharc::write_text $large $text
    array unset ::epocharc::cached_texts
} -body {
    set last copy[expr {$copy - 1}]__dlclkp_4
    set found [::epocharc::read_subckt $large $last]
    set alone [::epocharc::read_subckt [fixture_path dlclkp_4] sky130_fd_sc_hd__dlclkp_4]
    list [expr {[file size $large] > 4000000}] [expr {[dict get $found name] eq $last}] \
        [expr {[dict get $found ports] eq [dict get $alone ports]}] \
        [expr {[llength [dict get $found devices]] == [llength [dict get $alone devices]]}]
} -cleanup {
    file delete $large
} -result {1 1 1 1}

# define_cell
test cell-1.1 {record of dfrtp_1} -body {
    set record [define_cell sky130_fd_sc_hd__dfrtp_1 -netlist [fixture_path dfrtp_1]]
    list [dict get $record inputs] [dict get $record outputs] [dict get $record supplies] \
        [dict get $record extracted] [expr {[dict get $record netlist] eq [fixture_path dfrtp_1]}] \
        [info exists ::epocharc::cells(sky130_fd_sc_hd__dfrtp_1)]
} -result {{CLK D RESET_B} Q {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {} 1 1}

test cell-1.2 {two outputs of dfbbp_1} -body {
    set record [define_cell sky130_fd_sc_hd__dfbbp_1 -netlist [fixture_path dfbbp_1]]
    list [dict get $record inputs] [dict get $record outputs]
} -result {{CLK D RESET_B SET_B} {Q Q_N}}

test cell-1.3 {the kit netlist is the default} -setup {
    set saved $::epocharc::kit
    set ::epocharc::kit [dict create name sky130_fd_sc_hd spice [fixture_path dlxtn_1]]
} -body {
    dict get [define_cell sky130_fd_sc_hd__dlxtn_1] netlist
} -cleanup {
    set ::epocharc::kit $saved
} -result [fixture_path dlxtn_1]

test cell-1.4 {no kit and no -netlist} -setup {
    set saved $::epocharc::kit
    set ::epocharc::kit {}
} -body {
    catch {define_cell sky130_fd_sc_hd__dlxtn_1} message options
    list [dict get $options -errorcode] $message
} -cleanup {
    set ::epocharc::kit $saved
} -match glob -result {{EPOCHARC NOKIT} *no kit is read*}

test cell-1.5 {a missing supply port fails} -body {
    catch {define_cell case_no_well -netlist [file join $cases garbled_supply.spice]} message
    set message
} -match glob -result {*/garbled_supply.spice:3: case_no_well has no VPB port}

test cell-1.6 {an output that also reaches a gate stays an output} -body {
    dict get [define_cell case_both -netlist [file join $cases gates.spice]] outputs
} -result Y

test cell-1.7 {usage} -body {
    catch {define_cell} message options
    lindex [dict get $options -errorcode] 1
} -result USAGE

cleanupTests
