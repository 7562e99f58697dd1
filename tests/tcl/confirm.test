package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set cell_name sky130_fd_sc_hd__dfrtp_1
set found [::epocharc::read_text [file join $repo tests cases stimuli $cell_name.arcs]]
read_kit sky130_fd_sc_hd -corner tt_025C_1v80
define_cell $cell_name -netlist [file join $repo netlists $cell_name.spice]
set ::epocharc::discovery($cell_name) $found
set kit $::epocharc::kit
set cell $::epocharc::cells($cell_name)
set scratch [::epocharc::build_path tests confirm]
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

# decks

test confirm-1.1 {a deck holds both transients and drives the pins from either stimulus} -body {
    set deck [::epocharc::confirm::write_deck $found $cell $kit [arc Q/CLK/rising_edge] $scratch]
    set text [::epocharc::read_text [dict get $deck path]]
    list [file tail [dict get $deck path]] [string index $text 0] \
        [regexp -all -line {^tran } $text] [regexp -all -line {^alterparam sel=0$} $text] \
        [regexp -all -line {^eclk_0_(case|opposite) } $text] [regexp -all -line {^x0 } $text]
} -result {Q_CLK_rising_edge.sp * 2 1 2 1}

test confirm-1.2 {setup and removal edges sit well inside the passing side, the removal opposite before the clock} -body {
    set result {}
    foreach id {D/CLK/setup_rising RESET_B/CLK/removal_rising} {
        set deck [::epocharc::confirm::write_deck $found $cell $kit [arc $id] $scratch]
        set params [dict get $deck params]
        foreach index {1 2} {
            foreach event [dict get [dict get $deck forms] $index events] {
                set time([dict get $event role]) [dict get $params [dict get $event time]]
            }
            lappend result [format %.3g [expr {($time(constrained) - $time(related)) * 1e9}]]
        }
    }
    set result
} -result {-2 -2 2 -2}

test confirm-1.3 {an arc without an opposite stimulus is refused} -body {
    set arc [arc Q/CLK/rising_edge]
    dict unset arc opposite
    ::epocharc::confirm::write_deck $found $cell $kit $arc $scratch
} -returnCodes error -result {confirm_arcs: arc Q/CLK/rising_edge has no opposite stimulus}

test confirm-1.4 {an arc with a garbled case stimulus is refused} -body {
    set arc [arc Q/CLK/rising_edge]
    dict set arc cases rise {{side {D 1 RESET_B 1} steps {{CLK 0 D 0}} events {{pin CLK edge rise role related}} output Q from 0 to 1}}
    ::epocharc::confirm::write_deck $found $cell $kit $arc $scratch
} -returnCodes error -match glob -result {Q/CLK/rising_edge case: the first step sets*}

set gate sky130_fd_sc_hd__inv_1
define_cell $gate -netlist [file join $repo netlists $gate.spice]
set gate_found [discover_arcs $gate]
set gate_arc [lindex [dict get $gate_found arcs] 0]

test confirm-1.5 {an inverter arc has a lone case, driven straight onto the pin} -body {
    set deck [::epocharc::confirm::write_deck $gate_found $::epocharc::cells($gate) $kit $gate_arc $scratch]
    set text [::epocharc::read_text [dict get $deck path]]
    list [dict get $deck names] [llength [dict get $deck data]] [regexp -all -line {^tran } $text] \
        [regexp -all -line {^alterparam} $text] [regexp -all -line {^va_0 a_0 0 PWL} $text] \
        [regexp -all -line {^ea_0_} $text]
} -result {case 1 1 0 1 0}

test confirm-1.6 {a lone case is refused where a side pin could block the arc} -body {
    set nand sky130_fd_sc_hd__nand2_1
    define_cell $nand -netlist [file join $repo netlists $nand.spice]
    set arc [lindex [dict get [discover_arcs $nand] arcs] 0]
    dict set arc opposite {}
    ::epocharc::confirm::write_deck {} $::epocharc::cells($nand) $kit $arc $scratch
} -returnCodes error -result {confirm_arcs: arc Y/A/combinational has no opposite stimulus}

