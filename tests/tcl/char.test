package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set arcs_file [file join $repo tests cases stimuli sky130_fd_sc_hd__dfrtp_1.arcs]
set found [::epocharc::read_text $arcs_file]
set inputs {CLK D RESET_B}
set outputs {Q}
set cell_record {
    name sky130_fd_sc_hd__dfrtp_1
    ports {CLK D RESET_B VGND VNB VPB VPWR Q}
    supplies {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
    inputs {CLK D RESET_B} outputs {Q}
}

proc arc {id} {
    foreach arc [dict get $::found arcs] {
        if {[dict get $arc id] eq $id} {
            return $arc
        }
    }
    error "no arc $id"
}

proc first_case {id edge} {
    return [lindex [dict get [arc $id] cases $edge] 0]
}

# params for every event of instance 1 at the given 50% times and ramps
proc event_params {times ramps} {
    set params {}
    set number 0
    foreach time $times ramp $ramps {
        incr number
        dict set params tev_1_$number $time
        dict set params rmp_1_$number $ramp
    }
    return $params
}

# stimulus to PWL

test char-1.1 {steps are spaced by the step gap and come before the events} -body {
    set form [::epocharc::char::stimulus_pwl [first_case Q/CLK/rising_edge fall] 1 $inputs $outputs 1.8]
    set base [dict get $form base]
    set params [event_params [list [expr {$base + 0.5e-9}]] {1e-9}]
    set times [::epocharc::char::pwl_times [dict get $form corners] $params test]
    set step_starts {}
    dict for {pin points} $times {
        foreach {start end} [lrange $points 1 end] {
            if {[lindex $end 0] < $base} {
                lappend step_starts [format %.3g [lindex $start 0]]
            }
        }
    }
    list [lsort -real $step_starts] [format %.3g $base]
} -result {{1e-09 2e-09 3e-09 4e-09} 8.05e-09}

test char-1.2 {an event is centred on its time param and lasts its ramp} -body {
    set form [::epocharc::char::stimulus_pwl [first_case Q/CLK/rising_edge rise] 1 $inputs $outputs 1.8]
    set base [dict get $form base]
    set params [event_params [list [expr {$base + 1.25e-9}]] {2.5e-9}]
    set clk [dict get [::epocharc::char::pwl_times [dict get $form corners] $params test] CLK]
    lassign [lrange $clk end-1 end] start end
    list [format %.4g [expr {([lindex $start 0] + [lindex $end 0]) / 2.0 - $base}]] \
        [format %.4g [expr {[lindex $end 0] - [lindex $start 0]}]] [lindex $start 1] [lindex $end 1]
} -result {1.25e-09 2.5e-09 0.0 1.8}

test char-1.3 {a pulse at the ramp length keeps its PWL times rising} -body {
    set form [::epocharc::char::stimulus_pwl [first_case CLK/CLK/min_pulse_width rise] 1 $inputs $outputs 1.8]
    set base [dict get $form base]
    set ramp 2.5e-9
    set first [expr {$base + $ramp / 2.0}]
    set params [event_params [list $first [expr {$first + $ramp}]] [list $ramp $ramp]]
    set clk [dict get [::epocharc::char::pwl_times [dict get $form corners] $params test] CLK]
    set times [lmap point $clk {lindex $point 0}]
    expr {$times eq [lsort -real -unique $times] && [llength $times] == 5}
} -result 1

test char-1.4 {hold and setup edges at both bracket ends stay after the steps} -body {
    set results {}
    foreach {id edge} {D/CLK/hold_rising rise D/CLK/setup_rising fall RESET_B/CLK/removal_rising rise} {
        set stimulus [first_case $id $edge]
        set form [::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8]
        foreach value {2e-9 -2e-9} {
            set entry {related_slew 1.5 constrained_slew 0.01}
            set params [::epocharc::char::search_params $entry $form 1 $value constraint]
            set times [::epocharc::char::pwl_times [dict get $form corners] $params test]
            lassign [::epocharc::char::event_window $form $params] start finish related
            set constrained [expr {[dict get $params tev_1_1] == $related ? [dict get $params tev_1_2] : [dict get $params tev_1_1]}]
            set first [lindex [dict get $stimulus events] 0 2]
            set measured [expr {[string match *constrained* [lindex [dict get $stimulus events] 0]] ?
                $related - $constrained : $constrained - $related}]
            lappend results [expr {$start >= [dict get $form base]}] [format %.3g $measured]
        }
    }
    set results
} -result {1 2e-09 1 -2e-09 1 2e-09 1 -2e-09 1 2e-09 1 -2e-09}

test char-1.5 {event times before the steps end are refused} -body {
    set form [::epocharc::char::stimulus_pwl [first_case Q/CLK/rising_edge fall] 1 $inputs $outputs 1.8]
    ::epocharc::char::pwl_times [dict get $form corners] [event_params {3e-9} {1e-10}] fall.sp
} -returnCodes error -match glob -result {fall.sp: pin CLK has PWL time * after *}

test char-1.6 {a step that changes two pins is refused} -body {
    set stimulus [first_case Q/CLK/rising_edge rise]
    dict set stimulus steps {{CLK 0 D 0 RESET_B 0} {RESET_B 1 D 1}}
    ::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 garbled
} -returnCodes error -match glob -result {garbled: step * does not change exactly one pin}

test char-1.7 {a first step that leaves a pin unset is refused} -body {
    set stimulus [first_case Q/CLK/rising_edge rise]
    dict set stimulus steps {{CLK 0 D 0} {D 1}}
    ::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 garbled
} -returnCodes error -match glob -result {garbled: the first step sets*not every input*}

test char-1.8 {an event on a pin already at its new level is refused} -body {
    set stimulus [first_case Q/CLK/rising_edge rise]
    dict set stimulus events {{pin D edge rise role related}}
    ::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 garbled
} -returnCodes error -result {garbled: pin D is at 1 before its rise event}

test char-1.9 {side pins that the steps do not reach are refused} -body {
    set stimulus [first_case Q/CLK/rising_edge rise]
    dict set stimulus side {D 0 RESET_B 1}
    ::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 garbled
} -returnCodes error -result {garbled: side pin D is not at 0 after the steps}

test char-1.10 {a stimulus without events is refused} -body {
    set stimulus [first_case Q/CLK/rising_edge rise]
    dict unset stimulus events
    ::epocharc::char::stimulus_pwl $stimulus 1 $inputs $outputs 1.8 garbled
} -returnCodes error -result {garbled: the stimulus has no events}

test char-1.11 {an unknown param in a PWL time is refused} -body {
    ::epocharc::char::evaluate {tev_1_1-rmp_1_1/2} {tev_1_1 1e-9}
} -returnCodes error -match glob -result {cannot evaluate 'tev_1_1-rmp_1_1/2'*}

test char-1.12 {instance lines map ports, give every pin its own source and load the output} -body {
    set form [::epocharc::char::stimulus_pwl [first_case Q/CLK/rising_edge rise] 3 $inputs $outputs 1.8]
    set lines [::epocharc::char::instance_lines $cell_record $form 3 Q]
    list [llength $lines] [lindex $lines end-1] [lindex $lines end] \
        [string match {vclk_3 clk_3 0 PWL(0 0 {tev_3_1-rmp_3_1/2} 0 {tev_3_1-rmp_3_1/2+rmp_3_1} 1.8)} [lindex $lines 0]]
} -result {5 {x3 clk_3 d_3 reset_b_3 vgnd vgnd vpwr vpwr q_3 sky130_fd_sc_hd__dfrtp_1} {cl_3 q_3 0 {cl_3}} 1}

# side-state pick

test char-2.1 {the slowest side state wins when listed last} -body {
    ::epocharc::char::slowest {{0.31 0.05 {CLK=0 D=0}} {0.35 0.04 {CLK=1 D=1}}}
} -result {0.35 0.04 {CLK=1 D=1}}

test char-2.2 {the slowest side state wins when listed first} -body {
    ::epocharc::char::slowest {{0.35 0.04 {CLK=1 D=1}} {0.31 0.05 {CLK=0 D=0}}}
} -result {0.35 0.04 {CLK=1 D=1}}

test char-2.3 {negative constraint values pick the larger} -body {
    list [lindex [::epocharc::char::slowest {{-0.2 a} {-0.1 b}}] 1] \
        [lindex [::epocharc::char::slowest {{-0.1 b} {-0.2 a}}] 1]
} -result {b b}

test char-2.4 {a garbled value is refused} -body {
    ::epocharc::char::slowest {{0.3 a} {nan b}}
} -returnCodes error -match glob -result {*'nan' is not a number}

test char-2.5 {nothing to pick from is refused} -body {
    ::epocharc::char::slowest {}
} -returnCodes error -result {no side state to pick from}

test char-2.6 {delay and transition take their own slowest state, in both orders, and the node crossings follow the delay} -body {
    list [::epocharc::char::slowest_figures {{0.31 0.06 {CLK=0 D=0} {n1 0.1}} {0.35 0.04 {CLK=1 D=1} {n1 0.2}}}] \
        [::epocharc::char::slowest_figures {{0.35 0.04 {CLK=1 D=1} {n1 0.2}} {0.31 0.06 {CLK=0 D=0} {n1 0.1}}}]
} -result {{0.35 0.06 {CLK=1 D=1} {CLK=0 D=0} {n1 0.2}} {0.35 0.06 {CLK=1 D=1} {CLK=0 D=0} {n1 0.2}}}

test char-2.7 {a garbled transition is refused} -body {
    ::epocharc::char::slowest_figures {{0.31 0.06 a} {0.35 x b}}
} -returnCodes error -match glob -result {*'x' is not a number}

test char-2.9 {a constraint table takes each entry's slowest side, which changes across the grid, in both orders} -body {
    set low [dict create side {RESET_B 1 SET_B 0}]
    set high [dict create side {RESET_B 1 SET_B 1}]
    set values {{0 0 1} 0.12 {0 0 2} 0.10 {0 1 1} 0.20 {0 1 2} 0.23 {1 0 1} 0.31 {1 0 2} 0.35 {1 1 1} 0.44 {1 1 2} 0.41}
    set swapped {}
    dict for {key value} $values {
        dict set swapped [lreplace $key end end [expr {3 - [lindex $key end]}]] $value
    }
    set first [::epocharc::char::search_table [dict create stimuli [list $low $high] kind constraint \
        index_1 {0.01 0.5} index_2 {0.01 0.5}] $values]
    set second [::epocharc::char::search_table [dict create stimuli [list $high $low] kind constraint \
        index_1 {0.01 0.5} index_2 {0.01 0.5}] $swapped]
    list [dict get $first values] [dict get $first side] [expr {$first eq $second}]
} -result {{{0.12 0.23} {0.35 0.44}} {{{RESET_B=1 SET_B=0} {RESET_B=1 SET_B=1}} {{RESET_B=1 SET_B=1} {RESET_B=1 SET_B=0}}} 1}

# grid limits on the pins

test char-2.8 {outputs take the largest load and inputs the largest slew, whatever the table order} -body {
    set limits_found {inputs {CLK D} arcs {
        {id Q/CLK/rising_edge pin Q related_pin CLK}
        {id D/CLK/setup_rising pin D related_pin CLK}
        {id Q/D/combinational pin Q related_pin D}}}
    set limit_arcs {
        Q/CLK/rising_edge {cell_rise {index_1 {0.01 1.5} index_2 {0.0005 0.17}}
                           cell_fall {index_1 {0.01 1.2} index_2 {0.0005 0.2}}}
        D/CLK/setup_rising {rise_constraint {index_1 {0.01 0.5} index_2 {0.01 1.6}}}
        Q/D/combinational {cell_rise {index_1 {0.01 0.9} index_2 {0.0005 0.1}}}}
    set pins [::epocharc::char::grid_limits $limits_found $limit_arcs {CLK {capacitance 0.002}}]
    list [dict get $pins Q max_capacitance] [dict get $pins CLK max_transition] \
        [dict get $pins CLK capacitance] [dict get $pins D max_transition] [dict exists $pins Q max_transition]
} -result {0.2 1.5 0.002 1.6 0}

# grid refinement

proc grid_values {slews loads function} {
    set values {}
    foreach point [::epocharc::char::needed_points $slews $loads] {
        lassign $point s l
        dict set values [::epocharc::char::key $s $l] [list [apply $function $s $l] 0.1]
    }
    return $values
}

test char-3.1 {a grid of 7 by 7 needs its rows and the interval-centre rows} -body {
    set slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    set loads {0.0005 0.00132718 0.00352282 0.00935082 0.0248204 0.0658824 0.174876}
    llength [::epocharc::char::needed_points $slews $loads]
} -result 127

test char-3.2 {a bilinear table adds no points} -body {
    set values [grid_values {0.1 0.5 1.5} {0.001 0.01 0.1} {{s l} {expr {0.2 + 0.3 * $s + 2.0 * $l + 5.0 * $s * $l}}}]
    ::epocharc::char::midpoint_misses {0.1 0.5 1.5} {0.001 0.01 0.1} $values
} -result {}

test char-3.3 {curvature along the slew splits the slew only} -body {
    set values [grid_values {0.1 0.5 1.5} {0.001 0.01 0.1} {{s l} {expr {0.2 + 0.5 * $s * $s + 2.0 * $l}}}]
    set misses [::epocharc::char::midpoint_misses {0.1 0.5 1.5} {0.001 0.01 0.1} $values]
    list [lsort -unique [lmap miss $misses {dict get $miss split_slew}]] \
        [lsort -unique [lmap miss $misses {dict get $miss split_load}]] \
        [::epocharc::char::refined {0.1 0.5 1.5} {0.001 0.01 0.1} $misses]
} -result {1 0 {{0.1 0.3 0.5 1 1.5} {0.001 0.01 0.1}}}

test char-3.4 {curvature along the load splits the load only} -body {
    set values [grid_values {0.1 0.5 1.5} {0.001 0.01 0.1} {{s l} {expr {0.2 + 0.1 * $s + 40.0 * $l * $l}}}]
    set misses [::epocharc::char::midpoint_misses {0.1 0.5 1.5} {0.001 0.01 0.1} $values]
    list [lsort -unique [lmap miss $misses {dict get $miss split_slew}]] \
        [lsort -unique [lmap miss $misses {dict get $miss split_load}]] \
        [lindex [::epocharc::char::refined {0.1 0.5 1.5} {0.001 0.01 0.1} $misses] 1]
} -result {0 1 {0.001 0.01 0.055 0.1}}

# one interval whose centre is set off its bilinear value by a chosen share
proc centre_case {share} {
    set values {}
    foreach s {0.1 0.2 0.15} {
        foreach l {0.01 0.02 0.015} {
            dict set values [::epocharc::char::key $s $l] [list 1.0 0.1]
        }
    }
    dict set values [::epocharc::char::key 0.15 0.015] [list [expr {1.0 / (1.0 - $share)}] 0.1]
    llength [::epocharc::char::midpoint_misses {0.1 0.2} {0.01 0.02} $values]
}

test char-3.5 {a centre just past 2% is a miss} -body {
    centre_case 0.0201
} -result 1

test char-3.6 {a centre just inside 2% is not a miss} -body {
    centre_case 0.0199
} -result 0

test char-3.7 {a small value misses at 2% too, with no absolute floor} -body {
    set values {}
    foreach s {0.1 0.2 0.15} {
        foreach l {0.01 0.02 0.015} {
            dict set values [::epocharc::char::key $s $l] [list 0.02 0.1]
        }
    }
    dict set values [::epocharc::char::key 0.15 0.015] [list 0.0203 0.1]
    set inside [llength [::epocharc::char::midpoint_misses {0.1 0.2} {0.01 0.02} $values]]
    dict set values [::epocharc::char::key 0.15 0.015] [list 0.0205 0.1]
    list $inside [llength [::epocharc::char::midpoint_misses {0.1 0.2} {0.01 0.02} $values]]
} -result {0 1}

test char-3.8 {a missing centre value is an error} -body {
    set values [grid_values {0.1 0.5} {0.001 0.01} {{s l} {expr {1.0}}}]
    dict unset values [::epocharc::char::key 0.3 0.0055]
    ::epocharc::char::midpoint_misses {0.1 0.5} {0.001 0.01} $values
} -returnCodes error -result {no simulated value at slew 0.3 ns, load 0.0055 pF}

# pulse-width floors through the side-state pick

proc pulse_search {} {
    return [dict create kind pulse index_1 {0.01 0.5} \
        stimuli [list [dict create side {D 0}] [dict create side {D 1}]]]
}

test char-3.10 {a floor is marked where the picked state sits at it, not where another state is slower} -body {
    set values {{0 1} 0.15 {0 2} 0.19 {1 1} 0.833334 {1 2} 0.8}
    set table [::epocharc::char::search_table [pulse_search] $values {{0 1} {1 1} {1 2}}]
    list [dict get $table values] [dict get $table side] [dict get $table floor]
} -result {{{0.19 0.833334}} {{D=1 D=0}} {{0 1}}}

test char-3.11 {the same with the states in the other order} -body {
    set values {{0 1} 0.19 {0 2} 0.15 {1 1} 0.8 {1 2} 0.833334}
    set table [::epocharc::char::search_table [pulse_search] $values {{0 2} {1 1} {1 2}}]
    list [dict get $table values] [dict get $table side] [dict get $table floor]
} -result {{{0.19 0.833334}} {{D=0 D=1}} {{0 1}}}

test char-3.12 {a constraint table carries no floor} -body {
    set search [dict create kind constraint index_1 {0.01} index_2 {0.01} stimuli [list [dict create side {}]]]
    dict exists [::epocharc::char::search_table $search {{0 0 1} 0.07}] floor
} -result 0

# pin capacitance stimulus

test char-4.1 {pin caps hold other pins low and the clear inactive} -body {
    set result {}
    foreach pin {CLK D RESET_B} {
        set stimulus [::epocharc::char::pincap_stimulus $found $pin]
        ::epocharc::char::check_stimulus $stimulus $inputs $outputs test
        lappend result $pin [dict get $stimulus side]
    }
    set result
} -result {CLK {D 0 RESET_B 1} D {CLK 0 RESET_B 1} RESET_B {CLK 0 D 0}}

test char-4.3 {a gate pin's capacitance is taken in the side state of its arc} -body {
    set result {}
    foreach gate {nand2_1 mux2_1} {
        set gate_name sky130_fd_sc_hd__$gate
        define_cell $gate_name -netlist [file join $repo netlists $gate_name.spice]
        set gate_found [discover_arcs $gate_name]
        foreach pin [dict get $gate_found inputs] {
            set stimulus [::epocharc::char::pincap_stimulus $gate_found $pin]
            ::epocharc::char::check_stimulus $stimulus [dict get $gate_found inputs] [dict get $gate_found outputs] test
            lappend result $pin [dict get $stimulus side]
        }
    }
    set result
} -result {A {B 1} B {A 1} A0 {A1 0 S 0} A1 {A0 0 S 1} S {A0 0 A1 1}}

test char-4.2 {a clear that is not a single pin is refused} -body {
    set garbled $found
    dict set garbled group attributes clear {!RESET_B & CLK}
    ::epocharc::char::inactive_levels $garbled
} -returnCodes error -match glob -result {clear '!RESET_B & CLK' is not a single pin*}

# worker jobs on ngspice

read_kit sky130_fd_sc_hd -corner tt_025C_1v80
set cell_name sky130_fd_sc_hd__dfrtp_1
define_cell $cell_name -netlist [file join $repo netlists $cell_name.spice]
set kit $::epocharc::kit
set record $::epocharc::cells($cell_name)
set scratch [::epocharc::build_path tests char]
file delete -force $scratch

proc in_folder {name script} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        return [uplevel 1 $script]
    } finally {
        cd $here
    }
}

