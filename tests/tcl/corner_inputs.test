package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

proc message_of {script} {
    catch {uplevel 1 $script} message
    return $message
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1e-12, abs($expected))}
}

read_kit sky130_fd_sc_hd -corner tt_025C_1v80
set buf sky130_fd_sc_hd__buf_1
set flop sky130_fd_sc_hd__dfrtp_1
set arc_id X/A/combinational
define_cell -netlist [file join $repo netlists $buf.spice] $buf
discover_arcs $buf

proc stimulus_of {edge} {
    foreach arc [dict get $::epocharc::discovery($::buf) arcs] {
        if {[dict get $arc id] eq $::arc_id} {
            return [lindex [dict get $arc cases $edge] 0]
        }
    }
    error "$::buf has no arc $::arc_id"
}

# the kit at a corner

test corner_inputs-kit-1.1 {the corner read is returned as it is} -body {
    expr {[::epocharc::kit::at_corner check_corner tt_025C_1v80] eq $::epocharc::kit}
} -result 1

test corner_inputs-kit-1.2 {a scaled corner of the same process and supply takes its own temperature} -body {
    lmap corner {tt_125C_1v80_scaled tt_n40C_1v80_scaled} {
        set kit [::epocharc::kit::at_corner check_corner $corner]
        list [dict get $kit temp] [dict get $kit corner] [dict get $kit vdd] \
            [expr {[dict remove $kit temp] eq [dict remove $::epocharc::kit temp]}]
    }
} -result {{125.0 tt_025C_1v80 1.8 1} {-40.0 tt_025C_1v80 1.8 1}}

test corner_inputs-kit-1.3 {a shipped corner other than the one read fails} -body {
    ::epocharc::kit::at_corner check_corner tt_100C_1v80
} -returnCodes error -result {check_corner: the kit is read at tt_025C_1v80, not at tt_100C_1v80}

test corner_inputs-kit-1.4 {a scaled corner of another process or supply fails} -body {
    lmap corner {ff_125C_1v80_scaled tt_125C_1v95_scaled tt_125C_1v81_scaled} {
        message_of {::epocharc::kit::at_corner check_corner $corner}
    }
} -result {{check_corner: the kit is read at tt_025C_1v80, not at ff_125C_1v80_scaled} {check_corner: the kit is read at tt_025C_1v80, not at tt_125C_1v95_scaled} {check_corner: the kit is read at tt_025C_1v80, not at tt_125C_1v81_scaled}}