# verdicts on written waveforms

proc judged {from to corners} {
    set stimulus [dict create output Q from $from to $to]
    set form [dict create events {{pin CLK edge rise role related time tev_1_1 ramp rmp_1_1}}]
    set wave [::epocharc::wave::synthetic v(q_0) $corners]
    set verdict [::epocharc::confirm::judge $wave v(q_0) $stimulus $form {tev_1_1 2e-9 rmp_1_1 1e-10} 10e-9 1.8]
    list [dict get $verdict pass] [dict get $verdict figures]
}

test confirm-2.1 {a case output that switches passes with its delay} -body {
    judged 0 1 {{0 0} {2.25e-9 0} {2.35e-9 1.8} {10e-9 1.8}}
} -result {1 {Q crosses 50% rising 0.3000 ns after the CLK rise edge, ends at 1.800 V}}

test confirm-2.2 {a case output that stays fails} -body {
    judged 0 1 {{0 0} {10e-9 0}}
} -result {0 {Q ends at 0.000 V}}

test confirm-2.3 {an opposite output that stays passes} -body {
    judged 0 0 {{0 0} {3e-9 0} {3.2e-9 0.15} {3.4e-9 0} {10e-9 0}}
} -result {1 {Q moves 0.150 V at most from its low rail}}

test confirm-2.4 {an opposite output that switches fails} -body {
    judged 0 0 {{0 0} {2.25e-9 0} {2.35e-9 1.8} {10e-9 1.8}}
} -result {0 {Q moves 1.800 V at most from its low rail}}

test confirm-2.9 {a switching output passes just inside its rail band and fails just past it} -body {
    list [judged 0 1 {{0 0} {2.25e-9 0} {2.35e-9 1.6202} {10e-9 1.6202}}] \
        [judged 0 1 {{0 0} {2.25e-9 0} {2.35e-9 1.6198} {10e-9 1.6198}}]
} -result {{1 {Q crosses 50% rising 0.3055 ns after the CLK rise edge, ends at 1.620 V}} {0 {Q crosses 50% rising 0.3056 ns after the CLK rise edge, ends at 1.620 V}}}

test confirm-2.10 {an output that just reaches 50% crosses it, and one just short does not} -body {
    set spec [dict create vdd 1.8 from 0 to 1 start 2e-9 end 9.9e-9 cause 2e-9 reference ""]
    lmap peak {0.9002 0.8998} {
        set wave [::epocharc::wave::synthetic v(q_0) [list {0 0} {2.25e-9 0} [list 2.35e-9 $peak] [list 10e-9 $peak]]]
        dict get [::epocharc::criteria::capture $wave v(q_0) $spec] reason
    }
} -result {{output ends at 0.9002 V, outside the high rail band} {output does not cross 50% towards the high rail}}

test confirm-2.11 {a held output passes just inside its rail band and fails just past it} -body {
    list [judged 0 0 {{0 0} {3e-9 0} {3.2e-9 0.1799} {3.4e-9 0} {10e-9 0}}] \
        [judged 0 0 {{0 0} {3e-9 0} {3.2e-9 0.1801} {3.4e-9 0} {10e-9 0}}]
} -result {{1 {Q moves 0.180 V at most from its low rail}} {0 {Q moves 0.180 V at most from its low rail}}}

# a pair of runs in which neither switches confirms nothing
proc pair_check {first second} {
    set nodes {v(q_0)}
    set corners {{0 0} {10e-9 0}}
    set data {}
    foreach name {case opposite} {
        set path [file join $::scratch pair_$name.txt]
        ::epocharc::wave::write_file $path [::epocharc::wave::synthetic v(q_0) $corners] $nodes
        lappend data $path
    }
    set form [dict create events {{pin CLK edge rise role related time tev_1_1 ramp rmp_1_1}}]
    set deck [dict create arc test nodes $nodes data $data output Q stop 10e-9 names {case opposite} \
        forms [dict create 1 $form 2 $form] params {tev_1_1 2e-9 rmp_1_1 1e-10} \
        stimuli [list [dict create output Q from 0 to $first] [dict create output Q from 0 to $second]]]
    set result [::epocharc::confirm::check $deck {ok 1} 1.8]
    list [dict get $result pass] [dict get $result reason]
}