proc job_spec {args} {
    return [dict merge [dict create kit $::kit temp 25.0 cell $::record] $args]
}

test char-5.1 {a delay row grows with load, and light and heavy loads differ in both figures} -body {
    in_folder delay {
        set result [::epocharc::char::delay_job [job_spec stimulus [first_case Q/CLK/rising_edge rise] \
            count 2 rows {{0.01 {0.0005 0.174876}}} title "test row"]]
    }
    lassign [dict get $result points] light heavy
    list [dict get $result ok] [expr {[lindex $heavy 2] > 2 * [lindex $light 2]}] \
        [expr {[lindex $heavy 3] > 10 * [lindex $light 3]}] [expr {[lindex $light 2] > 0.1}]
} -result {1 1 1 1}

test char-5.2 {an output that does not switch stops the delay table, naming the deck} -body {
    set stimulus [dict get [arc Q/CLK/rising_edge] opposite]
    dict set stimulus to 1
    in_folder stuck {
        set result [::epocharc::char::delay_job [job_spec stimulus $stimulus count 1 \
            rows {{0.01 {0.0005}}} title "stuck output"]]
    }
    list [dict get $result ok] [string match "*[file join $scratch stuck delay.sp]: q_1 ends at*not at its high rail" \
        [dict get $result error]]
} -result {0 1}

