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
set inputs {CLK D RESET_B}
set outputs {Q}

proc first_case {id edge} {
    foreach arc [dict get $::found arcs] {
        if {[dict get $arc id] eq $id} {
            set stimulus [lindex [dict get $arc cases $edge] 0]
            dict set stimulus state [::epocharc::char::stored_state $::model [dict get $::found loops] $stimulus test]
            return $stimulus
        }
    }
    error "no arc $id"
}

# start of the earliest edge and the related edge's 50% time
proc placed {id edge value} {
    set stimulus [first_case $id $edge]
    set form [::epocharc::char::stimulus_pwl $stimulus 1 $::inputs $::outputs 1.8 test ic]
    set entry [dict create related_slew 0.5 constrained_slew 0.01]
    set params [::epocharc::char::search_params $entry $form 1 $value constraint follow]
    lassign [::epocharc::char::event_window $form $params] start finish related
    set constrained ""
    foreach event [dict get $form events] {
        if {[dict get $event role] eq "constrained"} {
            set constrained [dict get $params [dict get $event time]]
        }
    }
    return [list [format %.4g $start] [format %.4g [expr {$related - $constrained}]]]
}

# follow placement

test search-1.1 {a setup edge ahead of the clock starts at the base, the clock the value later} -body {
    placed D/CLK/setup_rising rise 3e-10
} -result {1e-10 3e-10}

test search-1.2 {a setup edge after the clock leaves the clock edge first at the base} -body {
    placed D/CLK/setup_rising rise -3e-10
} -result {1e-10 -3e-10}

test search-1.3 {a hold edge after the clock is placed the value after it} -body {
    placed D/CLK/hold_rising rise 3e-10
} -result {1e-10 -3e-10}

test search-1.4 {a hold edge before the clock starts at the base} -body {
    placed D/CLK/hold_rising rise -3e-10
} -result {1e-10 3e-10}

test search-1.5 {an unknown placement fails} -body {
    set form [::epocharc::char::stimulus_pwl [first_case D/CLK/setup_rising rise] 1 $inputs $outputs 1.8 test ic]
    ::epocharc::char::search_params {related_slew 0.5 constrained_slew 0.5} $form 1 0 constraint late
} -returnCodes error -result {event placement 'late' is not fixed or follow}

# seeds and decks

test search-1.6 {the first row and column take the first entry, inner entries add their row and column} -body {
    set values {{0 0 1} 0.1 {0 2 1} 0.4 {2 0 1} -0.05 {0 0 2} 0.2}
    list [::epocharc::char::seed_value $values {0 2 1}] [::epocharc::char::seed_value $values {1 0 1}] \
        [format %.4g [::epocharc::char::seed_value $values {2 2 1}]] \
        [::epocharc::char::seed_value {{0 1} 0.16 {0 2} 0.2} {2 1}]
} -result {0.1 0.1 0.25 0.16}

test search-1.7 {an inner entry without its row or column value fails} -body {
    ::epocharc::char::seed_value {{0 0 1} 0.1 {0 2 1} 0.4} {2 2 1}
} -returnCodes error -match glob -result {*2 0 1*}

# seeded search against halving, in ngspice

set scratch [::epocharc::build_path tests search]
file delete -force $scratch

test search-1.9 {a setup case that holds its output is judged as a held rail, any other keeps its criterion} -body {
    list [::epocharc::char::entry_rule capture {from 0 to 0}] [::epocharc::char::entry_rule capture {from 0 to 1}] \
        [::epocharc::char::entry_rule keep {from 1 to 1}] [::epocharc::char::entry_rule pulse {from 0 to 0}]
} -result {stay capture keep pulse}