test confirm-2.5 {two runs that both stay fail the confirmation} -body {
    pair_check 0 0
} -result {0 {neither run switches Q, so the pair shows no arc.}}

test confirm-2.6 {two runs that both should switch fail on the pair as well} -body {
    pair_check 1 1
} -match glob -result {0 {case: * both runs switch Q, so the pair shows no blocked state.}}

test confirm-2.7 {a run that should switch fails when its output stays, whichever run it is} -body {
    list [pair_check 1 0] [pair_check 0 1]
} -result {{0 {case: output does not cross 50% towards the high rail.}} {0 {opposite: output does not cross 50% towards the high rail.}}}

proc lone_check {to corners} {
    set nodes {v(y_0)}
    set path [file join $::scratch lone.txt]
    ::epocharc::wave::write_file $path [::epocharc::wave::synthetic v(y_0) $corners] $nodes
    set form [dict create events {{pin A edge fall role related time tev_1_1 ramp rmp_1_1}}]
    set deck [dict create arc test nodes $nodes data [list $path] output Y stop 10e-9 names {case} \
        forms [dict create 1 $form] params {tev_1_1 2e-9 rmp_1_1 1e-10} \
        stimuli [list [dict create output Y from 0 to $to]]]
    set result [::epocharc::confirm::check $deck {ok 1} 1.8]
    list [dict get $result pass] [dict get $result reason] [dict get $result opposite]
}

test confirm-2.8 {a lone case passes when its output switches and fails when it stays} -body {
    list [lone_check 1 {{0 0} {2.25e-9 0} {2.35e-9 1.8} {10e-9 1.8}}] [lone_check 1 {{0 0} {10e-9 0}}] \
        [lone_check 0 {{0 0} {10e-9 0}}]
} -result {{1 {} {}} {0 {case: output does not cross 50% towards the high rail.} {}} {0 {the case does not switch Y, so it shows no arc.} {}}}

# runs

test confirm-3.1 {a deck that ngspice cannot run is a failed confirmation naming the deck} -body {
    set path [file join $scratch garbled.sp]
    ::epocharc::write_text $path "* garbled\nx1 a b no_such_cell\n.control\ntran 1p 1n\nwrdata garbled.txt v(a)\nquit\n.endc\n.end\n"
    set run [::epocharc::confirm::run_deck $path [list [file join $scratch garbled.txt]]]
    list [dict get $run ok] [string match "*$path*" [dict get $run error]]
} -result {0 1}

test confirm-3.2 {every dfrtp_1 arc is confirmed, and a wrong opposite fails} -body {
    set planted $found
    set arcs [dict get $planted arcs]
    set rising [lindex $arcs 0]
    set opposite [lindex [dict get $rising cases rise] 0]
    dict set opposite to 0
    dict set rising opposite $opposite
    lset arcs 0 $rising
    dict set planted arcs $arcs
    set ::epocharc::discovery($cell_name) $planted
    set result [confirm_arcs -jobs 2 $cell_name]
    set report [::epocharc::read_text [dict get $result report]]
    list [dict get $result passed] [dict get $result failed] \
        [dict get $result arcs Q/CLK/rising_edge pass] \
        [string match "*Q/CLK/rising_edge FAIL: opposite: output leaves the low rail band*" $report] \
        [file exists [::epocharc::build_path confirm $cell_name Q_CLK_rising_edge.sp]]
} -cleanup {
    set ::epocharc::discovery($cell_name) $found
} -result {7 1 0 1 1}