# the committed sample holds -0.127747 ns at this entry
test char-5.3 {a hold entry searches both ends and twelve steps, lands within 2 ps of the sample and is not refined} -body {
    set entry [dict create stimulus [first_case D/CLK/hold_rising fall] related_slew 0.5 \
        constrained_slew 0.5 load 0.0005]
    in_folder hold {
        set result [::epocharc::char::constraint_job [job_spec kind constraint criterion keep \
            entries [dict create {1 1 1} $entry] title "hold fall"]]
        set log [split [string trim [::epocharc::read_text search.log]] \n]
    }
    set value [dict get $result values {1 1 1}]
    list [dict get $result ok] [dict get $result calls] [llength $log] \
        [expr {abs($value - -0.127747) <= 0.002 ? "within" : $value}] \
        [dict exists $result index_1] [dict exists $result grid]
} -result {1 14 14 within 0 0}

# char-5.3 is a listed miss on its value, so its grid check is kept apart
test char-5.6 {a job whose spec gives no grid returns its search unrefined} -body {
    set entry [dict create stimulus [first_case D/CLK/hold_rising fall] related_slew 0.5 \
        constrained_slew 0.5 load 0.0005]
    in_folder hold {
        set result [::epocharc::char::constraint_job [job_spec kind constraint criterion keep \
            entries [dict create {1 1 1} $entry] title "hold fall"]]
    }
    lsort [dict keys $result]
} -result {calls floors ok values}

