package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set scratch [::epocharc::build_path tests corner]
file delete -force $scratch
file mkdir $scratch

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1e-12, abs($expected))}
}

proc message_of {script} {
    catch {uplevel 1 $script} message
    return $message
}

# cells as discovered
read_kit sky130_fd_sc_hd -corner tt_025C_1v80
set buf sky130_fd_sc_hd__buf_1
set flop sky130_fd_sc_hd__dfrtp_1
foreach cell [list $buf $flop] {
    define_cell -netlist [file join $repo netlists $cell.spice] $cell
    discover_arcs $cell
}
set arc_id X/A/combinational
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt

proc arc_of {cell arc_id} {
    foreach arc [dict get $::epocharc::discovery($cell) arcs] {
        if {[dict get $arc id] eq $arc_id} {
            return $arc
        }
    }
    error "$cell has no arc $arc_id"
}

proc view_of {cell arc_id edge} {
    set model [::epocharc::switch_model [::epocharc::require_cell test $cell]]
    set stimulus [lindex [dict get [arc_of $cell $arc_id] cases $edge] 0]
    ::epocharc::corner::stimulus_view $model $stimulus
}

proc stages_of {cell} {
    dict get $::epocharc::discovery($cell) stages
}

# fits of buf_1's two widths, alpha_T in V/K
set fits [dict create \
    $nfet [dict create 0.52 [dict create parameters {k0 2.2e-4 km -0.61 vt0 0.776 alpha_t -0.545e-3 alpha 1.129}]] \
    $pfet [dict create 0.79 [dict create parameters {k0 1.16e-4 km -0.488 vt0 0.85 alpha_t -1.8e-3 alpha 1.474}]]]

proc context_of {cell arc_id edge fits} {
    set record [::epocharc::require_cell test $cell]
    set found $::epocharc::discovery($cell)
    dict create model [::epocharc::switch_model $record] record $record stages [dict get $found stages] \
        loops [dict get $found loops] fits $fits vdd 1.8 view [view_of $cell $arc_id $edge] \
        label "$arc_id $edge test" memo test
}

# 25 C tables of buf_1
set slews {0.01 0.6 1.5}
set loads {0.0005 0.005 0.05}
set sides {{{} {} {}} {{} {} {}} {{} {} {}}}

# At 0.6 ns the limit is 0.15 ns, so 0.1499 is run directly and 0.1501 is
# predicted.
set values(cell_rise) {{0.0600 0.0900 0.3800} {0.1499 0.1501 0.4500} {0.3200 0.4100 0.6800}}
set values(cell_fall) {{0.0500 0.0800 0.3300} {0.1100 0.1600 0.4000} {0.2000 0.2900 0.5400}}
set values(rise_transition) {{0.030 0.070 0.550} {0.040 0.080 0.560} {0.050 0.090 0.570}}
set values(fall_transition) {{0.020 0.050 0.400} {0.030 0.060 0.410} {0.045 0.075 0.420}}