test search-1.10 {the cause is the clock of a flip-flop and the data of an open latch, in either order} -body {
    set events {{pin D time tev_1_1} {pin CLK time tev_1_2}}
    set params {tev_1_1 1e-9 tev_1_2 3e-9}
    set reversed {{pin CLK time tev_1_2} {pin D time tev_1_1}}
    list [::epocharc::char::cause_event $events $params 3.3e-9 test] \
        [::epocharc::char::cause_event $events $params 1.4e-9 test] \
        [::epocharc::char::cause_event $reversed $params 3.3e-9 test] \
        [::epocharc::char::cause_event $reversed $params 1.4e-9 test]
} -result {tev_1_2 tev_1_1 tev_1_2 tev_1_1}

test search-1.11 {an output that switches before every edge has no cause} -body {
    ::epocharc::char::cause_event {{pin D time tev_1_1}} {tev_1_1 1e-9} 0.9e-9 "deck, entry 0 0 1"
} -returnCodes error -result {deck, entry 0 0 1 switches before its first edge}

# constraint_search stood in for by a script that fails while the seen
# preambles number fewer than the given count
proc retried {spec failures message} {
    rename ::epocharc::char::constraint_search real_search
    set ::seen {}
    proc ::epocharc::char::constraint_search {spec} [string map [list FAILURES $failures MESSAGE [list $message]] {
        lappend ::seen [::epocharc::char::preamble $spec]
        if {[llength $::seen] <= FAILURES} {
            ::epocharc::fail BISECT MESSAGE
        }
        return {values {} calls 1 floors {}}
    }]
    try {
        set result [::epocharc::char::constraint_job $spec]
    } finally {
        rename ::epocharc::char::constraint_search {}
        rename real_search ::epocharc::char::constraint_search
    }
    list $::seen [dict get $result ok] [expr {[dict exists $result preamble] ? [dict get $result preamble] : "-"}]
}

test search-1.12 {a first entry failing at both ends after the brief steps is searched again with steps 1 ns apart} -body {
    retried {preamble brief} 1 "deck/constraint_first.sp, entry 0 0 1: both ends of the bracket fail"
} -result {{brief clocked} 1 clocked}

test search-1.13 {a second failure, a clocked first try or another phase stops the table} -body {
    list [retried {preamble brief} 2 "deck/constraint_first.sp, entry 0 0 1: both ends of the bracket fail"] \
        [retried {preamble clocked} 1 "deck/constraint_first.sp, entry 0 0 1: both ends of the bracket fail"] \
        [retried {preamble brief} 1 "deck/constraint_edge_short.sp, entry 0 1 1: both ends of the bracket fail"]
} -result {{{brief clocked} 0 -} {clocked 0 -} {brief 0 -}}

# nodes set by the settled preamble

test search-1.14 {the internal nodes of dfrtp_1 are every net a device or capacitor touches, no port, sorted} -body {
    ::epocharc::char::internal_nodes $record
} -result {a_1108_47# a_1217_47# a_1270_413# a_1283_21# a_1462_47# a_193_47# a_27_47# a_448_47# a_543_47# a_639_47# a_651_413# a_761_289# a_805_47#}

test search-1.15 {a net only a capacitor touches is internal, ground and the ports are not} -body {
    ::epocharc::char::internal_nodes {ports {A Y VPWR VGND} devices {{d n2 g A s VGND} {d Y g n2 s n10}}
        caps {{a n10 b 0} {a Y b m1}}}
} -result {m1 n10 n2}

test search-1.16 {a cell without its devices fails} -body {
    ::epocharc::char::internal_nodes {ports {A Y} caps {}}
} -returnCodes error -match glob -result {*devices*}

proc searched {name search stop preamble entries} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        set result [::epocharc::char::constraint_job [dict create kit $::epocharc::kit temp 25.0 \
            cell $::record kind constraint criterion capture entries $entries title $name \
            preamble $preamble stop $stop search $search]]
    } finally {
        cd $here
    }
    if {![dict get $result ok]} {
        error [dict get $result error]
    }
    return $result
}

set setup_entries [dict create \
    {0 0 1} [dict create stimulus [first_case D/CLK/setup_rising rise] related_slew 0.01 constrained_slew 0.01 load 0.0005] \
    {0 1 1} [dict create stimulus [first_case D/CLK/setup_rising rise] related_slew 0.01 constrained_slew 1.5 load 0.0005]]