test char-5.4 {a search whose passing end fails stops the table, naming the deck} -body {
    set stimulus [dict get [arc D/CLK/hold_rising] opposite]
    dict set stimulus from 1
    dict set stimulus to 0
    dict set stimulus steps {{CLK 0 D 1 RESET_B 0} {RESET_B 1} {CLK 1} {CLK 0} {D 0} {RESET_B 0}}
    dict set stimulus side {RESET_B 0}
    set entry [dict create stimulus $stimulus related_slew 0.01 constrained_slew 0.01 load 0.0005]
    in_folder held {
        set result [::epocharc::char::constraint_job [job_spec kind constraint criterion keep \
            entries [dict create {0 0 1} $entry] title "held in reset"]]
    }
    list [dict get $result ok] [dict get $result error]
} -result [list 0 "[file join $scratch held constraint_all.sp], entry 0 0 1: both ends of the bracket fail"]

# the committed sample's values, which the pytest hand check of CLK holds
# to a charge integrated by ngspice itself
test char-5.5 {pin capacitance of every input is within 2% of the sample, rise and fall apart} -body {
    set pins [dict create]
    foreach pin {CLK D RESET_B} {
        dict set pins $pin [::epocharc::char::pincap_stimulus $found $pin]
    }
    in_folder pincap {
        set result [::epocharc::char::pincap_job [job_spec pins $pins title "pins"]]
    }
    set sample {
        CLK {0.001878912 0.001683174} D {0.00208087 0.00185736} RESET_B {0.00373777 0.003738193}
    }
    set checks {}
    dict for {pin caps} [dict get $result pins] {
        lassign [dict get $sample $pin] rise fall
        dict with caps {
            lappend checks $pin [expr {abs($rise_capacitance - $rise) <= 0.02 * $rise &&
                abs($fall_capacitance - $fall) <= 0.02 * $fall &&
                abs($capacitance - ($rise_capacitance + $fall_capacitance) / 2) < 1e-12}]
        }
    }
    list [dict get $result ok] $checks
} -result {1 {CLK 1 D 1 RESET_B 1}}

