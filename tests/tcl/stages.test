package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set fixtures [file join $root tests fixtures sky130_fd_sc_hd]

proc fixture {cell} {
    return [define_cell sky130_fd_sc_hd__$cell -netlist [file join $::fixtures sky130_fd_sc_hd__$cell.spice]]
}

proc stage_table {stages} {
    lmap stage $stages {list [dict get $stage id] [dict get $stage devices] [dict get $stage outputs]}
}

test stages-1.1 {dfrtp_1 stages in breadth-first order from CLK} -body {
    stage_table [::epocharc::find_stages [fixture dfrtp_1]]
} -result {{S0 {X17 X18} a_27_47#} {S1 {X3 X7 X8 X9 X12 X13 X15 X23 X24 X27} a_543_47#} {S2 {X11 X21 X22 X26} a_1283_21#} {S3 {X0 X1 X2 X4 X6 X10 X14 X25} {a_761_289# a_1108_47#}} {S4 {X16 X20} a_193_47#} {S5 {X5 X19} Q}}

test stages-1.2 {the first stage of dfrtp_1 matches the record format} -body {
    lindex [::epocharc::find_stages [fixture dfrtp_1]] 0
} -result {id S0 devices {X17 X18} outputs a_27_47# gate_inputs CLK nodes a_27_47#}

test stages-1.3 {the master transmission gate shares a stage with the keeper and the D inverter} -body {
    set stage [lindex [::epocharc::find_stages [fixture dfrtp_1]] 1]
    list [dict get $stage gate_inputs] [dict get $stage nodes]
} -result {{D a_27_47# a_193_47# RESET_B a_761_289#} {a_448_47# a_543_47# a_639_47# a_651_413# a_805_47#}}

test stages-1.4 {supply nets and input pins are never stage nodes} -body {
    set bad {}
    foreach cell {dfrtp_1 dfbbp_1 sdfxtp_1 edfxtp_1 dlxtn_1 dlclkp_4} {
        set record [fixture $cell]
        foreach stage [::epocharc::find_stages $record] {
            foreach node [dict get $stage nodes] {
                if {$node in [concat [dict keys [dict get $record supplies]] [dict get $record inputs]]} {
                    lappend bad $cell:$node
                }
            }
        }
    }
    set bad
} -result {}

test stages-1.5 {every device sits in exactly one stage} -body {
    lmap cell {dfrtp_1 dfbbp_1 sdfxtp_1 edfxtp_1 dlxtn_1 dlclkp_4} {
        set record [fixture $cell]
        set names {}
        foreach stage [::epocharc::find_stages $record] {
            lappend names {*}[dict get $stage devices]
        }
        expr {[lsort $names] eq [lsort [lmap device [dict get $record devices] {dict get $device name}]]}
    }
} -result {1 1 1 1 1 1}

test stages-2.1 {stage graph and cycles of dfrtp_1} -body {
    set graph [::epocharc::stage_graph [::epocharc::find_stages [fixture dfrtp_1]]]
    list $graph [::epocharc::stage_cycles $graph]
} -result {{S0 {S1 S3 S4} S1 S3 S2 {S3 S5} S3 {S1 S2} S4 {S1 S3} S5 {}} {{S1 S3} {S2 S3}}}

test stages-2.2 {edfxtp_1 has two 2-cycles and the 4-cycle through the enable mux} -body {
    set stages [::epocharc::find_stages [fixture edfxtp_1]]
    set cycles [::epocharc::stage_cycles [::epocharc::stage_graph $stages]]
    list $cycles [lmap id [lindex $cycles 1] {
        foreach stage $stages {
            if {[dict get $stage id] eq $id} {
                break
            }
        }
        dict get $stage outputs
    }]
} -result {{{S1 S5} {S1 S5 S3 S6} {S3 S6}} {a_986_413# a_1150_159# a_1591_413# a_791_264#}}

cleanupTests