test search-2.1 {a seeded Illinois search lands within 1 ps of full halving, widening where the seed misses; halving two entries one after another takes 14 transients each} -body {
    set halving [searched halving halving follow brief $setup_entries]
    set seeded [searched seeded illinois follow brief $setup_entries]
    set differences {}
    foreach key {{0 0 1} {0 1 1}} {
        set difference [expr {abs([dict get $seeded values $key] - [dict get $halving values $key])}]
        lappend differences [expr {$difference <= 0.001 ? "within" : $difference}]
    }
    set log [split [string trim [::epocharc::read_text [file join $scratch seeded search.log]]] \n]
    list {*}$differences [dict get $halving calls] [llength [lsearch -all -glob $log {widen 0 1 1 *}]]
} -result {within within 28 1}

test search-2.2 {the seeded deck takes its undisturbed delay at the wide bracket end first} -body {
    set log [split [string trim [::epocharc::read_text [file join $scratch seeded search.log]]] \n]
    list [lindex [lsearch -all -inline -glob $log {reference *}] 0] \
        [llength [lsearch -all -glob $log {pass_end *}]]
} -match glob -result {{reference 0 1 1 2 ns pass: *} 2}

# search_deck with its deck, session and searches stood in for: each entry
# ends on the given passing and failing values, or on its floor
proc stubbed_deck {ends floors} {
    foreach name {open_series search_entry} {
        rename ::epocharc::char::$name ::saved_$name
    }
    rename ::epocharc::spice::close ::saved_close
    proc ::epocharc::char::open_series {args} {return {session none}}
    proc ::epocharc::spice::close {session} {}
    proc ::epocharc::char::search_entry {deck key entry ends wide options log_var} {
        lassign [dict get $::stub_ends $key] pass fail
        set floors [expr {$key in $::stub_floors ? [list $key] : {}}]
        return [dict create values [dict create $key $pass] fails [dict create $key $fail] \
            steps [dict create $key 3] floors $floors calls 3]
    }
    set ::stub_ends $ends
    set ::stub_floors $floors
    try {
        set entries [dict map {key value} $ends {dict create stimulus same}]
        set starts [dict map {key value} $ends {dict create pass 1e-9 fail 0.0}]
        set log {}
        set found [::epocharc::char::search_deck {} stub $entries $starts {} {} log]
    } finally {
        foreach name {open_series search_entry} {
            rename ::epocharc::char::$name {}
            rename ::saved_$name ::epocharc::char::$name
        }
        rename ::epocharc::spice::close {}
        rename ::saved_close ::epocharc::spice::close
    }
    return [dict map {key value} [dict get $found values] {format %.4f [expr {$value * 1e12}]}]
}

test search-2.3 {a searched value is the middle of its last bracket, on either side of it, and a floor is kept} -body {
    stubbed_deck {a {100e-12 99.75e-12} b {-20e-12 -19.75e-12} c {-50e-12 -50e-12}} {c}
} -result {a 99.8750 b -19.8750 c -50.0000}

test search-2.4 {an entry without its failing end fails} -body {
    stubbed_deck {a {100e-12 {}}} {}
} -returnCodes error -match glob -result {*empty string*}