# char_arcs on a small grid; the kit grid is replaced for the test so
# that refinement has work to do in a few transients

proc small_grid {cell_name pin related timing_type table} {
    switch -glob -- $table {
        cell_* - *_transition { return {index_1 {0.01 1.5} index_2 {0.0005 0.174876}} }
        default { return {index_1 {0.01 1.5} index_2 {0.5}} }
    }
}

# every arc confirmed unless a verdict is given for it
proc with_small_grid {arcs script {verdicts {}}} {
    set ::epocharc::discovery($::cell_name) [dict replace $::found arcs $arcs]
    set confirmed [dict create]
    foreach arc $arcs {
        set verdict {pass 1 reason ""}
        if {[dict exists $verdicts [dict get $arc id]]} {
            set verdict [dict get $verdicts [dict get $arc id]]
        }
        dict set confirmed [dict get $arc id] $verdict
    }
    set ::epocharc::confirmations($::cell_name) [dict create cell $::cell_name arcs $confirmed]
    rename ::epocharc::kit::cell_grid ::kit_cell_grid
    proc ::epocharc::kit::cell_grid {args} {small_grid {*}$args}
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::epocharc::kit::cell_grid {}
        rename ::kit_cell_grid ::epocharc::kit::cell_grid
    }
}

test char-6.1 {char_arcs refines a coarse delay grid and a constraint table, and writes its JSON} -body {
    set rising [arc Q/CLK/rising_edge]
    dict set rising cases [dict create rise [dict get $rising cases rise]]
    dict set rising tables {cell_rise rise_transition}
    with_small_grid [list $rising [arc RESET_B/CLK/recovery_rising]] {
        char_arcs -corner tt_025C_1v80 -jobs 2 $cell_name
    }
    set result $::epocharc::tables(tt_025C_1v80,$cell_name)
    set delay [dict get $result arcs Q/CLK/rising_edge cell_rise]
    set recovery [dict get $result arcs RESET_B/CLK/recovery_rising rise_constraint]
    set grid [dict get $result grid Q/CLK/rising_edge rise]
    set refined [dict get $result constraint_grid RESET_B/CLK/recovery_rising rise_constraint]
    set rows [llength [dict get $recovery index_1]]
    set json [::json::json2dict [::epocharc::read_text [::epocharc::build_path char tt_025C_1v80 $cell_name.json]]]
    list [expr {[llength [dict get $delay index_1]] > 2 || [llength [dict get $delay index_2]] > 2}] \
        [expr {[dict get $grid rounds] <= 3}] \
        [expr {[llength [dict get $delay values]] == [llength [dict get $delay index_1]]}] \
        [lsort -unique [concat {*}[dict get $delay side]]] \
        [expr {$rows > 2 && [llength [dict get $recovery values]] == $rows}] [dict get $recovery index_2] \
        [lindex [dict get $recovery side] 0 0] \
        [expr {[dict get $refined related] == $rows && [dict get $refined constrained] == 1}] \
        [expr {[dict get $refined rounds] <= $::epocharc::char::constraint_rounds}] \
        [lsort [dict keys [dict get $result pins]]] \
        [expr {[dict get $result stats transients] + [dict get $result stats cached] > 0}] \
        [dict get $json cell] [dict keys [dict get $json arcs]] \
        [dict exists $json constraint_grid RESET_B/CLK/recovery_rising rise_constraint misses]
} -result {1 1 1 {{D=1 RESET_B=1}} 1 0.5 D=1 1 1 {CLK D Q RESET_B} 1 sky130_fd_sc_hd__dfrtp_1 {Q/CLK/rising_edge RESET_B/CLK/recovery_rising} 1}