proc crossings_of {values share} {
    lmap row $values {
        lmap value $row {dict create a_27_47# [format %.6g [expr {$value * $share}]]}
    }
}

proc table_of {values {crossings ""}} {
    set table [dict create index_1 $::slews index_2 $::loads values $values side $::sides]
    if {$crossings ne ""} {
        dict set table crossings $crossings
    }
    return $table
}

# every entry of a calibration table gets its own factor
proc calibration_values {values factor step} {
    set count 0
    lmap row $values {
        lmap value $row {format %.6g [expr {$value * ($factor + $step * [incr count])}]}
    }
}

proc cell_tables {corner arcs} {
    dict create cell $::buf corner $corner arcs $arcs pins {} omitted {}
}

proc load_tables {} {
    global buf arc_id values
    array unset ::epocharc::tables *,$buf
    set ::epocharc::tables(tt_025C_1v80,$buf) [cell_tables tt_025C_1v80 [dict create $arc_id [dict create \
        cell_rise [table_of $values(cell_rise) [crossings_of $values(cell_rise) 0.4]] \
        rise_transition [table_of $values(rise_transition)] \
        cell_fall [table_of $values(cell_fall) [crossings_of $values(cell_fall) 0.42]] \
        fall_transition [table_of $values(fall_transition)]]]]
    foreach {corner factor} {tt_n40C_1v80 0.92 tt_085C_1v80 1.07} {
        set tables [dict create]
        foreach name {cell_rise rise_transition cell_fall fall_transition} step {0.001 0.002 -0.001 0.0015} {
            dict set tables $name [table_of [calibration_values $values($name) $factor $step]]
        }
        set ::epocharc::tables($corner,$buf) [cell_tables $corner [dict create $arc_id $tables]]
    }
}

proc scaled_buf {{celsius 125.0} {fits ""}} {
    if {$fits eq ""} {
        set fits $::fits
    }
    ::epocharc::corner::scale_cell $::buf tt_025C_1v80 {tt_n40C_1v80 tt_085C_1v80} $celsius $fits 1.8
}

proc fresh {} {
    array unset ::epocharc::corner::memo
    load_tables
}

proc source_table {name} {
    dict get $::epocharc::tables(tt_025C_1v80,$::buf) arcs $::arc_id $name
}

# corner names

test corner-name-1.1 {the direct corner of a scaled corner drops the suffix} -body {
    list [::epocharc::corner::direct_name tt_125C_1v80_scaled] [::epocharc::corner::direct_name tt_n40C_1v80_scaled]
} -result {tt_125C_1v80 tt_n40C_1v80}

test corner-name-1.2 {a corner without suffix is no scaled corner} -body {
    ::epocharc::corner::direct_name tt_125C_1v80
} -returnCodes error -result {tt_125C_1v80 is not a scaled corner (expected a suffix such as _scaled)}

test corner-name-1.3 {a garbled corner name fails} -body {
    ::epocharc::corner::direct_name nokit_125C_scaled
} -returnCodes error -match glob -result {bad corner name 'nokit_125C_scaled'*}

test corner-name-1.4 {temperatures of scaled and shipped corners} -body {
    list [::epocharc::corner::corner_temperature tt_125C_1v80_scaled] \
        [::epocharc::corner::corner_temperature tt_n40C_1v80] [::epocharc::corner::corner_temperature tt_000C_1v80_scaled]
} -result {125.0 -40.0 0.0}

test corner-name-1.5 {a garbled corner has no temperature} -body {
    ::epocharc::corner::corner_temperature tt_125_1v80
} -returnCodes error -match glob -result {bad corner name 'tt_125_1v80'*}

# discovery of buf_1

test corner-view-1.1 {buf_1 has one combinational arc in two stages, with no side pins} -body {
    set found $::epocharc::discovery($buf)
    set arc [arc_of $buf $arc_id]
    list [lmap arc [dict get $found arcs] {dict get $arc id}] \
        [lmap stage [dict get $found stages] {list [dict get $stage id] [dict get $stage gate_inputs] [dict get $stage outputs]}] \
        [lmap edge {rise fall} {::epocharc::char::side_label [dict get [lindex [dict get $arc cases $edge] 0] side]}] \
        [dict get $found loops]
} -result {X/A/combinational {{S0 A a_27_47#} {S1 a_27_47# X}} {{} {}} {}}

test corner-view-1.2 {the view of a rising input: levels after it and the moving node} -body {
    set view [view_of $buf $arc_id rise]
    list [dict get $view related] [dict get $view output] [dict get $view to] [dict get $view moving] \
        [dict get $view after A] [dict get $view after a_27_47#] [dict get $view after X]
} -result {{A rise} X 1 {a_27_47# 0} 1 0 1}

test corner-view-1.3 {the view of a falling input} -body {
    set view [view_of $buf $arc_id fall]
    list [dict get $view related] [dict get $view to] [dict get $view moving] [dict get $view after X]
} -result {{A fall} 0 {a_27_47# 1} 0}

test corner-view-1.4 {a stimulus without a related event fails} -body {
    set model [::epocharc::switch_model [::epocharc::require_cell test $buf]]
    ::epocharc::corner::stimulus_view $model {side {} steps {{A 0}} events {{pin A edge rise role constrained}}
        output X from 0 to 1}
} -returnCodes error -result {the stimulus has no related event}

# stage chains

test corner-chain-1.1 {buf_1 rise: two stages whose shares add up to the delay} -body {
    set chain [::epocharc::corner::stage_chain [stages_of $buf] [view_of $buf $arc_id rise] {a_27_47# 0.036} 0.09]
    set total 0.0
    foreach link $chain {
        set total [expr {$total + [dict get $link share]}]
    }
    list [lmap link $chain {list [dict get $link node] [dict get $link edge] [dict get $link stage]}] \
        [near [dict get [lindex $chain 0] share] 0.036] [near [dict get [lindex $chain 1] share] 0.054] [near $total 0.09]
} -result {{{a_27_47# fall S0} {X rise S1}} 1 1 1}

test corner-chain-1.2 {buf_1 fall: the inner node rises} -body {
    set chain [::epocharc::corner::stage_chain [stages_of $buf] [view_of $buf $arc_id fall] {a_27_47# 0.0336} 0.08]
    list [lmap link $chain {list [dict get $link node] [dict get $link edge]}] \
        [near [dict get [lindex $chain 1] share] 0.0464]
} -result {{{a_27_47# rise} {X fall}} 1}

test corner-chain-1.3 {a slow ramp moves the inner node before the input's own crossing} -body {
    set chain [::epocharc::corner::stage_chain [stages_of $buf] [view_of $buf $arc_id rise] {a_27_47# -0.05} 0.3]
    list [llength $chain] [near [dict get [lindex $chain 0] share] -0.05] [near [dict get [lindex $chain 1] share] 0.35]
} -result {2 1 1}

set flop_crossings {a_27_47# 0.0416634 a_193_47# 0.136484 a_1108_47# 0.149277 a_1283_21# 0.24524
    a_1270_413# 0.271221 a_651_413# 0.77621}

test corner-chain-2.1 {dfrtp_1 clock to Q rise at 0.01 ns and 0.5 fF} -body {
    set chain [::epocharc::corner::stage_chain [stages_of $flop] [view_of $flop Q/CLK/rising_edge rise] \
        $flop_crossings 0.299873]
    set total 0.0
    foreach link $chain {
        set total [expr {$total + [dict get $link share]}]
    }
    list [lmap link $chain {list [dict get $link node] [dict get $link edge] [dict get $link stage]}] \
        [near [dict get [lindex $chain 2] share] 0.012793] [near $total 0.299873]
} -result {{{a_27_47# fall S0} {a_193_47# rise S4} {a_1108_47# rise S3} {a_1283_21# fall S2} {Q rise S5}} 1 1}

test corner-chain-2.2 {the later of two gate inputs is taken, in the other order too} -body {
    set swapped [dict merge $flop_crossings {a_27_47# 0.136484 a_193_47# 0.0416634}]
    set chain [::epocharc::corner::stage_chain [stages_of $flop] [view_of $flop Q/CLK/rising_edge rise] \
        $swapped 0.299873]
    lmap link $chain {dict get $link node}
} -result {a_27_47# a_1108_47# a_1283_21# Q}

test corner-chain-3.1 {a missing crossing of the stage input fails} -body {
    ::epocharc::corner::stage_chain [stages_of $buf] [view_of $buf $arc_id rise] {} 0.09
} -returnCodes error -result {no gate input of the stage of X crossed before it}

test corner-chain-3.2 {a gate input crossing just before the output is taken} -body {
    set chain [::epocharc::corner::stage_chain [stages_of $buf] [view_of $buf $arc_id rise] {a_27_47# 0.0899} 0.09]
    near [dict get [lindex $chain 1] share] 0.0001
} -result 1

test corner-chain-3.3 {a gate input crossing just after the output fails} -body {
    ::epocharc::corner::stage_chain [stages_of $buf] [view_of $buf $arc_id rise] {a_27_47# 0.0901} 0.09
} -returnCodes error -result {no gate input of the stage of X crossed before it}

test corner-chain-3.4 {a missing crossing inside dfrtp_1 fails} -body {
    ::epocharc::corner::stage_chain [stages_of $flop] [view_of $flop Q/CLK/rising_edge rise] \
        [dict remove $flop_crossings a_1283_21#] 0.299873
} -returnCodes error -result {no gate input of the stage of Q crossed before it}

# stage factors and terms

test corner-terms-1.1 {each stage takes the factor of its own conducting device, by either drive} -setup {
    array unset ::epocharc::corner::memo
} -body {
    set context [context_of $buf $arc_id rise $fits]
    set chain [::epocharc::corner::stage_chain [stages_of $buf] [dict get $context view] {a_27_47# 0.036} 0.09]
    set result {}
    foreach drive {fitted matched} {
        set first [::epocharc::corner::stage_factor $context [lindex $chain 0] 125.0 $drive]
        set last [::epocharc::corner::stage_factor $context [lindex $chain 1] 125.0 $drive]
        lappend result [near $first [::epocharc::scale::stage_factor [list [list $nfet 0.52]] fall $fits 1.8 125.0 $drive]] \
            [near $last [::epocharc::scale::stage_factor [list [list $pfet 0.79]] rise $fits 1.8 125.0 $drive]] \
            [expr {$first != $last}]
    }
    lappend result [expr {[::epocharc::corner::stage_factor $context [lindex $chain 0] 125.0 fitted]
        != [::epocharc::corner::stage_factor $context [lindex $chain 0] 125.0 matched]}]
} -result {1 1 1 1 1 1 1}

test corner-terms-1.2 {the slew terms are the ramp shift and the last stage over the whole slew} -setup {
    array unset ::epocharc::corner::memo
} -body {
    set context [context_of $buf $arc_id fall $fits]
    set chain [::epocharc::corner::stage_chain [stages_of $buf] [dict get $context view] {a_27_47# 0.0336} 0.08]
    set result {}
    foreach drive {fitted matched} {
        lassign [::epocharc::corner::terms $context $chain 0.6 0.06 slew -40.0 $drive] ramp stage
        lappend result [near $ramp [::epocharc::scale::ramp_shift fall [list [list $nfet 0.52]] [list [list $pfet 0.79]] $fits 1.8 0.6 -40.0]] \
            [near $stage [expr {0.06 * ([::epocharc::scale::stage_factor [list [list $nfet 0.52]] fall $fits 1.8 -40.0 $drive] - 1.0)}]]
    }
    set result
} -result {1 1 1 1}

# scaling buf_1

proc hand_delay {edge slew delay crossing celsius} {
    global nfet pfet fits
    set n [list [list $nfet 0.52]]
    set p [list [list $pfet 0.79]]
    if {$edge eq "rise"} {
        set inner [::epocharc::scale::stage_factor $n fall $fits 1.8 $celsius matched]
        set outer [::epocharc::scale::stage_factor $p rise $fits 1.8 $celsius matched]
    } else {
        set inner [::epocharc::scale::stage_factor $p rise $fits 1.8 $celsius matched]
        set outer [::epocharc::scale::stage_factor $n fall $fits 1.8 $celsius matched]
    }
    set ramp [::epocharc::scale::ramp_shift $edge $n $p $fits 1.8 $slew $celsius]
    expr {$delay + $ramp + $crossing * ($inner - 1.0) + ($delay - $crossing) * ($outer - 1.0)}
}

proc hand_slew {edge slew celsius} {
    global nfet pfet fits
    if {$edge eq "rise"} {
        set outer [::epocharc::scale::stage_factor [list [list $pfet 0.79]] rise $fits 1.8 $celsius matched]
    } else {
        set outer [::epocharc::scale::stage_factor [list [list $nfet 0.52]] fall $fits 1.8 $celsius matched]
    }
    expr {$slew + $slew * ($outer - 1.0)}
}

# entries that differ from the hand sum by more than the six digits written
proc fits_only_misses {data edge} {
    set misses {}
    set delays [source_table cell_$edge]
    set transitions [source_table ${edge}_transition]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set slew [lindex $::slews $i]
            set delay [lindex [dict get $delays values] $i $j]
            set crossing [dict get [lindex [dict get $delays crossings] $i $j] a_27_47#]
            set expected [hand_delay $edge $slew $delay $crossing 125.0]
            set written [lindex [dict get $data $::arc_id cell_$edge fits_only] $i $j]
            if {![near $written $expected 6e-6]} {
                lappend misses [list cell_$edge $i $j $written $expected]
            }
            set expected [hand_slew $edge [lindex [dict get $transitions values] $i $j] 125.0]
            set written [lindex [dict get $data $::arc_id ${edge}_transition fits_only] $i $j]
            if {![near $written $expected 6e-6]} {
                lappend misses [list ${edge}_transition $i $j $written $expected]
            }
        }
    }
    return $misses
}

test corner-scale-1.1 {fits-only rise delays and slews match the hand sum at 125 C} -setup {
    fresh
} -body {
    lassign [scaled_buf] data
    fits_only_misses $data rise
} -result {}

test corner-scale-1.2 {fits-only fall delays and slews match the hand sum at 125 C} -setup {
    fresh
} -body {
    lassign [scaled_buf] data
    fits_only_misses $data fall
} -result {}

test corner-scale-1.3 {the fits-only delay at one entry, written out} -setup {
    fresh
} -body {
    lassign [scaled_buf] data
    set n [list [list $nfet 0.52]]
    set p [list [list $pfet 0.79]]
    set ramp [::epocharc::scale::ramp_shift rise $n $p $fits 1.8 0.6 125.0]
    set inner [::epocharc::scale::stage_factor $n fall $fits 1.8 125.0 matched]
    set outer [::epocharc::scale::stage_factor $p rise $fits 1.8 125.0 matched]
    set expected [expr {0.45 + $ramp + 0.18 * ($inner - 1.0) + 0.27 * ($outer - 1.0)}]
    list [near [lindex [dict get $data $arc_id cell_rise fits_only] 1 2] $expected 6e-6] \
        [expr {abs($expected - 0.45) > 0.001}]
} -result {1 1}

# Misses of the calibrated form: at each calibration corner its weights
# applied to the terms there must give the table back, and at 125 C the
# written value.
proc calibrated_misses {data celsius} {
    global buf arc_id fits
    set misses {}
    foreach edge {rise fall} {
        set context [context_of $buf $arc_id $edge $fits]
        set delays [source_table cell_$edge]
        foreach name [list cell_$edge ${edge}_transition] kind {delay slew} {
            set source [source_table $name]
            for {set i 0} {$i < 3} {incr i} {
                for {set j 0} {$j < 3} {incr j} {
                    set slew [lindex $::slews $i]
                    set chain [::epocharc::corner::stage_chain [stages_of $buf] [dict get $context view] \
                        [lindex [dict get $delays crossings] $i $j] [lindex [dict get $delays values] $i $j]]
                    set value [lindex [dict get $source values] $i $j]
                    set weights [lindex [dict get $data $arc_id $name weights] $i $j]
                    foreach corner {tt_n40C_1v80 tt_085C_1v80 {}} temperature [list -40.0 85.0 $celsius] {
                        lassign [::epocharc::corner::terms $context $chain $slew $value $kind $temperature fitted] ramp stage
                        set predicted [expr {$value + [dict get $weights a] * $ramp + [dict get $weights b] * $stage}]
                        if {$corner eq ""} {
                            set target [lindex [dict get $data $arc_id $name calibrated] $i $j]
                            set tolerance 6e-6
                        } else {
                            set target [lindex [dict get $::epocharc::tables($corner,$buf) arcs $arc_id $name values] $i $j]
                            set tolerance 1e-9
                        }
                        if {![near $predicted $target $tolerance]} {
                            lappend misses [list $name $i $j $temperature $predicted $target]
                        }
                    }
                }
            }
        }
    }
    return $misses
}

test corner-scale-2.1 {the calibrated form gives back both calibration tables at every entry} -setup {
    fresh
} -body {
    lassign [scaled_buf] data
    calibrated_misses $data 125.0
} -result {}

test corner-scale-2.2 {the calibrated form at 50 C as well} -setup {
    fresh
} -body {
    lassign [scaled_buf 50.0] data
    calibrated_misses $data 50.0
} -result {}

test corner-scale-2.3 {every table keeps the source grid and sides} -setup {
    fresh
} -body {
    lassign [scaled_buf] data
    lsort -unique [lmap name {cell_rise rise_transition cell_fall fall_transition} {
        list [dict get $data $arc_id $name index_1] [dict get $data $arc_id $name index_2] \
            [expr {[dict get $data $arc_id $name side] eq $sides}]
    }]
} -result {{{0.01 0.6 1.5} {0.0005 0.005 0.05} 1}}

test corner-scale-3.1 {entries just under 15% of the ramp are direct, just over are predicted} -setup {
    fresh
} -body {
    lassign [scaled_buf] data direct
    list [dict get $data $arc_id cell_rise direct] [dict get $data $arc_id rise_transition direct] \
        [dict get $data $arc_id cell_fall direct] $direct
} -result {{{0 0 0} {1 0 0} {1 0 0}} {{0 0 0} {1 0 0} {1 0 0}} {{0 0 0} {1 0 0} {1 1 0}} {X/A/combinational {rise {{0.6 0.0005} {1.5 0.0005}} fall {{0.6 0.0005} {1.5 0.0005} {1.5 0.005}}}}}

test corner-scale-3.2 {a direct entry still carries both predictions} -setup {
    fresh
} -body {
    lassign [scaled_buf] data
    lmap form {calibrated fits_only} {::epocharc::is_number [lindex [dict get $data $arc_id cell_rise $form] 1 0]}
} -result {1 1}

test corner-scale-4.1 {a calibration table missing fails naming the cell, corner, arc and table} -setup {
    fresh
    dict unset ::epocharc::tables(tt_085C_1v80,$buf) arcs $arc_id cell_fall
} -body {
    scaled_buf
} -returnCodes error -result {sky130_fd_sc_hd__buf_1 at tt_085C_1v80 has no cell_fall for X/A/combinational}

test corner-scale-4.2 {a calibration corner without tables fails naming the cell and corner} -setup {
    fresh
    unset ::epocharc::tables(tt_n40C_1v80,$buf)
} -body {
    scaled_buf
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__buf_1 has no tables at tt_n40C_1v80}

test corner-scale-4.3 {a garbled calibration value fails naming the entry} -setup {
    fresh
    set values_n40 [dict get $::epocharc::tables(tt_n40C_1v80,$buf) arcs $arc_id rise_transition values]
    lset values_n40 1 2 0.52x
    dict set ::epocharc::tables(tt_n40C_1v80,$buf) arcs $arc_id rise_transition values $values_n40
} -body {
    scaled_buf
} -returnCodes error -result {sky130_fd_sc_hd__buf_1 at tt_n40C_1v80: X/A/combinational rise_transition holds '0.52x' at row 1, column 2}

test corner-scale-4.4 {a garbled 25 C delay fails naming the entry} -setup {
    fresh
    set values_25 [dict get $::epocharc::tables(tt_025C_1v80,$buf) arcs $arc_id cell_fall values]
    lset values_25 2 0 nan
    dict set ::epocharc::tables(tt_025C_1v80,$buf) arcs $arc_id cell_fall values $values_25
} -body {
    scaled_buf
} -returnCodes error -result {sky130_fd_sc_hd__buf_1 at tt_025C_1v80: X/A/combinational cell_fall holds 'nan' at row 2, column 0}

test corner-scale-4.5 {crossings missing at one entry fail naming the cell, arc and entry} -setup {
    fresh
    set crossings [dict get $::epocharc::tables(tt_025C_1v80,$buf) arcs $arc_id cell_rise crossings]
    lset crossings 2 1 {}
    dict set ::epocharc::tables(tt_025C_1v80,$buf) arcs $arc_id cell_rise crossings $crossings
} -body {
    scaled_buf
} -returnCodes error -result {sky130_fd_sc_hd__buf_1 X/A/combinational rise at 1.5 ns, 0.005 pF: no gate input of the stage of X crossed before it}

test corner-scale-4.6 {a garbled crossing fails naming the entry} -setup {
    fresh
    set crossings [dict get $::epocharc::tables(tt_025C_1v80,$buf) arcs $arc_id cell_fall crossings]
    lset crossings 0 1 {a_27_47# 0.0336x}
    dict set ::epocharc::tables(tt_025C_1v80,$buf) arcs $arc_id cell_fall crossings $crossings
} -body {
    scaled_buf
} -returnCodes error -match glob -result {sky130_fd_sc_hd__buf_1 X/A/combinational fall at 0.01 ns, 0.005 pF: *}

test corner-scale-4.7 {a delay table without crossings fails naming the cell and arc} -setup {
    fresh
    dict unset ::epocharc::tables(tt_025C_1v80,$buf) arcs $arc_id cell_fall crossings
} -body {
    scaled_buf
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__buf_1*X/A/combinational*}

test corner-scale-5.1 {a scale after the fits change uses the new fits} -setup {
    fresh
} -body {
    lassign [scaled_buf] before
    set changed [dict replace $fits $pfet [dict create 0.79 [dict create parameters \
        {k0 1.16e-4 km -0.488 vt0 0.85 alpha_t -1.2e-3 alpha 1.474}]]]
    lassign [scaled_buf 125.0 $changed] after
    array unset ::epocharc::corner::memo
    lassign [scaled_buf 125.0 $changed] clean
    list [expr {[lindex [dict get $after $arc_id cell_rise fits_only] 0 0] eq [lindex [dict get $clean $arc_id cell_rise fits_only] 0 0]}] \
        [expr {[lindex [dict get $before $arc_id cell_rise fits_only] 0 0] ne [lindex [dict get $clean $arc_id cell_rise fits_only] 0 0]}]
} -result {1 1}

# direct entries in the written tables

proc direct_data {name} {
    dict create name $name index_1 {0.01 1.5} index_2 {0.0005 0.05} direct {{0 0} {1 0}} side {{{} {}} {{} {}}} \
        calibrated {{0.021 0.105} {0.31 0.52}} fits_only {{0.022 0.104} {0.33 0.51}}
}

set direct_runs [dict create X/A/combinational [dict create \
    rise [dict create [::epocharc::char::key 1.5 0.0005] {0.2987654 0.0456789 {a_27_47# 0.1}}]]]

test corner-form-1.1 {both forms take the direct run in place of their prediction} -body {
    lmap form {calibrated fits_only} {
        list [dict get [::epocharc::corner::form_table [direct_data cell_rise] $form $direct_runs $arc_id rise] values] \
            [dict get [::epocharc::corner::form_table [direct_data rise_transition] $form $direct_runs $arc_id rise] values]
    }
} -result {{{{0.021 0.105} {0.298765 0.52}} {{0.021 0.105} {0.0456789 0.52}}} {{{0.022 0.104} {0.298765 0.51}} {{0.022 0.104} {0.0456789 0.51}}}}

test corner-form-1.2 {the written table keeps the grid and sides} -body {
    dict remove [::epocharc::corner::form_table [direct_data cell_rise] calibrated $direct_runs $arc_id rise] values
} -result {index_1 {0.01 1.5} index_2 {0.0005 0.05} side {{{} {}} {{} {}}}}

test corner-form-1.3 {a direct entry without its run fails} -body {
    ::epocharc::corner::form_table [direct_data cell_fall] calibrated $direct_runs $arc_id fall
} -returnCodes error -result {X/A/combinational fall has no direct run at 1.5 ns, 0.0005 pF}

test corner-form-1.4 {a table without direct entries needs no runs} -body {
    set data [dict replace [direct_data cell_fall] direct {{0 0} {0 0}}]
    dict get [::epocharc::corner::form_table $data fits_only {} $arc_id fall] values
} -result {{0.022 0.104} {0.33 0.51}}

test corner-form-2.1 {direct points on and off the grid} -body {
    set data [direct_data cell_rise]
    lmap point {{1.5 0.0005} {1.5 5e-4} {0.01 0.0005} {1.5 0.05} {0.755 0.0005} {1.5 0.02525} {2.0 0.0005}} {
        ::epocharc::judge::is_direct_point $data $point
    }
} -result {1 1 0 0 0 0 0}

# judging errors

set judged_arc [dict create id X/A/combinational timing_type combinational]

# calibrated values are bilinear in both axes, so each judged point has an
# exact prediction
proc judged_names {} {
    set names [dict create]
    foreach name {cell_rise rise_transition} calibrated {{{0.02 0.10} {0.30 0.50}} {{0.03 0.40} {0.05 0.42}}} \
            fits_only {{{0.021 0.104} {0.31 0.52}} {{0.031 0.41} {0.05 0.43}}} {
        set data [dict create index_1 {0.01 1.5} index_2 {0.0005 0.05} direct {{0 0} {1 0}} side {{{} {}} {{} {}}}]
        foreach form {calibrated fits_only} {
            dict set data tables $form [dict create index_1 {0.01 1.5} index_2 {0.0005 0.05} values [set $form]]
        }
        dict set names $name $data
    }
    return $names
}

# runs that match the calibrated form, with the given points replaced
proc judged_runs {{changes {}}} {
    set names [judged_names]
    set runs [dict create]
    foreach point [::epocharc::judge::judging_points {0.01 1.5} {0.0005 0.05}] {
        set key [::epocharc::char::key {*}$point]
        set figures {}
        foreach name {cell_rise rise_transition} {
            set table [dict get $names $name tables calibrated]
            lappend figures [::epocharc::interp::bilinear [dict get $table index_1] [dict get $table index_2] \
                [dict get $table values] {*}$point]
        }
        dict set runs X/A/combinational rise $key $figures
    }
    dict for {point figures} $changes {
        dict set runs X/A/combinational rise [::epocharc::char::key {*}$point] $figures
    }
    return $runs
}

proc point_of {error} {
    list [dict get $error slew] [dict get $error load]
}

test corner-errors-1.1 {direct points are counted apart from the predicted ones} -body {
    set result [::epocharc::judge::arc_errors $buf $judged_arc [judged_names] [judged_runs] calibrated]
    list [llength [dict get $result predicted]] [llength [dict get $result direct]] \
        [lsort -unique [lmap error [dict get $result direct] {point_of $error}]] [dict get $result pass] \
        [lsort -unique [lmap error [dict get $result predicted] {dict get $error class}]]
} -result {14 2 {{1.5 0.0005}} 1 {combinational/rise/delay combinational/rise/slew}}

test corner-errors-1.2 {a point just inside 5% passes} -body {
    set runs [judged_runs {{0.01 0.05} {0.0953 0.40}}]
    dict get [::epocharc::judge::arc_errors $buf $judged_arc [judged_names] $runs calibrated] pass
} -result 1

test corner-errors-1.3 {a point just past 5% fails} -body {
    set runs [judged_runs {{0.01 0.05} {0.0952 0.40}}]
    set result [::epocharc::judge::arc_errors $buf $judged_arc [judged_names] $runs calibrated]
    list [dict get $result pass] [point_of [dict get $result worst]] [dict get $result worst table]
} -result {0 {0.01 0.05} cell_rise}

test corner-errors-1.4 {a point just inside 2 ps passes and just past fails} -body {
    lmap measured {0.0181 0.0179} {
        set runs [judged_runs [list {0.01 0.0005} [list $measured 0.03]]]
        dict get [::epocharc::judge::arc_errors $buf $judged_arc [judged_names] $runs calibrated] pass
    }
} -result {1 0}

test corner-errors-1.5 {a slew is judged against its own figure} -body {
    set runs [judged_runs {{0.755 0.05} {0.30 0.39}}]
    set result [::epocharc::judge::arc_errors $buf $judged_arc [judged_names] $runs calibrated]
    set worst [dict get $result worst]
    list [dict get $result pass] [dict get $worst table] [point_of $worst] [near [dict get $worst difference] 0.02]
} -result {0 rise_transition {0.755 0.05} 1}

test corner-errors-2.1 {the worst is taken by its ratio to the bound, the larger first} -body {
    set runs [judged_runs {{0.01 0.0005} {0.016 0.03} {1.5 0.05} {0.46 0.42}}]
    set worst [dict get [::epocharc::judge::arc_errors $buf $judged_arc [judged_names] $runs calibrated] worst]
    list [point_of $worst] [::epocharc::judge::error_text $worst]
} -result {{0.01 0.0005} {+25.00% (+4.00 ps) at 0.01 ns, 0.0005 pF in cell_rise}}

test corner-errors-2.2 {the worst is taken by its ratio to the bound, the larger last} -body {
    set runs [judged_runs {{0.01 0.0005} {0.0185 0.03} {1.5 0.05} {0.46 0.42}}]
    set worst [dict get [::epocharc::judge::arc_errors $buf $judged_arc [judged_names] $runs calibrated] worst]
    list [point_of $worst] [::epocharc::judge::error_text $worst]
} -result {{1.5 0.05} {+8.70% (+40.00 ps) at 1.5 ns, 0.05 pF in cell_rise}}

test corner-errors-2.3 {the fits-only form is judged against its own table} -body {
    set result [::epocharc::judge::arc_errors $buf $judged_arc [judged_names] [judged_runs] fits_only]
    set worst [dict get $result worst]
    list [dict get $result pass] [point_of $worst] [dict get $worst table] [::epocharc::judge::error_text $worst]
} -result {1 {0.01 0.02525} cell_rise {+4.17% (+2.50 ps) at 0.01 ns, 0.02525 pF in cell_rise}}

test corner-errors-3.1 {a judged point without a run fails} -body {
    set runs [judged_runs]
    dict unset runs X/A/combinational rise [::epocharc::char::key 0.755 0.05]
    ::epocharc::judge::arc_errors $buf $judged_arc [judged_names] $runs calibrated
} -returnCodes error -match glob -result *

test corner-errors-3.2 {a garbled run fails} -body {
    ::epocharc::judge::arc_errors $buf $judged_arc [judged_names] [judged_runs {{0.755 0.05} {0.3x 0.39}}] calibrated
} -returnCodes error -result {measured value "0.3x" is not a number}

test corner-errors-4.1 {error text of a negative error} -body {
    ::epocharc::judge::error_text {slew 0.755 load 0.02525 ratio -0.0625 difference -0.00225}
} -result {-6.25% (-2.25 ps) at 0.755 ns, 0.02525 pF}

test corner-errors-4.2 {error text without a difference fails} -body {
    ::epocharc::judge::error_text {slew 0.755 load 0.02525 ratio -0.0625}
} -returnCodes error -match glob -result *

# library comment

proc scaled_corner {direct} {
    set ::epocharc::corner::scaled [dict create tt_125C_1v80_scaled [dict create temperature 125.0 \
        from tt_025C_1v80 calibration {tt_n40C_1v80 tt_085C_1v80} direct tt_125C_1v80 \
        cells [dict create $::buf [dict create data {} direct $direct measured {}]]]]
    set ::epocharc::tables(tt_125C_1v80_scaled,$::buf) [dict create cell $::buf corner tt_125C_1v80_scaled \
        arcs {} pins {} omitted {} forms {X/A/combinational fits_only}]
}

proc unscaled {} {
    set ::epocharc::corner::scaled [dict create]
    array unset ::epocharc::tables tt_125C_1v80_scaled,*
}

test corner-comment-1.1 {the comment names the form of each arc and the direct entries} -setup {
    scaled_corner {X/A/combinational {rise {{0.6 0.0005} {1.5 0.0005}} fall {{1.5 0.0005}}}}
} -body {
    ::epocharc::corner::comment tt_125C_1v80_scaled
} -cleanup {
    unscaled
} -result {Delay and slew tables are scaled from tt_025C_1v80 to 125.0 C by scale_corner with the device fits of fit_devices, with weights fitted to tt_n40C_1v80 and tt_085C_1v80, and judged at 125.0 C by judge_corner. Forms: sky130_fd_sc_hd__buf_1 X/A/combinational fits_only. Entries whose 25 C delay is below 15% of the input ramp are run at 125.0 C: sky130_fd_sc_hd__buf_1 X/A/combinational rise at 2 points, sky130_fd_sc_hd__buf_1 X/A/combinational fall at 1 point. Constraint, pulse-width and pin capacitance tables are characterised at 125.0 C, seeded from tt_025C_1v80.}

test corner-comment-1.2 {without direct entries the comment does not mention them} -setup {
    scaled_corner {}
} -body {
    string match *15%* [::epocharc::corner::comment tt_125C_1v80_scaled]
} -cleanup {
    unscaled
} -result 0

test corner-comment-1.3 {a corner never scaled has no comment} -body {
    ::epocharc::corner::comment tt_050C_1v80_scaled
} -returnCodes error -result {tt_050C_1v80_scaled is not scaled}

# usage errors, all before any run

set scale_usage {usage: scale_corner -from corner -to corner -calibration {corner corner} [-jobs count] [cell ...]}

test corner-usage-1.1 {scale_corner needs -from} -body {
    scale_corner -to tt_125C_1v80_scaled -calibration {tt_n40C_1v80 tt_085C_1v80}
} -returnCodes error -result "scale_corner: -from is required\n$scale_usage"

test corner-usage-1.2 {scale_corner needs -to} -body {
    scale_corner -from tt_025C_1v80 -calibration {tt_n40C_1v80 tt_085C_1v80}
} -returnCodes error -result "scale_corner: -to is required\n$scale_usage"

test corner-usage-1.3 {scale_corner needs -calibration} -body {
    scale_corner -from tt_025C_1v80 -to tt_125C_1v80_scaled
} -returnCodes error -result "scale_corner: -calibration is required\n$scale_usage"

test corner-usage-1.4 {one calibration corner is too few and three too many} -body {
    lmap corners {tt_n40C_1v80 {tt_n40C_1v80 tt_085C_1v80 tt_100C_1v80}} {
        message_of {scale_corner -from tt_025C_1v80 -to tt_125C_1v80_scaled -calibration $corners}
    }
} -result [list "scale_corner: -calibration takes two corners\n$scale_usage" \
    "scale_corner: -calibration takes two corners\n$scale_usage"]

test corner-usage-1.5 {scale_corner to a corner without suffix fails} -body {
    scale_corner -from tt_025C_1v80 -to tt_125C_1v80 -calibration {tt_n40C_1v80 tt_085C_1v80}
} -returnCodes error -result {tt_125C_1v80 is not a scaled corner (expected a suffix such as _scaled)}

test corner-usage-1.6 {scale_corner without device fits fails} -setup {
    set saved $::epocharc::devices::fits
    set ::epocharc::devices::fits [dict create]
} -body {
    scale_corner -from tt_025C_1v80 -to tt_125C_1v80_scaled -calibration {tt_n40C_1v80 tt_085C_1v80}
} -cleanup {
    set ::epocharc::devices::fits $saved
} -returnCodes error -result {scale_corner: no device fits (run fit_devices first)}

test corner-usage-1.7 {scale_corner from a corner without tables fails} -setup {
    set saved $::epocharc::devices::fits
    set ::epocharc::devices::fits $fits
} -body {
    scale_corner -from tt_100C_1v80 -to tt_125C_1v80_scaled -calibration {tt_n40C_1v80 tt_085C_1v80}
} -cleanup {
    set ::epocharc::devices::fits $saved
} -returnCodes error -result {scale_corner: no cell has tables at tt_100C_1v80}

test corner-usage-2.1 {judge_corner needs a corner} -body {
    judge_corner
} -returnCodes error -result "judge_corner: wrong number of arguments\nusage: judge_corner \[-jobs count\] \[-report path\] corner"

test corner-usage-2.2 {judge_corner on a corner never scaled fails} -body {
    judge_corner tt_125C_1v80_scaled
} -returnCodes error -result {judge_corner: tt_125C_1v80_scaled is not scaled (run scale_corner first)}

# left-out report over several corners

proc lines_of {path} {
    lsearch -all -inline -not [split [string trim [::epocharc::read_text $path]] \n] #*
}

proc left_out_corners {} {
    array unset ::epocharc::left_out
    set ::epocharc::left_out(tt_000C_1v80_scaled,cell_c) "discovery refused it"
    set ::epocharc::left_out(tt_050C_1v80_scaled,cell_e) "discovery refused it"
    foreach {corner cell reason} {
        tt_125C_1v80_scaled cell_a {worst unseen-point error +7.10% (+3.10 ps) at 0.01 ns, 0.0005 pF calibrated}
        tt_000C_1v80_scaled cell_b {worst unseen-point error -6.00% (-2.40 ps) at 1.5 ns, 0.05 pF calibrated}
        tt_050C_1v80_scaled cell_d {worst unseen-point error +9.00% (+4.00 ps) at 0.6 ns, 0.005 pF calibrated}
    } {
        set ::epocharc::tables($corner,$cell) [dict create cell $cell corner $corner arcs {} pins {} \
            omitted [dict create Q/CLK/rising_edge $reason]]
    }
}

proc no_left_out {} {
    array unset ::epocharc::left_out
    foreach corner {tt_000C_1v80_scaled tt_050C_1v80_scaled tt_125C_1v80_scaled} {
        array unset ::epocharc::tables $corner,*
    }
}

test corner-report-1.1 {left-out cells and arcs of two listed corners, the third not listed} -setup {
    left_out_corners
} -body {
    set path [file join $scratch left_out.txt]
    list [report_left_out -corner {tt_125C_1v80_scaled tt_000C_1v80_scaled} $path] [lines_of $path]
} -cleanup {
    no_left_out
} -result {3 {{epocharc:left_out:tt_000C_1v80_scaled/cell_c  at tt_000C_1v80_scaled, discovery refused it} {epocharc:left_out:tt_125C_1v80_scaled/cell_a/Q/CLK/rising_edge  at tt_125C_1v80_scaled, worst unseen-point error +7.10% (+3.10 ps) at 0.01 ns, 0.0005 pF calibrated} {epocharc:left_out:tt_000C_1v80_scaled/cell_b/Q/CLK/rising_edge  at tt_000C_1v80_scaled, worst unseen-point error -6.00% (-2.40 ps) at 1.5 ns, 0.05 pF calibrated}}}

test corner-report-1.2 {one listed corner} -setup {
    left_out_corners
} -body {
    set path [file join $scratch left_out_050.txt]
    list [report_left_out -corner tt_050C_1v80_scaled $path] [lmap line [lines_of $path] {lindex $line 0}]
} -cleanup {
    no_left_out
} -result {2 {epocharc:left_out:tt_050C_1v80_scaled/cell_e epocharc:left_out:tt_050C_1v80_scaled/cell_d/Q/CLK/rising_edge}}

test corner-report-1.3 {a garbled corner in the list fails} -setup {
    left_out_corners
} -body {
    report_left_out -corner {tt_125C_1v80_scaled nokit} [file join $scratch left_out_garbled.txt]
} -cleanup {
    no_left_out
} -returnCodes error -match glob -result {*nokit*}

cleanupTests