# judge_run with the transient and the criterion stood in for: each run
# crosses 50% the next of the given delays after the clock, and the spec
# of every criterion call is kept
proc stubbed_runs {runs} {
    set stimulus [first_case D/CLK/setup_rising rise]
    set form [dict merge [::epocharc::char::stimulus_pwl $stimulus 1 $::inputs $::outputs 1.8 test brief] {index 1}]
    foreach event [dict get $form events] {
        if {[dict get $event role] eq "related"} {
            set ::clock_time [dict get $event time]
        }
    }
    set key {0 0 1}
    set context [dict create session none path stub.sp kind constraint criterion capture place follow \
        stop 12e-9 after 1e-9 vdd 1.8 nodes {v(q_1)} forms [dict create $key $form] \
        entries [dict create $key [dict create stimulus $stimulus related_slew 0.01 constrained_slew 0.01 \
            load 0.0005]]]
    set state [dict create current {} references {} causes {} log {}]

    rename ::epocharc::spice::tran ::saved_tran
    rename ::epocharc::criteria::capture ::saved_capture
    proc ::epocharc::spice::tran {session args} {
        set ::run_params [dict get $args -params]
        return {}
    }
    proc ::epocharc::criteria::capture {wave node spec} {
        lappend ::specs $spec
        set ::delays [lassign $::delays delay]
        if {$delay eq ""} {
            return {pass 0 reason "output does not cross 50% towards the high rail" delay ""}
        }
        set crossed [expr {[dict get $::run_params $::clock_time] + $delay}]
        return [dict create pass 1 reason "new value taken" delay [expr {$crossed - [dict get $spec cause]}]]
    }
    set ::specs {}
    set ::delays [lmap run $runs {lindex $run 2}]
    set results {}
    try {
        foreach run $runs {
            lassign $run phase value
            lassign [::epocharc::char::judge_run $context $phase [dict create $key $value] $state] verdicts state
            set reference [dict get $state references $key]
            set score [dict get $verdicts $key score]
            lappend results [list [if {$reference ne ""} {format %.4g [expr {$reference * 1e12}]}] \
                [expr {[dict get $state causes $key] eq $::clock_time}] \
                [if {$score ne ""} {format %.4f $score}]]
        }
    } finally {
        rename ::epocharc::spice::tran {}
        rename ::epocharc::criteria::capture {}
        rename ::saved_tran ::epocharc::spice::tran
        rename ::saved_capture ::epocharc::criteria::capture
    }
    return $results
}

test search-4.1 {the reference run records its delay from the clock, and a later step is scored against it} -body {
    set results [stubbed_runs {{reference 2e-9 300e-12} {step 1e-10 360e-12}}]
    set later [lindex $::specs 1]
    list {*}$results [format %.4g [expr {[dict get $later reference] * 1e12}]] \
        [expr {[dict get $later cause] == [dict get $::run_params $::clock_time]}]
} -result {{300 1 -0.1000} {300 1 0.1000} 300 1}

test search-4.2 {a reference run whose output does not switch records no delay, and nothing is scored} -body {
    stubbed_runs {{reference 2e-9 {}} {step 1e-10 360e-12}}
} -result {{{} 0 {}} {{} 0 {}}}

# run_wave with the transient stood in for: each call takes the next of
# the given replies, {wave TEXT} or {error MESSAGE}, and the options of
# every call are kept
proc stubbed_wave {series replies} {
    set stimulus [first_case D/CLK/setup_rising rise]
    set form [dict merge [::epocharc::char::stimulus_pwl $stimulus 1 $::inputs $::outputs 1.8 test brief] {index 1}]
    set key {0 0 1}
    set context [dict create session none path stub.sp kind constraint criterion capture place follow \
        stop 3e-9 step 5e-12 after 1e-9 vdd 1.8 nodes {v(q_1)} forms [dict create $key $form] \
        entries [dict create $key [dict create stimulus $stimulus related_slew 0.01 constrained_slew 0.06 \
            load 0.0005]]]
    if {$series} {
        dict set context series 1
    }
    set state [dict create current {} references {} causes {} log {}]

    rename ::epocharc::spice::tran ::saved_tran
    proc ::epocharc::spice::tran {session args} {
        lappend ::calls $args
        set ::replies [lassign $::replies reply]
        lassign $reply kind text
        if {$kind eq "error"} {
            ::epocharc::fail SPICE $text
        }
        return $text
    }
    set ::calls {}
    set ::replies $replies
    try {
        lassign [::epocharc::char::run_wave $context [dict create $key 2e-10] $state] wave
    } finally {
        rename ::epocharc::spice::tran {}
        rename ::saved_tran ::epocharc::spice::tran
    }
    return $wave
}