test char-6.2 {a stopped table leaves its arc out, keeps the others and fails the command} -body {
    set broken [arc D/CLK/hold_rising]
    set stimulus [dict get $broken opposite]
    dict set stimulus from 1
    dict set stimulus steps {{CLK 0 D 1 RESET_B 0} {RESET_B 1} {CLK 1} {CLK 0} {D 0} {RESET_B 0}}
    dict set stimulus side {RESET_B 0}
    dict set broken cases [dict create rise [list $stimulus]]
    dict set broken tables {rise_constraint}
    set status [catch {
        with_small_grid [list $broken [arc RESET_B/CLK/recovery_rising]] {
            char_arcs -corner tt_025C_1v80 -jobs 2 $cell_name
        }
    } message]
    set result $::epocharc::tables(tt_025C_1v80,$cell_name)
    list $status $message [dict keys [dict get $result arcs]] \
        [string match "*constraint_first.sp, entry * both ends of the bracket fail" [dict get $result omitted D/CLK/hold_rising]]
} -result {1 {char_arcs: stopped tables, none written: sky130_fd_sc_hd__dfrtp_1 D/CLK/hold_rising} RESET_B/CLK/recovery_rising 1}

test char-6.4 {an arc whose confirmation failed is neither characterised nor written, and is named} -body {
    set rising [arc Q/CLK/rising_edge]
    dict set rising cases [dict create rise [dict get $rising cases rise]]
    dict set rising tables {cell_rise rise_transition}
    with_small_grid [list $rising [arc RESET_B/CLK/recovery_rising]] {
        char_arcs -corner tt_025C_1v80 -jobs 2 $cell_name
    } {RESET_B/CLK/recovery_rising {pass 0 reason "opposite: output leaves the low rail band"}}
    set result $::epocharc::tables(tt_025C_1v80,$cell_name)
    set json [::json::json2dict [::epocharc::read_text [::epocharc::build_path char tt_025C_1v80 $cell_name.json]]]
    list [dict keys [dict get $result arcs]] [dict get $result omitted] [dict get $json omitted]
} -result {Q/CLK/rising_edge {RESET_B/CLK/recovery_rising {confirmation failed: opposite: output leaves the low rail band}} {RESET_B/CLK/recovery_rising {confirmation failed: opposite: output leaves the low rail band}}}