test corner_inputs-kit-1.5 {a garbled corner name fails} -body {
    lmap corner {tt_125C_1v80_ tt125C_1v80_scaled {} nokit} {
        list [catch {::epocharc::kit::at_corner check_corner $corner} message] \
            [string match "*'$corner'*" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test corner_inputs-kit-1.6 {no kit read fails} -setup {
    set saved $::epocharc::kit
    set ::epocharc::kit [dict create]
} -body {
    ::epocharc::kit::at_corner check_corner tt_125C_1v80_scaled
} -cleanup {
    set ::epocharc::kit $saved
} -returnCodes error -result {check_corner: no kit is read (run read_kit first)}

# char_arcs options

# The cell is discovered but not confirmed, so options that pass stop at
# the confirmation, long before a deck is written.
test corner_inputs-options-1.1 {-kinds must be a non-empty list of pincap, delay and constraint} -body {
    lmap kinds {{} power {delay power} Delay} {
        list [catch {char_arcs -corner tt_025C_1v80 -kinds $kinds $buf} message options] \
            [lindex [split $message \n] 0] [dict get $options -errorcode]
    }
} -result {{1 {char_arcs: -kinds is empty} {EPOCHARC USAGE char_arcs}} {1 {char_arcs: -kinds takes pincap, delay and constraint, not power} {EPOCHARC USAGE char_arcs}} {1 {char_arcs: -kinds takes pincap, delay and constraint, not power} {EPOCHARC USAGE char_arcs}} {1 {char_arcs: -kinds takes pincap, delay and constraint, not Delay} {EPOCHARC USAGE char_arcs}}}

test corner_inputs-options-1.2 {-seeds with the halving search fails} -body {
    list [catch {char_arcs -corner tt_025C_1v80 -search halving -seeds tt_100C_1v80 $buf} message options] \
        [lindex [split $message \n] 0] [dict get $options -errorcode]
} -result {1 {char_arcs: -seeds needs the illinois search} {EPOCHARC USAGE char_arcs}}

test corner_inputs-options-1.3 {-kinds or -seeds without a value fails} -body {
    lmap arguments {{-kinds} {-seeds}} {
        lindex [split [message_of {char_arcs -corner tt_025C_1v80 $buf {*}$arguments}] \n] 0
    }
} -result {{char_arcs: -kinds needs a value} {char_arcs: -seeds needs a value}}

test corner_inputs-options-1.4 {good kinds and seeds pass on to the cell} -body {
    lmap arguments {{-kinds {pincap delay}} {-kinds constraint} {-seeds tt_100C_1v80} {-search illinois -seeds tt_100C_1v80}} {
        message_of {char_arcs -corner tt_025C_1v80 {*}$arguments $buf}
    }
} -result [lrepeat 4 "char_arcs: $buf has no confirmation (run confirm_arcs first)"]

# grids and seeds from another corner

proc delay_group {edge} {
    dict create arc $::arc_id edge $edge tables [list cell_$edge ${edge}_transition] stimuli [list [stimulus_of $edge]] \
        slews {0.01 0.0230506 1.5} loads {0.0005 0.00126321 0.130015} \
        points [dict create] done 0 failed "" misses {} rounds 0 worst 0.0
}

proc grid_table {slews loads values} {
    dict create index_1 $slews index_2 $loads values $values \
        side [lrepeat [llength $slews] [lrepeat [llength $loads] {}]]
}

proc load_delay_tables {} {
    array unset ::epocharc::tables *,$::buf
    set ::epocharc::tables(tt_025C_1v80,$::buf) [dict create cell $::buf corner tt_025C_1v80 arcs [dict create \
        $::arc_id [dict create \
            cell_rise [grid_table {0.01 0.5 1.5} {0.0005 0.01 0.1} {{0.06 0.09 0.38} {0.15 0.17 0.45} {0.32 0.41 0.68}}] \
            rise_transition [grid_table {0.01 0.5 1.5} {0.0005 0.01 0.1} {{0.03 0.07 0.55} {0.04 0.08 0.56} {0.05 0.09 0.57}}] \
            cell_fall [grid_table {0.02 0.6} {0.001 0.02 0.2} {{0.05 0.08 0.33} {0.11 0.16 0.40}}] \
            fall_transition [grid_table {0.02 0.6} {0.001 0.02 0.2} {{0.02 0.05 0.40} {0.03 0.06 0.41}}]]] \
        pins {} omitted {}]
}

test corner_inputs-grids-1.1 {each delay group takes the grid of its own first table and is fixed} -setup {
    load_delay_tables
} -body {
    set groups [list [delay_group rise] [delay_group fall]]
    set given [::epocharc::char::given_grids $groups tt_025C_1v80 $buf]
    list [lmap group $given {list [dict get $group edge] [dict get $group slews] [dict get $group loads] [dict get $group fixed]}] \
        [expr {[dict remove [lindex $given 0] slews loads fixed] eq [dict remove [lindex $groups 0] slews loads]}]
} -result {{{rise {0.01 0.5 1.5} {0.0005 0.01 0.1} 1} {fall {0.02 0.6} {0.001 0.02 0.2} 1}} 1}

test corner_inputs-grids-1.2 {a missing table fails naming the cell, arc and table} -setup {
    load_delay_tables
    dict unset ::epocharc::tables(tt_025C_1v80,$buf) arcs $arc_id cell_fall
} -body {
    ::epocharc::char::given_grids [list [delay_group rise] [delay_group fall]] tt_025C_1v80 $buf
} -returnCodes error -result "char_arcs: $buf $arc_id has no cell_fall at tt_025C_1v80 to take the grid from"

test corner_inputs-grids-1.3 {a missing arc fails the same way} -setup {
    load_delay_tables
    dict unset ::epocharc::tables(tt_025C_1v80,$buf) arcs $arc_id
} -body {
    ::epocharc::char::given_grids [list [delay_group rise]] tt_025C_1v80 $buf
} -returnCodes error -result "char_arcs: $buf $arc_id has no cell_rise at tt_025C_1v80 to take the grid from"

test corner_inputs-grids-1.4 {a cell without tables at the corner fails, though it has them at another} -setup {
    load_delay_tables
} -body {
    list [message_of {::epocharc::char::given_tables tt_100C_1v80 $buf}] \
        [message_of {::epocharc::char::given_grids [list [delay_group rise]] tt_100C_1v80 $buf}] \
        [message_of {::epocharc::char::given_tables tt_025C_1v80 $flop}]
} -result [list "$buf has no tables at tt_100C_1v80" "$buf has no tables at tt_100C_1v80" \
    "$flop has no tables at tt_025C_1v80"]

set setup_values {{0.11 -0.05} {0.23 0.07} {0.41 0.19}}
set pulse_values {{0.35 0.42 0.61}}

proc constraint_search {} {
    set stimuli {{side {RESET_B 1} steps {{CLK 0 D 0 RESET_B 1}} events {{pin CLK edge rise role related} {pin D edge rise role constrained}}}
        {side {RESET_B 0} steps {{CLK 0 D 0 RESET_B 0}} events {{pin CLK edge rise role related} {pin D edge rise role constrained}}}}
    set related {0.01 0.5 1.5}
    set constrained {0.01 0.5}
    set entries [dict create]
    for {set i 0} {$i < 3} {incr i} {
        set n 0
        foreach stimulus $stimuli {
            incr n
            for {set j 0} {$j < 2} {incr j} {
                dict set entries "$i $j $n" [dict create stimulus $stimulus related_slew [lindex $related $i] \
                    constrained_slew [lindex $constrained $j] load 0.0005]
            }
        }
    }
    dict create arc D/CLK/setup_rising edge rise table rise_constraint kind constraint criterion setup \
        index_1 $related index_2 $constrained stimuli $stimuli entries $entries
}

proc pulse_search {} {
    set stimuli {{side {D 0 RESET_B 1} steps {{CLK 0 D 0 RESET_B 1}} events {{pin CLK edge rise role related} {pin CLK edge fall role related}}}}
    set entries [dict create]
    set i 0
    foreach slew {0.01 0.5 1.5} {
        dict set entries "$i 1" [dict create stimulus [lindex $stimuli 0] slew $slew load 0.0005]
        incr i
    }
    dict create arc CLK/CLK/min_pulse_width edge rise table rise_constraint kind pulse criterion pulse \
        index_1 {0.01 0.5 1.5} index_2 {} stimuli $stimuli entries $entries
}

proc load_constraint_tables {{setup ""} {pulse ""}} {
    if {$setup eq ""} {
        set setup $::setup_values
    }
    if {$pulse eq ""} {
        set pulse $::pulse_values
    }
    array unset ::epocharc::tables *,$::flop
    set ::epocharc::tables(tt_025C_1v80,$::flop) [dict create cell $::flop corner tt_025C_1v80 arcs [dict create \
        D/CLK/setup_rising [dict create rise_constraint [grid_table {0.01 0.5 1.5} {0.01 0.5} $setup]] \
        CLK/CLK/min_pulse_width [dict create rise_constraint [dict create index_1 {0.01 0.5 1.5} index_2 {} \
            values $pulse side {{{} {} {}}}]]] \
        pins {} omitted {}]
}

proc seeds_in_ns {seeds} {
    set result {}
    foreach key [lsort [dict keys $seeds]] {
        lappend result $key [format %.6g [expr {[dict get $seeds $key] * 1e9}]]
    }
    return $result
}

test corner_inputs-seeds-1.1 {every constraint entry, in each side state, takes its own table value in seconds} -setup {
    load_constraint_tables
} -body {
    set seeds [::epocharc::char::search_seeds [constraint_search] tt_025C_1v80 $flop]
    list [seeds_in_ns $seeds] [near [dict get $seeds "2 0 2"] 4.1e-10]
} -result {{{0 0 1} 0.11 {0 0 2} 0.11 {0 1 1} -0.05 {0 1 2} -0.05 {1 0 1} 0.23 {1 0 2} 0.23 {1 1 1} 0.07 {1 1 2} 0.07 {2 0 1} 0.41 {2 0 2} 0.41 {2 1 1} 0.19 {2 1 2} 0.19} 1}

test corner_inputs-seeds-1.2 {a pulse entry takes its slew's value from the one row} -setup {
    load_constraint_tables
} -body {
    seeds_in_ns [::epocharc::char::search_seeds [pulse_search] tt_025C_1v80 $flop]
} -result {{0 1} 0.35 {1 1} 0.42 {2 1} 0.61}

test corner_inputs-seeds-1.3 {another grid on either axis fails} -setup {
    load_constraint_tables
} -body {
    set one [constraint_search]
    dict set one index_1 {0.01 0.5 1.4}
    set two [constraint_search]
    dict set two index_2 {0.01 0.6}
    lmap search [list $one $two] {
        message_of {::epocharc::char::search_seeds $search tt_025C_1v80 $flop}
    }
} -result [lrepeat 2 "char_arcs: $flop D/CLK/setup_rising rise_constraint at tt_025C_1v80 has another grid"]

test corner_inputs-seeds-1.4 {a missing table or cell fails} -setup {
    load_constraint_tables
    dict unset ::epocharc::tables(tt_025C_1v80,$flop) arcs CLK/CLK/min_pulse_width rise_constraint
} -body {
    list [message_of {::epocharc::char::search_seeds [pulse_search] tt_025C_1v80 $flop}] \
        [message_of {::epocharc::char::search_seeds [constraint_search] tt_100C_1v80 $flop}]
} -result [list "char_arcs: $flop CLK/CLK/min_pulse_width has no rise_constraint at tt_025C_1v80 to seed from" \
    "$flop has no tables at tt_100C_1v80"]

test corner_inputs-seeds-1.5 {a garbled or missing value fails} -body {
    lmap {setup pulse} {
        {{0.11 -0.05} {nan 0.07} {0.41 0.19}} {}
        {{0.11 -0.05} {0.23 0.07} {0.41 0.19x}} {}
        {{0.11 -0.05} {0.23 0.07} {0.41 Inf}} {}
        {{0.11 -0.05} {0.23} {0.41 0.19}} {}
        {} {{0.35 late 0.61}}
    } {
        load_constraint_tables $setup $pulse
        set search [expr {$pulse eq "" ? [constraint_search] : [pulse_search]}]
        message_of {::epocharc::char::search_seeds $search tt_025C_1v80 $flop}
    }
} -result [list "char_arcs: $flop D/CLK/setup_rising rise_constraint at tt_025C_1v80 holds 'nan'" \
    "char_arcs: $flop D/CLK/setup_rising rise_constraint at tt_025C_1v80 holds '0.19x'" \
    "char_arcs: $flop D/CLK/setup_rising rise_constraint at tt_025C_1v80 holds 'Inf'" \
    "char_arcs: $flop D/CLK/setup_rising rise_constraint at tt_025C_1v80 holds ''" \
    "char_arcs: $flop CLK/CLK/min_pulse_width rise_constraint at tt_025C_1v80 holds 'late'"]

# points to simulate

test corner_inputs-points-1.1 {without centres only the grid points} -body {
    list [::epocharc::char::needed_points {0.1 0.5 1.5} {0.001 0.01} 0] \
        [::epocharc::char::needed_points {0.1 0.5} {0.001 0.01 0.1} 0]
} -result {{{0.1 0.001} {0.1 0.01} {0.5 0.001} {0.5 0.01} {1.5 0.001} {1.5 0.01}} {{0.1 0.001} {0.1 0.01} {0.1 0.1} {0.5 0.001} {0.5 0.01} {0.5 0.1}}}

test corner_inputs-points-1.2 {by default the centre rows follow, over the grid and centre loads} -body {
    list [::epocharc::char::needed_points {0.1 0.5 1.5} {0.001 0.01}] \
        [::epocharc::char::needed_points {0.1 0.5} {0.001 0.01 0.1}]
} -result {{{0.1 0.001} {0.1 0.01} {0.5 0.001} {0.5 0.01} {1.5 0.001} {1.5 0.01} {0.3 0.001} {0.3 0.0055} {0.3 0.01} {1 0.001} {1 0.0055} {1 0.01}} {{0.1 0.001} {0.1 0.01} {0.1 0.1} {0.5 0.001} {0.5 0.01} {0.5 0.1} {0.3 0.001} {0.3 0.0055} {0.3 0.01} {0.3 0.055} {0.3 0.1}}}

test corner_inputs-points-1.3 {centres given as 1 are the default} -body {
    expr {[::epocharc::char::needed_points {0.1 0.5 1.5} {0.001 0.01 0.1} 1]
        eq [::epocharc::char::needed_points {0.1 0.5 1.5} {0.001 0.01 0.1}]}
} -result 1

test corner_inputs-points-1.4 {a garbled centres flag fails} -body {
    ::epocharc::char::needed_points {0.1 0.5} {0.001 0.01} maybe
} -returnCodes error -match glob -result {*expected boolean value but got "maybe"*}

test corner_inputs-points-1.5 {a fixed group's jobs ask for the grid rows only} -body {
    set free [delay_group rise]
    dict set free slews {0.01 0.5 1.5}
    dict set free loads {0.0005 0.01 0.1}
    set fixed [dict replace $free fixed 1]
    lmap group [list $fixed $free] {
        set rows {}
        foreach job [::epocharc::char::delay_jobs $group 0 1 [dict create] [::epocharc::build_path unused]] {
            lappend rows {*}[dict get [lindex [dict get $job command] 1] rows]
        }
        lsort -real -index 0 $rows
    }
} -result {{{0.01 {0.0005 0.01 0.1}} {0.5 {0.0005 0.01 0.1}} {1.5 {0.0005 0.01 0.1}}} {{0.01 {0.0005 0.01 0.1}} {0.255 {0.0005 0.00525 0.01 0.055 0.1}} {0.5 {0.0005 0.01 0.1}} {1 {0.0005 0.00525 0.01 0.055 0.1}} {1.5 {0.0005 0.01 0.1}}}}

# switching nodes and their crossings

test corner_inputs-nodes-1.1 {buf_1's inner node moves against the input, and the output is left out} -body {
    set model [::epocharc::switch_model [::epocharc::require_cell test $buf]]
    list [::epocharc::char::switching_nodes $model [stimulus_of rise]] \
        [::epocharc::char::switching_nodes $model [stimulus_of fall]] \
        [expr {"X" in [dict get $model nodes]}]
} -result {{a_27_47# 0} {a_27_47# 1} 1}

test corner_inputs-nodes-1.2 {a stimulus without steps, or with a garbled level, fails} -body {
    set model [::epocharc::switch_model [::epocharc::require_cell test $buf]]
    set stimulus [stimulus_of rise]
    list [catch {::epocharc::char::switching_nodes $model [dict remove $stimulus steps]}] \
        [message_of {::epocharc::char::switching_nodes $model [dict replace $stimulus steps {{A 2}}]}]
} -result {1 {switch_eval: level "2" of A is not 0, 1, X or Z}}

# The event is at 10 ns with a 0.2 ns ramp, so crossings count from 9.9 ns.
set tev 10e-9
set rmp 2e-10

test corner_inputs-crossings-1.1 {each moving node's 50% crossing in ns after the event, a node that never crosses left out} -body {
    set wave [::epocharc::wave::synthetic \
        v(x1.a_27_47#) {{0 1.8} {10.12e-9 1.8} {10.52e-9 0}} \
        v(x1.n_up) {{0 0} {10.2e-9 0} {10.8e-9 1.8}} \
        v(x1.n_still) {{0 1.8} {20e-9 1.8}}]
    ::epocharc::char::crossings $wave 1 {a_27_47# 0 n_up 1 n_still 0} $tev $rmp [::epocharc::char::levels $::epocharc::kit]
} -result {a_27_47# 0.32 n_up 0.5}

test corner_inputs-crossings-1.2 {a crossing just after the ramp starts counts, one just before does not} -body {
    set wave [::epocharc::wave::synthetic \
        v(x1.a_27_47#) {{0 1.8} {9.89e-9 0.9} {9.9e-9 0}} \
        v(x1.n_late) {{0 1.8} {9.91e-9 0.9} {9.92e-9 0}}]
    ::epocharc::char::crossings $wave 1 {a_27_47# 0 n_late 0} $tev $rmp [::epocharc::char::levels $::epocharc::kit]
} -result {n_late -0.09}

test corner_inputs-crossings-1.3 {a node that moves the other way is left out, and the instance picks the node} -body {
    set wave [::epocharc::wave::synthetic \
        v(x1.a_27_47#) {{0 0} {10.1e-9 0} {10.3e-9 1.8}} \
        v(x2.a_27_47#) {{0 1.8} {10.1e-9 1.8} {10.5e-9 0}}]
    set levels [::epocharc::char::levels $::epocharc::kit]
    list [::epocharc::char::crossings $wave 1 {a_27_47# 0} $tev $rmp $levels] \
        [::epocharc::char::crossings $wave 2 {a_27_47# 0} $tev $rmp $levels]
} -result {{} {a_27_47# 0.3}}

test corner_inputs-crossings-1.4 {a garbled event time fails} -body {
    set wave [::epocharc::wave::synthetic v(x1.a_27_47#) {{0 1.8} {10.5e-9 0}}]
    ::epocharc::char::crossings $wave 1 {a_27_47# 0} 10ns $rmp [::epocharc::char::levels $::epocharc::kit]
} -returnCodes error -match glob -result {*non-numeric*}

test corner_inputs-crossings-1.5 {a moving node missing from the wave fails} -body {
    set wave [::epocharc::wave::synthetic v(x1.a_27_47#) {{0 1.8} {10.1e-9 1.8} {10.5e-9 0}}]
    ::epocharc::char::crossings $wave 1 {a_27_47# 0 a_99# 1} $tev $rmp [::epocharc::char::levels $::epocharc::kit]
} -returnCodes error -match glob -result {*v(x1.a_99#)*}

# slowest side state with its crossings

proc two_sided {first} {
    set stimuli [list [dict create side {RESET_B 1 D 0}] [dict create side {RESET_B 1 D 1}]]
    if {$first ne "low"} {
        set stimuli [lreverse $stimuli]
    }
    set low [dict create \
        "0.01 0.0005" {0.31 0.06 {a_27_47# 0.1}} \
        "1.5 0.0005" {0.9 0.3 {a_27_47# 0.5}} \
        "0.01 0.05" {0.5 0.2 {a_27_47# 0.25}} \
        "1.5 0.05" {1.2 0.4 {a_27_47# 0.7}} \
        "0.5 0.005" {0.4 0.1 {a_27_47# 0.2}}]
    set high [dict create \
        "0.01 0.0005" {0.35 0.04 {a_27_47# 0.2}} \
        "1.5 0.0005" {0.8 0.35 {a_27_47# 0.4}} \
        "0.01 0.05" {0.55 0.15 {a_27_47# 0.3}} \
        "1.5 0.05" {1.1 0.45 {a_27_47# 0.6}}]
    set points [expr {$first eq "low" ? [dict create 1 $low 2 $high] : [dict create 1 $high 2 $low]}]
    dict create arc $::arc_id edge rise tables {cell_rise rise_transition} stimuli $stimuli \
        slews {0.01 1.5} loads {0.0005 0.05} points $points done 0 failed "" misses {} rounds 0 worst 0.0
}

test corner_inputs-merged-1.1 {each point carries the crossings of the state with the larger delay, in both orders} -body {
    lmap first {low high} {
        set merged [::epocharc::char::merged_points [two_sided $first]]
        list [dict get $merged "0.01 0.0005"] [dict get $merged "1.5 0.0005"] [dict exists $merged "0.5 0.005"]
    }
} -result [lrepeat 2 {{0.35 0.06 {RESET_B=1 D=1} {RESET_B=1 D=0} {a_27_47# 0.2}} {0.9 0.35 {RESET_B=1 D=0} {RESET_B=1 D=1} {a_27_47# 0.5}} 0}]

test corner_inputs-merged-1.2 {the delay table holds the same crossings, in both orders} -body {
    lmap first {low high} {
        dict get [::epocharc::char::delay_tables [two_sided $first]] cell_rise crossings
    }
} -result [lrepeat 2 {{{a_27_47# 0.2} {a_27_47# 0.3}} {{a_27_47# 0.5} {a_27_47# 0.7}}}]

test corner_inputs-merged-1.3 {slowest_figures takes the crossings with the delay, not the transition, in both orders} -body {
    set slow {0.42 0.05 A=1 {a_27_47# 0.21}}
    set fast {0.41 0.07 A=0 {a_27_47# 0.19}}
    list [::epocharc::char::slowest_figures [list $slow $fast]] [::epocharc::char::slowest_figures [list $fast $slow]]
} -result [lrepeat 2 {0.42 0.07 A=1 A=0 {a_27_47# 0.21}}]

test corner_inputs-merged-1.4 {a garbled delay fails} -body {
    set group [two_sided low]
    dict set group points 2 "1.5 0.05" {1.1x 0.45 {a_27_47# 0.6}}
    ::epocharc::char::merged_points $group
} -returnCodes error -result {side-state value '1.1x' is not a number}

# the kit's tables in the trial

set trial_table {index_1 {0.1 0.5 1.5} index_2 {0.001 0.01 0.1} values {{1 2 4} {3 5 8} {6 9 15}}}

test corner_inputs-trial-1.1 {inside on the grid ends, just inside and just outside, on both axes} -body {
    lmap {slew load} {
        0.1 0.001  1.5 0.1
        0.1000001 0.05  1.4999999 0.05  0.5 0.0010001  0.5 0.0999999
        0.0999999 0.05  1.5000001 0.05  0.5 0.0009999  0.5 0.1000001
    } {
        ::epocharc::trial::inside $trial_table $slew $load
    }
} -result {1 1 1 1 1 1 0 0 0 0}

test corner_inputs-trial-1.2 {at interpolates off the grid on both axes and in the last interval} -body {
    list [near [::epocharc::trial::at $trial_table 0.2 0.004] [expr {23.0 / 12.0}]] \
        [near [::epocharc::trial::at $trial_table 1.25 0.0775] 11.9375] \
        [::epocharc::trial::at $trial_table 0.5 0.01]
} -result {1 1 5.0}

test corner_inputs-trial-1.3 {a garbled table fails} -body {
    list [message_of {::epocharc::trial::at {index_1 {0.1 0.5} index_2 {0.001 0.01} values {{1 2} {3 x}}} 0.2 0.004}] \
        [catch {::epocharc::trial::at {index_1 {0.1 0.5} values {{1 2} {3 4}}} 0.2 0.004}] \
        [catch {::epocharc::trial::inside {index_1 {0.1 0.5}} 0.2 0.004}]
} -result {{row 1 holds a non-number "x"} 1 1}

test corner_inputs-trial-1.4 {the kit's Liberty of a shipped corner sits beside the one read} -body {
    set path [::epocharc::trial::kit_liberty $::epocharc::kit tt_100C_1v80]
    list [file tail $path] [expr {[file dirname $path] eq [file dirname [dict get $::epocharc::kit liberty]]}] \
        [file readable $path]
} -result {sky130_fd_sc_hd__tt_100C_1v80.lib 1 1}

test corner_inputs-trial-1.5 {a corner that the kit does not ship fails} -body {
    lmap corner {tt_075C_1v80 tt_125C_1v80_scaled nokit {}} {
        list [catch {::epocharc::trial::kit_liberty $::epocharc::kit $corner} message] \
            [string match "the kit has no Liberty *sky130_fd_sc_hd__$corner.lib for corner $corner" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

cleanupTests