set too_small "stub.sp: ngspice reported\n  doAnalyses: TRAN:  Timestep too small; time = 1.80183e-09,\
    timestep = 1.25e-22: trouble with node \"x1.a_1108_47#\"\n  tran simulation(s) aborted"

test search-4.3 {a run that ends with a time step too small is run once more at half the step, which gives the wave} -body {
    set wave [stubbed_wave 1 [list [list error $too_small] {wave halved}]]
    list $wave [lmap call $::calls {dict get $call -step}] \
        [expr {[dict remove [lindex $::calls 0] -step] eq [dict remove [lindex $::calls 1] -step]}]
} -result {halved {5e-12 2.5e-12} 1}

test search-4.4 {any other failure is passed on unchanged and not run again} -body {
    set status [catch {stubbed_wave 1 {{error {stub.sp: ngspice ended without finishing}} {wave halved}}} message options]
    list $status $message [dict get $options -errorcode] [llength $::calls]
} -result {1 {stub.sp: ngspice ended without finishing} {EPOCHARC SPICE} 1}

test search-4.5 {a second time step too small is passed on} -body {
    set status [catch {stubbed_wave 1 [list [list error $too_small] [list error "$too_small again"]]} message options]
    list $status [string match "*Timestep too small*again" $message] [dict get $options -errorcode] \
        [lmap call $::calls {dict get $call -step}]
} -result {1 1 {EPOCHARC SPICE} {5e-12 2.5e-12}}

test search-4.6 {a run on a series deck sets the numeric PWL points of every input source, any other deck sets the params} -body {
    stubbed_wave 1 {{wave series}}
    set series [lindex $::calls 0]
    stubbed_wave 0 {{wave params}}
    set plain [lindex $::calls 0]
    list [dict exists $series -params] [dict get $series -sources] \
        [dict exists $plain -sources] [dict map {name value} [dict get $plain -params] {format %.4g $value}]
} -result {0 {vclk_1 {0 0 9.91666667e-10 0 1.00833333e-09 1.8} vd_1 {0 0 7.5e-10 0 8.5e-10 1.8} vreset_b_1 {0 0 2e-10 0 2.5e-10 1.8}} 0 {tev_1_1 8e-10 rmp_1_1 1e-10 tev_1_2 1e-09 rmp_1_2 1.667e-11 cl_1 5e-16}}

# preambles of a search, on the slow-edge corner of the setup fall table

set slow_entry [dict create {0 0 1} [dict create stimulus [first_case D/CLK/setup_rising fall] \
    related_slew 1.5 constrained_slew 1.5 load 0.0005]]

test search-3.1 {steps played 0.2 ns apart give the setup of steps 1 ns apart within 1 ps} -body {
    set long [searched slow_long halving follow clocked $slow_entry]
    set brief [searched slow_brief halving follow brief $slow_entry]
    set difference [expr {abs([dict get $brief values {0 0 1}] - [dict get $long values {0 0 1}])}]
    list [expr {$difference <= 0.001 ? "within" : $difference}] [expr {[dict get $long values {0 0 1}] > 0.3}]
} -result {within 1}

# Illinois, because it ends within 0.25 ps of the limit, where halving
# ends on a 1 ps grid
test search-3.2 {the settled preamble gives the setup of steps played 1 ns apart within 0.25 ps} -body {
    set played [searched slow_played illinois follow clocked $slow_entry]
    set settled [searched slow_settled illinois follow settled $slow_entry]
    set difference [expr {abs([dict get $settled values {0 0 1}] - [dict get $played values {0 0 1}])}]
    set deck [split [::epocharc::read_text [file join $scratch slow_settled constraint_first.sp]] \n]
    list [expr {$difference <= 0.00025 ? "within" : $difference}] \
        [llength [lsearch -all -glob $deck {.ic v(x1.*}]] [llength [lsearch -all -glob $deck {.ic v(q_1)=*}]]
} -result {within 1 1}

cleanupTests