test char-6.5 {a cell never confirmed, or an arc the confirmation lacks, stops char_arcs} -body {
    set ::epocharc::discovery($cell_name) [dict replace $found arcs [list [arc RESET_B/CLK/recovery_rising]]]
    unset -nocomplain ::epocharc::confirmations($cell_name)
    set none [list [catch {char_arcs -corner tt_025C_1v80 $cell_name} message] $message]
    set ::epocharc::confirmations($cell_name) [dict create arcs {Q/CLK/rising_edge {pass 1 reason ""}}]
    list $none [catch {char_arcs -corner tt_025C_1v80 $cell_name} message] $message
} -result {{1 {char_arcs: sky130_fd_sc_hd__dfrtp_1 has no confirmation (run confirm_arcs first)}} 1 {char_arcs: sky130_fd_sc_hd__dfrtp_1 arc RESET_B/CLK/recovery_rising has no confirmation (run confirm_arcs again)}}

test char-6.3 {char_arcs refuses a corner it cannot run and a cell without discovery} -body {
    list [catch {char_arcs -corner tt_125C_1v80_scaled $cell_name} one] $one \
        [catch {char_arcs -corner tt_025C_1v80 sky130_fd_sc_hd__nocell_1} two] $two
} -result {1 {char_arcs: tt_125C_1v80_scaled is not a corner that ngspice runs directly} 1 {char_arcs: sky130_fd_sc_hd__nocell_1 has no discovery (run discover_arcs first)}}