# refusals: a cell is refused only when no arc of it is confirmed
proc refusal {arcs} {
    set ::epocharc::discovery($::cell_name) [dict replace $::found arcs $arcs]
    set status [catch {confirm_arcs -jobs 1 $::cell_name} message options]
    set confirmed $::epocharc::confirmations($::cell_name)
    list $status [expr {$status ? [dict get $options -errorcode] : ""}] \
        [dict get $confirmed passed] [dict get $confirmed failed] $message
}

test confirm-4.1 {a cell whose one arc fails its confirmation is refused} -body {
    set clear [arc Q/RESET_B/clear]
    set opposite [lindex [dict get $clear cases fall] 0]
    dict set opposite to 1
    dict set clear opposite $opposite
    refusal [list $clear]
} -cleanup {
    set ::epocharc::discovery($cell_name) $found
} -match glob -result {1 {EPOCHARC REFUSE} 0 1 {confirm_arcs: sky130_fd_sc_hd__dfrtp_1: all 1 arcs failed their confirmation, Q/RESET_B/clear first: opposite: output leaves the high rail band*}}

test confirm-4.2 {a cell none of whose arcs gets a deck is refused without a run, and one with an arc confirmed beside it is not} -body {
    set rising [arc Q/CLK/rising_edge]
    dict unset rising opposite
    set clear [arc Q/RESET_B/clear]
    set empty [dict replace $clear cases {}]
    list [lrange [refusal [list $rising $empty]] 0 3] [lrange [refusal [list $rising $clear]] 0 3]
} -cleanup {
    set ::epocharc::discovery($cell_name) $found
} -result {{1 {EPOCHARC REFUSE} 0 2} {0 {} 1 1}}

# The confirmation figure is a second simulation of the clear arc: its delay
# at 0.1 ns and 5 fF must match the committed sample's table there.
proc sample_table {pin related timing_type table} {
    set path [file join $::repo liberty hd_sample__tt_025C_1v80.lib]
    set library [::epocharc::libread::read_library $path]
    set cell [::epocharc::libread::group $library cell $::cell_name]
    foreach timing [::epocharc::libread::groups [::epocharc::libread::group $cell pin $pin] timing] {
        if {[::epocharc::libread::attribute $timing related_pin] eq $related &&
                [::epocharc::libread::attribute $timing timing_type] eq $timing_type} {
            set group [::epocharc::libread::group $timing $table]
            set grid [::epocharc::libread::table $group]
            set template [::epocharc::libread::group $library lu_table_template [::epocharc::libread::name $group]]
            foreach axis {index_1 index_2} {
                if {![llength [dict get $grid $axis]]} {
                    dict set grid $axis [::epocharc::libread::numbers \
                        [join [::epocharc::libread::attribute $template $axis]] $axis]
                }
            }
            return $grid
        }
    }
    error "the sample has no $pin $related $timing_type timing"
}

test confirm-3.3 {the clear arc's confirmation delay agrees with the sample table within 5%} -body {
    set ::epocharc::discovery($cell_name) [dict replace $found arcs [list [arc Q/RESET_B/clear]]]
    set result [confirm_arcs -jobs 1 $cell_name]
    set figures [dict get $result arcs Q/RESET_B/clear case]
    if {![regexp {crosses 50% falling ([0-9.]+) ns after} $figures -> confirmed]} {
        error "no delay in '$figures'"
    }
    set grid [sample_table Q RESET_B clear cell_fall]
    set table [::epocharc::interp::bilinear [dict get $grid index_1] [dict get $grid index_2] \
        [dict get $grid values] $::epocharc::confirm::slew $::epocharc::confirm::load]
    set error [expr {abs($confirmed - $table) / $table}]
    list [dict get $result passed] [expr {$error <= 0.05 ? "within" : "off by [format %.1f [expr {100 * $error}]]%"}]
} -cleanup {
    set ::epocharc::discovery($cell_name) $found
} -result {1 within}

cleanupTests