test char-6.6 {a setting outside its choices is a usage error} -body {
    list [catch {char_arcs -corner tt_025C_1v80 -preamble clocked $cell_name} one] $one \
        [catch {char_arcs -corner tt_025C_1v80 -search regula $cell_name} two] [string match *-search* $two] \
        [catch {char_arcs -corner tt_025C_1v80 -loads column $cell_name} three] [string match *-loads*row*point* $three]
} -match glob -result {1 {*-preamble must be long or short*} 1 1 1 1}

test char-6.7 {an arc selection keeps the named arcs and edges, in both orders, and refuses an unknown arc} -body {
    set picked [::epocharc::char::selected $found {D/CLK/setup_rising:rise Q/CLK/rising_edge} test]
    set reversed [::epocharc::char::selected $found {Q/CLK/rising_edge D/CLK/setup_rising:rise} test]
    list [lmap arc [dict get $picked arcs] {list [dict get $arc id] [dict keys [dict get $arc cases]]}] \
        [expr {$picked eq $reversed}] \
        [catch {::epocharc::char::selected $found {Q/CLK/falling_edge} test} message] $message
} -result {{{Q/CLK/rising_edge {rise fall}} {D/CLK/setup_rising rise}} 1 1 {char_arcs: test has no confirmed arc Q/CLK/falling_edge}}

cleanupTests
