namespace eval ::epocharc::char {
    # timeline, in seconds
    variable timing {step_gap 1e-9 step_ramp 5e-11 settle 4e-9 after 5e-9}
    variable delay_step 5e-12
    variable constraint_step 1e-11
    variable pincap_step 5e-12
    variable bracket 2e-9

    # grid refinement: the interpolation share of the 5% or 2 ps bound
    variable midpoint_limit 0.02
    variable rounds 3

    variable constraint_load 0.0005
    variable pincap_slew 0.1
    variable guard 1e-15
}

proc ::epocharc::char::ramp {slew} {
    return [expr {$slew * 1e-9 / 0.6}]
}

proc ::epocharc::char::node {pin index} {
    return "[string tolower $pin]_$index"
}

proc ::epocharc::char::side_label {side} {
    return [join [lmap {pin level} $side {string cat $pin = $level}]]
}

proc ::epocharc::char::key {args} {
    return [join [lmap value $args {format %.9g $value}] " "]
}

proc ::epocharc::char::midpoint {low high} {
    return [format %.6g [expr {($low + $high) / 2.0}]]
}

# stimulus checks and pin levels after the steps
proc ::epocharc::char::check_stimulus {stimulus inputs outputs what} {
    foreach key {side steps events output from to} {
        if {![dict exists $stimulus $key]} {
            ::epocharc::fail STIMULUS "$what: the stimulus has no $key"
        }
    }
    set steps [dict get $stimulus steps]
    if {![llength $steps]} {
        ::epocharc::fail STIMULUS "$what: the stimulus has no steps"
    }
    set first [lindex $steps 0]
    if {[lsort [dict keys $first]] ne [lsort $inputs]} {
        ::epocharc::fail STIMULUS "$what: the first step sets [lsort [dict keys $first]], not every input\
            ([lsort $inputs])"
    }
    set levels [dict create]
    foreach pin $inputs {
        dict set levels $pin [dict get $first $pin]
    }
    foreach step [lrange $steps 1 end] {
        if {[dict size $step] != 1} {
            ::epocharc::fail STIMULUS "$what: step '$step' does not change exactly one pin"
        }
        lassign $step pin level
        if {$pin ni $inputs} {
            ::epocharc::fail STIMULUS "$what: step '$step' names $pin, which is not an input"
        }
        dict set levels $pin $level
    }
    dict for {pin level} $levels {
        if {$level ni {0 1}} {
            ::epocharc::fail STIMULUS "$what: pin $pin is set to '$level', not 0 or 1"
        }
    }
    dict for {pin level} [dict get $stimulus side] {
        if {![dict exists $levels $pin] || [dict get $levels $pin] != $level} {
            ::epocharc::fail STIMULUS "$what: side pin $pin is not at $level after the steps"
        }
    }
    if {[dict get $stimulus output] ni $outputs} {
        ::epocharc::fail STIMULUS "$what: output [dict get $stimulus output] is not an output of the cell"
    }
    foreach key {from to} {
        if {[dict get $stimulus $key] ni {0 1}} {
            ::epocharc::fail STIMULUS "$what: $key '[dict get $stimulus $key]' is not 0 or 1"
        }
    }
    if {![llength [dict get $stimulus events]]} {
        ::epocharc::fail STIMULUS "$what: the stimulus has no events"
    }
    set now $levels
    foreach event [dict get $stimulus events] {
        foreach key {pin edge role} {
            if {![dict exists $event $key]} {
                ::epocharc::fail STIMULUS "$what: event '$event' has no $key"
            }
        }
        set pin [dict get $event pin]
        if {$pin ni $inputs} {
            ::epocharc::fail STIMULUS "$what: event pin $pin is not an input"
        }
        switch -- [dict get $event edge] {
            rise { set before 0 }
            fall { set before 1 }
            default { ::epocharc::fail STIMULUS "$what: event edge '[dict get $event edge]' is not rise or fall" }
        }
        if {[dict get $event role] ni {related constrained pulse}} {
            ::epocharc::fail STIMULUS "$what: event role '[dict get $event role]' is unknown"
        }
        if {[dict get $now $pin] != $before} {
            ::epocharc::fail STIMULUS "$what: pin $pin is at [dict get $now $pin] before its [dict get $event edge] event"
        }
        dict set now $pin [expr {1 - $before}]
    }
    return $levels
}

# PWL corners of one instance. Event corners are expressions over the
# params tev_I_J (50% time of event J) and rmp_I_J (its ramp), written so
# that ngspice and Tcl read them alike.
proc ::epocharc::char::stimulus_pwl {stimulus index inputs outputs vdd {what stimulus}} {
    variable timing
    variable guard
    check_stimulus $stimulus $inputs $outputs $what
    set gap [dict get $timing step_gap]
    set step_ramp [dict get $timing step_ramp]
    if {$step_ramp >= $gap} {
        ::epocharc::fail STIMULUS "$what: step ramp $step_ramp is not shorter than the step gap $gap"
    }

    # steps
    set steps [dict get $stimulus steps]
    set levels [dict create]
    set corners [dict create]
    foreach pin $inputs {
        set level [dict get [lindex $steps 0] $pin]
        dict set levels $pin $level
        dict set corners $pin [list [list 0 [expr {$level * $vdd}]]]
    }
    set time 0.0
    foreach step [lrange $steps 1 end] {
        set time [expr {$time + $gap}]
        lassign $step pin level
        set old [dict get $levels $pin]
        if {$old == $level} {
            continue
        }
        dict lappend corners $pin [list $time [expr {$old * $vdd}]] \
            [list [expr {$time + $step_ramp}] [expr {$level * $vdd}]]
        dict set levels $pin $level
    }
    set base [expr {$time + $step_ramp + [dict get $timing settle]}]

    # events
    set events {}
    set last_end [dict create]
    set number 0
    foreach event [dict get $stimulus events] {
        incr number
        set pin [dict get $event pin]
        set tev "tev_${index}_$number"
        set rmp "rmp_${index}_$number"
        set start "$tev-$rmp/2"
        if {[dict exists $last_end $pin]} {
            set start "max($start,[dict get $last_end $pin]+$guard)"
        }
        set end "$start+$rmp"
        set old [dict get $levels $pin]
        set new [expr {1 - $old}]
        dict lappend corners $pin [list $start [expr {$old * $vdd}]] [list $end [expr {$new * $vdd}]]
        dict set levels $pin $new
        dict set last_end $pin "($end)"
        lappend events [dict merge $event [dict create time $tev ramp $rmp]]
    }
    return [dict create corners $corners events $events base $base]
}

proc ::epocharc::char::evaluate {text params} {
    if {[string is double -strict $text]} {
        return $text
    }
    set body [regsub -all {\m[a-z]+_[0-9]+(_[0-9]+)?\M} $text {$value(&)}]
    array set value $params
    if {[catch {expr $body} result]} {
        ::epocharc::fail STIMULUS "cannot evaluate '$text': $result"
    }
    return $result
}

# numeric corner times
proc ::epocharc::char::pwl_times {corners params what} {
    set result [dict create]
    dict for {pin points} $corners {
        set previous ""
        set numbers {}
        foreach point $points {
            lassign $point time level
            set time [evaluate $time $params]
            if {$previous ne "" && $time <= $previous} {
                ::epocharc::fail STIMULUS "$what: pin $pin has PWL time $time after $previous"
            }
            lappend numbers [list $time $level]
            set previous $time
        }
        dict set result $pin $numbers
    }
    return $result
}

proc ::epocharc::char::pwl_text {points} {
    set words {}
    foreach point $points {
        lassign $point time level
        if {[string is double -strict $time]} {
            lappend words [format %.6g $time]
        } else {
            lappend words "{$time}"
        }
        lappend words [format %.6g $level]
    }
    return "PWL([join $words])"
}

# one instance
proc ::epocharc::char::instance_lines {cell pwl index output} {
    set lines {}
    dict for {pin points} [dict get $pwl corners] {
        lappend lines "v[node $pin $index] [node $pin $index] 0 [pwl_text $points]"
    }
    set nodes {}
    set supplies [dict get $cell supplies]
    foreach port [dict get $cell ports] {
        if {[dict exists $supplies $port]} {
            switch -- [dict get $supplies $port] {
                primary_power - nwell { lappend nodes vpwr }
                primary_ground - pwell { lappend nodes vgnd }
                default {
                    ::epocharc::fail DECK "supply $port has an unknown kind [dict get $supplies $port]"
                }
            }
        } else {
            lappend nodes [node $port $index]
        }
    }
    lappend lines "x$index [join $nodes] [dict get $cell name]"
    if {$output ne ""} {
        lappend lines "cl_$index [node $output $index] 0 {cl_$index}"
    }
    return $lines
}

proc ::epocharc::char::param_lines {params} {
    set lines {}
    set groups [dict create]
    dict for {name value} $params {
        regexp {_([0-9]+)} $name -> index
        dict lappend groups $index "$name=[format %.9g $value]"
    }
    dict for {index words} $groups {
        lappend lines ".param [join $words]"
    }
    return $lines
}

# a worker process starts with no cell records, so the record travels in
# the job and is put in place before the copy is made
proc ::epocharc::char::netlist_copy {cell folder} {
    set name [dict get $cell name]
    if {![info exists ::epocharc::cells($name)]} {
        set ::epocharc::cells($name) $cell
    }
    return [::epocharc::deck::cell_copy $name $folder]
}

proc ::epocharc::char::write_deck {template title spec instances params {extra {}}} {
    set cell [dict get $spec cell]
    set kit [dict get $spec kit]
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set vdd [dict get $kit vdd]
    set cell_file [file tail [netlist_copy $cell [pwd]]]

    set lines {}
    set forms [dict create]
    set index 0
    foreach instance $instances {
        incr index
        set stimulus [dict get $instance stimulus]
        set pwl [stimulus_pwl $stimulus $index $inputs $outputs $vdd "$title, instance $index"]
        dict set forms $index $pwl
        set output [expr {[dict exists $instance load] ? [dict get $stimulus output] : ""}]
        lappend lines {*}[instance_lines $cell $pwl $index $output]
        pwl_times [dict get $pwl corners] $params "$title, instance $index"
    }
    set map [dict merge [dict create \
        TITLE $title \
        CELL [dict get $cell name] \
        HEADER [::epocharc::deck::header $kit [dict get $spec temp] $cell_file] \
        VDD [dict get $kit vdd] \
        PARAMS [join [param_lines $params] \n] \
        INSTANCES [join $lines \n]] $extra]
    set text [::epocharc::deck::fill $template $map]
    set path [file join [pwd] $template.sp]
    ::epocharc::write_text $path $text
    return [dict create path $path forms $forms]
}

# grid refinement

proc ::epocharc::char::midpoints {values} {
    set result {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [midpoint $low $high]
    }
    return $result
}

# points to simulate
proc ::epocharc::char::needed_points {slews loads} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    set all_loads [lsort -real [concat $loads [midpoints $loads]]]
    foreach slew [midpoints $slews] {
        foreach load $all_loads {
            lappend points [list $slew $load]
        }
    }
    return $points
}

proc ::epocharc::char::midpoint_error {simulated estimate} {
    variable midpoint_limit
    set error [expr {abs($simulated - $estimate)}]
    set allowed [expr {$midpoint_limit * abs($simulated)}]
    return [list [expr {$error > $allowed}] [expr {$simulated == 0 ? $error : $error / abs($simulated)}]]
}

# Each centre miss splits the axis whose own edge midpoint also misses,
# or the worse axis when neither does.
proc ::epocharc::char::midpoint_misses {slews loads values} {
    return [dict get [midpoint_check $slews $loads $values] misses]
}

proc ::epocharc::char::midpoint_check {slews loads values} {
    set misses {}
    set grid_worst 0.0
    set mid_slews [midpoints $slews]
    set mid_loads [midpoints $loads]
    for {set i 0} {$i < [llength $mid_slews]} {incr i} {
        set s0 [lindex $slews $i]
        set s1 [lindex $slews $i+1]
        set sm [lindex $mid_slews $i]
        for {set j 0} {$j < [llength $mid_loads]} {incr j} {
            set l0 [lindex $loads $j]
            set l1 [lindex $loads $j+1]
            set lm [lindex $mid_loads $j]
            set figure_count [llength [point $values $sm $lm]]
            set worst 0.0
            set failed 0
            set split_slew 0
            set split_load 0
            set slew_worst 0.0
            set load_worst 0.0
            for {set f 0} {$f < $figure_count} {incr f} {
                set corners [lmap {s l} [list $s0 $l0 $s0 $l1 $s1 $l0 $s1 $l1] {
                    lindex [point $values $s $l] $f
                }]
                set centre [lindex [point $values $sm $lm] $f]
                lassign [midpoint_error $centre [expr {([::tcl::mathop::+ {*}$corners]) / 4.0}]] over error
                set worst [expr {max($worst, $error)}]
                set grid_worst [expr {max($grid_worst, $error)}]
                if {!$over} {
                    continue
                }
                set failed 1
                foreach load [list $l0 $l1] {
                    set edge [lindex [point $values $sm $load] $f]
                    set estimate [expr {([lindex [point $values $s0 $load] $f] + [lindex [point $values $s1 $load] $f]) / 2.0}]
                    lassign [midpoint_error $edge $estimate] edge_over edge_error
                    set slew_worst [expr {max($slew_worst, $edge_error)}]
                    if {$edge_over} {
                        set split_slew 1
                    }
                }
                set estimate [expr {([lindex [point $values $sm $l0] $f] + [lindex [point $values $sm $l1] $f]) / 2.0}]
                lassign [midpoint_error $centre $estimate] edge_over edge_error
                set load_worst [expr {max($load_worst, $edge_error)}]
                if {$edge_over} {
                    set split_load 1
                }
            }
            if {!$failed} {
                continue
            }
            if {!$split_slew && !$split_load} {
                if {$slew_worst >= $load_worst} {
                    set split_slew 1
                } else {
                    set split_load 1
                }
            }
            lappend misses [dict create slew $sm load $lm error $worst \
                split_slew $split_slew split_load $split_load]
        }
    }
    return [dict create misses $misses worst $grid_worst]
}

proc ::epocharc::char::point {values slew load} {
    set where [key $slew $load]
    if {![dict exists $values $where]} {
        ::epocharc::fail GRID "no simulated value at slew $slew ns, load $load pF"
    }
    return [dict get $values $where]
}

proc ::epocharc::char::refined {slews loads misses} {
    foreach miss $misses {
        if {[dict get $miss split_slew] && [dict get $miss slew] ni $slews} {
            lappend slews [dict get $miss slew]
        }
        if {[dict get $miss split_load] && [dict get $miss load] ni $loads} {
            lappend loads [dict get $miss load]
        }
    }
    return [list [lsort -real $slews] [lsort -real $loads]]
}

# side-state pick

proc ::epocharc::char::slowest {candidates} {
    if {![llength $candidates]} {
        ::epocharc::fail PICK "no side state to pick from"
    }
    set best ""
    foreach candidate $candidates {
        set value [lindex $candidate 0]
        if {![string is double -strict $value] || $value != $value} {
            ::epocharc::fail PICK "side-state value '$value' is not a number"
        }
        if {$best eq "" || $value > [lindex $best 0]} {
            set best $candidate
        }
    }
    return $best
}

# Delay and transition each take their own slowest side state, because the
# state with the largest delay can switch across a table while the others
# differ in slew by several percent, which leaves steps in a transition table
# taken from the delay's state.
proc ::epocharc::char::slowest_figures {candidates} {
    set delay [slowest [lmap candidate $candidates {list [lindex $candidate 0] [lindex $candidate 2]}]]
    set transition [slowest [lmap candidate $candidates {list [lindex $candidate 1] [lindex $candidate 2]}]]
    return [list [lindex $delay 0] [lindex $transition 0] [lindex $delay 1] [lindex $transition 1]]
}

# measurement of one instance

proc ::epocharc::char::levels {kit} {
    set vdd [dict get $kit vdd]
    set thresholds [dict get $kit thresholds]
    set result [dict create vdd $vdd]
    foreach edge {rise fall} {
        dict set result $edge [dict create \
            middle [expr {[dict get $thresholds output_$edge] / 100.0 * $vdd}] \
            lower [expr {[dict get $thresholds slew_lower_$edge] / 100.0 * $vdd}] \
            upper [expr {[dict get $thresholds slew_upper_$edge] / 100.0 * $vdd}]]
    }
    return $result
}

proc ::epocharc::char::wave_key {node} {
    return "v($node)"
}

proc ::epocharc::char::measure_delay {wave node stimulus tev rmp stop levels deck} {
    if {[catch {measured_delay $wave $node $stimulus $tev $rmp $stop $levels $deck} result options]} {
        if {[string first $deck $result] < 0} {
            set result "$deck: $result"
        }
        return -options $options $result
    }
    return $result
}

# the end is taken a picosecond short of the stop time, because wrdata
# rounds the last time point
proc ::epocharc::char::measured_delay {wave node stimulus tev rmp stop levels deck} {
    set vdd [dict get $levels vdd]
    set stop [expr {$stop - 1e-12}]
    set from [dict get $stimulus from]
    set to [dict get $stimulus to]
    set start [expr {$tev - $rmp / 2.0}]
    set key [wave_key $node]
    set before [::epocharc::wave::value $wave $key $start]
    if {![::epocharc::criteria::in_band $before $from $vdd]} {
        ::epocharc::fail RUN "$deck: $node is at [format %.4g $before] V when the event starts,\
            not at its [::epocharc::criteria::rail_name $from] rail"
    }
    set final [::epocharc::wave::value $wave $key $stop]
    if {![::epocharc::criteria::in_band $final $to $vdd]} {
        ::epocharc::fail RUN "$deck: $node ends at [format %.4g $final] V,\
            not at its [::epocharc::criteria::rail_name $to] rail"
    }
    set edge [expr {$to ? "rise" : "fall"}]
    set marks [dict get $levels $edge]
    set middle [::epocharc::wave::cross $wave $key [dict get $marks middle] $edge -after $start]
    if {$to} {
        set first [::epocharc::wave::cross $wave $key [dict get $marks lower] $edge -after $start]
        set second [::epocharc::wave::cross $wave $key [dict get $marks upper] $edge -after $first]
    } else {
        set first [::epocharc::wave::cross $wave $key [dict get $marks upper] $edge -after $start]
        set second [::epocharc::wave::cross $wave $key [dict get $marks lower] $edge -after $first]
    }
    return [list [expr {($middle - $tev) * 1e9}] [expr {($second - $first) * 1e9}]]
}

# worker jobs; each returns {ok 1 ...} or {ok 0 error TEXT} so that one
# stopped table leaves the others standing

proc ::epocharc::char::guarded {script} {
    if {[catch {uplevel 1 $script} result options]} {
        catch {::epocharc::spice::close}
        return [dict create ok 0 error $result]
    }
    return [dict merge [dict create ok 1] $result]
}

proc ::epocharc::char::delay_job {spec} {
    guarded {
        variable timing
        variable delay_step
        set kit [dict get $spec kit]
        set cell [dict get $spec cell]
        set stimulus [dict get $spec stimulus]
        set count [dict get $spec count]
        set rows [dict get $spec rows]
        set levels [levels $kit]
        set pwl [stimulus_pwl $stimulus 0 [dict get $cell inputs] [dict get $cell outputs] [dict get $kit vdd]]
        set base [dict get $pwl base]

        set row_params [list]
        foreach row $rows {
            lassign $row slew loads
            set rmp [ramp $slew]
            set params [dict create]
            for {set i 1} {$i <= $count} {incr i} {
                set load [lindex $loads [expr {min($i, [llength $loads]) - 1}]]
                dict set params tev_${i}_1 [expr {$base + $rmp / 2.0}]
                dict set params rmp_${i}_1 $rmp
                dict set params cl_$i [expr {$load * 1e-12}]
            }
            lappend row_params $params
        }
        set instances [lrepeat $count [dict create stimulus $stimulus load 1]]
        set deck [write_deck delay [dict get $spec title] $spec $instances [lindex $row_params 0]]
        set path [dict get $deck path]
        set nodes {}
        for {set i 1} {$i <= $count} {incr i} {
            lappend nodes [wave_key [node [dict get $stimulus output] $i]]
        }

        set session [::epocharc::spice::open $path]
        set points {}
        foreach row $rows params $row_params {
            lassign $row slew loads
            dict for {index form} [dict get $deck forms] {
                pwl_times [dict get $form corners] $params "$path, instance $index"
            }
            set rmp [ramp $slew]
            set tev [expr {$base + $rmp / 2.0}]
            set stop [expr {$tev + $rmp / 2.0 + [dict get $timing after]}]
            set wave [::epocharc::spice::tran $session -params $params -stop $stop \
                -step $delay_step -nodes $nodes]
            set i 0
            foreach load $loads {
                incr i
                lassign [measure_delay $wave [node [dict get $stimulus output] $i] $stimulus \
                    $tev $rmp $stop $levels $path] delay transition
                lappend points [list $slew $load $delay $transition]
            }
        }
        ::epocharc::spice::close $session
        dict create points $points
    }
}

# event times for a searched value
proc ::epocharc::char::search_params {entry form index value kind} {
    variable bracket
    set events [dict get $form events]
    set base [dict get $form base]
    set params [dict create]
    if {$kind eq "pulse"} {
        set rmp [ramp [dict get $entry slew]]
        set first [expr {$base + $rmp / 2.0}]
        dict set params tev_${index}_1 $first
        dict set params rmp_${index}_1 $rmp
        dict set params tev_${index}_2 [expr {$first + $value}]
        dict set params rmp_${index}_2 $rmp
        return $params
    }
    set related_rmp [ramp [dict get $entry related_slew]]
    set constrained_rmp [ramp [dict get $entry constrained_slew]]
    set related [expr {$base + $bracket + ($related_rmp + $constrained_rmp) / 2.0}]
    set number 0
    set seen_related 0
    foreach event $events {
        incr number
        switch -- [dict get $event role] {
            related {
                dict set params tev_${index}_$number $related
                dict set params rmp_${index}_$number $related_rmp
                set seen_related 1
            }
            constrained {
                # before the related edge: value = t(related) - t(constrained)
                set time [expr {$seen_related ? $related + $value : $related - $value}]
                dict set params tev_${index}_$number $time
                dict set params rmp_${index}_$number $constrained_rmp
            }
            default {
                ::epocharc::fail STIMULUS "constraint event role [dict get $event role] is unknown"
            }
        }
    }
    if {[dict size $params] != 4} {
        ::epocharc::fail STIMULUS "a constraint stimulus needs one related and one constrained event"
    }
    return $params
}

proc ::epocharc::char::event_window {form params} {
    set start ""
    set related ""
    set end ""
    foreach event [dict get $form events] {
        set tev [dict get $params [dict get $event time]]
        set rmp [dict get $params [dict get $event ramp]]
        set begin [expr {$tev - $rmp / 2.0}]
        if {$start eq "" || $begin < $start} {
            set start $begin
        }
        if {$end eq "" || $tev + $rmp / 2.0 > $end} {
            set end [expr {$tev + $rmp / 2.0}]
        }
        if {[dict get $event role] eq "related"} {
            set related $tev
        }
    }
    return [list $start $end $related]
}

proc ::epocharc::char::constraint_job {spec} {
    guarded {
        variable timing
        variable bracket
        variable constraint_step
        variable guard
        set kit [dict get $spec kit]
        set cell [dict get $spec cell]
        set kind [dict get $spec kind]
        set criterion [dict get $spec criterion]
        set entries [dict get $spec entries]
        set vdd [dict get $kit vdd]

        # brackets and forms
        set keys [dict keys $entries]
        set ends [dict create]
        set forms [dict create]
        set index 0
        foreach key $keys {
            incr index
            set entry [dict get $entries $key]
            set form [stimulus_pwl [dict get $entry stimulus] $index [dict get $cell inputs] \
                [dict get $cell outputs] $vdd]
            dict set forms $key [dict merge $form [dict create index $index]]
            if {$kind eq "pulse"} {
                set low [expr {[ramp [dict get $entry slew]] + $guard}]
                dict set ends $key [dict create pass [expr {$low + $bracket}] fail $low]
            } else {
                dict set ends $key [dict create pass $bracket fail [expr {-$bracket}]]
            }
        }

        # one stop time for every step, from the latest event of any bracket end
        set latest 0.0
        dict for {key form} $forms {
            foreach end {pass fail} {
                set params [search_params [dict get $entries $key] $form [dict get $form index] \
                    [dict get $ends $key $end] $kind]
                lassign [event_window $form $params] start finish
                set latest [expr {max($latest, $finish)}]
            }
        }
        set stop [expr {$latest + [dict get $timing after]}]

        set instances [lmap key $keys {dict create stimulus [dict get $entries $key stimulus] load 1}]
        set start_values [dict map {key bracket_ends} $ends {dict get $bracket_ends pass}]
        set deck [write_deck constraint [dict get $spec title] $spec $instances \
            [all_search_params $entries $forms $start_values $kind]]
        set path [dict get $deck path]
        set nodes [lmap key $keys {wave_key [node [dict get $entries $key stimulus output] [dict get $forms $key index]]}]

        set session [::epocharc::spice::open $path]
        set state [dict create session $session path $path entries $entries forms $forms kind $kind \
            criterion $criterion stop $stop nodes $nodes vdd $vdd current $start_values references {} causes {} log {}]
        set ::epocharc::char::search_state $state
        try {
            set found [::epocharc::bisect::search $ends $::epocharc::bisect::steps \
                ::epocharc::char::judge $path -lower [expr {$kind eq "pulse" ? "accept" : "error"}]]
        } finally {
            set state $::epocharc::char::search_state
            ::epocharc::write_text [file join [pwd] search.log] "[join [dict get $state log] \n]\n"
        }
        ::epocharc::spice::close $session

        set values [dict create]
        dict for {key value} [dict get $found values] {
            dict set values $key [expr {$value * 1e9}]
        }
        dict create values $values calls [dict get $found calls] floors [dict get $found floors]
    }
}

proc ::epocharc::char::all_search_params {entries forms values kind} {
    set params [dict create]
    dict for {key form} $forms {
        set params [dict merge $params [search_params [dict get $entries $key] $form \
            [dict get $form index] [dict get $values $key] $kind]]
        dict set params cl_[dict get $form index] [expr {[dict get $entries $key load] * 1e-12}]
    }
    return $params
}

# one transient for every entry of the table
proc ::epocharc::char::judge {phase values} {
    variable search_state
    variable constraint_step
    set state $search_state
    set path [dict get $state path]
    set entries [dict get $state entries]
    set forms [dict get $state forms]
    set kind [dict get $state kind]
    set current [dict get $state current]
    set params [all_search_params $entries $forms [dict merge $current $values] $kind]
    dict for {key form} $forms {
        pwl_times [dict get $form corners] $params "$path, entry $key"
    }
    set wave [::epocharc::spice::tran [dict get $state session] -params $params \
        -stop [dict get $state stop] -step $constraint_step -nodes [dict get $state nodes]]

    set verdicts [dict create]
    dict for {key value} $values {
        set form [dict get $forms $key]
        set stimulus [dict get $entries $key stimulus]
        lassign [event_window $form $params] start finish related
        set node [wave_key [node [dict get $stimulus output] [dict get $form index]]]
        set spec [dict create vdd [dict get $state vdd] from [dict get $stimulus from] \
            to [dict get $stimulus to] start $start end [expr {[dict get $state stop] - 1e-12}]]
        set criterion [dict get $state criterion]
        if {$criterion ne "stay"} {
            if {$phase eq "pass_end"} {
                dict set spec reference ""
            } else {
                dict set spec reference [dict get $state references $key]
            }
            if {$criterion eq "pulse"} {
                set cause [expr {$phase eq "pass_end" ? "" : [dict get $state causes $key]}]
                dict set spec cause [expr {$cause eq "" ? $start : [dict get $params $cause]}]
            } else {
                dict set spec cause $related
            }
        }
        set verdict [::epocharc::criteria::$criterion $wave $node $spec]

        # the pass end is the undisturbed run that later steps compare with
        if {$phase eq "pass_end" && $criterion ne "stay" && [dict get $verdict pass] &&
                [dict get $stimulus from] != [dict get $stimulus to]} {
            set delay [dict get $verdict delay]
            if {$criterion eq "pulse"} {
                set crossed [expr {$start + $delay}]
                set cause ""
                foreach event [dict get $form events] {
                    if {[dict get $params [dict get $event time]] <= $crossed} {
                        set cause [dict get $event time]
                    }
                }
                if {$cause eq ""} {
                    ::epocharc::fail RUN "$path: entry $key switches before its first pulse edge"
                }
                dict set state causes $key $cause
                set delay [expr {$crossed - [dict get $params $cause]}]
            }
            dict set state references $key $delay
        } elseif {$phase eq "pass_end"} {
            dict set state references $key ""
            dict set state causes $key ""
        }
        if {[dict get $verdict pass]} {
            dict set current $key $value
        }
        dict set verdicts $key [dict get $verdict pass]
        dict lappend state log [format "%s %s %.6g ns %s: %s" $phase $key [expr {$value * 1e9}] \
            [expr {[dict get $verdict pass] ? "pass" : "fail"}] [dict get $verdict reason]]
    }
    dict set state current $current
    set search_state $state
    return $verdicts
}

# pin capacitance
proc ::epocharc::char::inactive_levels {found} {
    set levels [dict create]
    set group [dict get $found group]
    if {![dict exists $group attributes]} {
        return $levels
    }
    foreach name {clear preset} {
        if {![dict exists $group attributes $name]} {
            continue
        }
        set text [string trim [dict get $group attributes $name]]
        if {[regexp {^!\s*([A-Za-z_][A-Za-z0-9_]*)$} $text -> pin] ||
            [regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*'$} $text -> pin]} {
            dict set levels $pin 1
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)$} $text -> pin]} {
            dict set levels $pin 0
        } else {
            ::epocharc::fail STIMULUS "$name '$text' is not a single pin, so its inactive level is unknown"
        }
    }
    return $levels
}

# other inputs low, asynchronous pins inactive
proc ::epocharc::char::pincap_stimulus {found pin} {
    set inputs [dict get $found inputs]
    set start ""
    foreach arc [dict get $found arcs] {
        dict for {edge stimuli} [dict get $arc cases] {
            if {[llength $stimuli]} {
                set start [lindex $stimuli 0]
                break
            }
        }
        if {$start ne ""} {
            break
        }
    }
    if {$start eq ""} {
        ::epocharc::fail STIMULUS "[dict get $found cell] has no stimulus to start from"
    }
    set steps [dict get $start steps]
    set levels [dict create]
    foreach step $steps {
        set levels [dict merge $levels $step]
    }
    set inactive [inactive_levels $found]
    set side [dict create]
    foreach other $inputs {
        if {$other eq $pin} {
            continue
        }
        dict set side $other [expr {[dict exists $inactive $other] ? [dict get $inactive $other] : 0}]
    }
    foreach {name level} [concat $side [list $pin 0]] {
        if {[dict get $levels $name] != $level} {
            lappend steps [list $name $level]
            dict set levels $name $level
        }
    }
    set output [lindex [dict get $found outputs] 0]
    return [dict create side $side steps $steps \
        events [list [list pin $pin edge rise role related] [list pin $pin edge fall role related]] \
        output $output from 0 to 0]
}

proc ::epocharc::char::pincap_job {spec} {
    guarded {
        variable pincap_slew
        variable pincap_step
        variable timing
        set kit [dict get $spec kit]
        set cell [dict get $spec cell]
        set vdd [dict get $kit vdd]
        set pins [dict get $spec pins]
        set rmp [ramp $pincap_slew]
        set gap [expr {$rmp + 3e-9}]

        set params [dict create]
        set instances {}
        set index 0
        set stop 0.0
        dict for {pin stimulus} $pins {
            incr index
            lappend instances [dict create stimulus $stimulus]
            set form [stimulus_pwl $stimulus $index [dict get $cell inputs] [dict get $cell outputs] $vdd]
            set first [expr {[dict get $form base] + $rmp / 2.0}]
            set params [dict merge $params [dict create tev_${index}_1 $first rmp_${index}_1 $rmp \
                tev_${index}_2 [expr {$first + $gap}] rmp_${index}_2 $rmp]]
            set stop [expr {max($stop, $first + 2.0 * $gap)}]
        }
        set deck [write_deck pincap [dict get $spec title] $spec $instances $params]
        set path [dict get $deck path]
        set nodes {}
        set index 0
        foreach pin [dict keys $pins] {
            incr index
            lappend nodes "i(v[node $pin $index])"
        }

        set session [::epocharc::spice::open $path]
        set wave [::epocharc::spice::tran $session -params $params -stop $stop -step $pincap_step -nodes $nodes]
        ::epocharc::spice::close $session

        set result [dict create]
        set index 0
        foreach pin [dict keys $pins] node $nodes {
            incr index
            # Charge is taken only while the pin ramps, so that each edge keeps its
            # own Miller share. Over a settled edge rise and fall would be equal.
            set rise_start [expr {[dict get $params tev_${index}_1] - $rmp / 2.0}]
            set fall_start [expr {[dict get $params tev_${index}_2] - $rmp / 2.0}]
            set rise [expr {abs([::epocharc::wave::integral $wave $node $rise_start \
                [expr {$rise_start + $rmp}]]) / $vdd * 1e12}]
            set fall [expr {abs([::epocharc::wave::integral $wave $node $fall_start \
                [expr {$fall_start + $rmp}]]) / $vdd * 1e12}]
            dict set result $pin [dict create rise_capacitance $rise fall_capacitance $fall \
                capacitance [expr {($rise + $fall) / 2.0}]]
        }
        dict create pins $result
    }
}

# planning and assembly in the calling process

proc ::epocharc::char::arc_class {timing_type} {
    switch -glob -- $timing_type {
        rising_edge - falling_edge - combinational - combinational_rise - combinational_fall -
        clear - preset - three_state_enable - three_state_disable { return delay }
        setup_* - hold_* - recovery_* - removal_* { return constraint }
        min_pulse_width { return pulse }
    }
    ::epocharc::fail CHAR "timing type $timing_type has no characterisation method"
}

proc ::epocharc::char::job_name {args} {
    return [regsub -all {[^A-Za-z0-9]+} [join $args _] _]
}

proc ::epocharc::char::run_jobs {jobs job_count stats_var} {
    upvar 1 $stats_var stats
    if {![llength $jobs]} {
        return [dict create]
    }
    set options {}
    if {$job_count ne ""} {
        set options [list -jobs $job_count]
    }
    set results [::epocharc::pool::run $jobs {*}$options]
    set run_stats [::epocharc::pool::stats]
    dict for {key value} $run_stats {
        if {[string is double -strict $value]} {
            dict set stats $key [expr {([dict exists $stats $key] ? [dict get $stats $key] : 0) + $value}]
        }
    }
    return $results
}

proc ::epocharc::char::delay_groups {found cell_name} {
    set groups {}
    foreach arc [dict get $found arcs] {
        if {[arc_class [dict get $arc timing_type]] ne "delay"} {
            continue
        }
        dict for {edge stimuli} [dict get $arc cases] {
            set names {}
            foreach table [list cell_$edge ${edge}_transition] {
                if {$table in [dict get $arc tables]} {
                    lappend names $table
                }
            }
            if {![llength $names] || ![llength $stimuli]} {
                continue
            }
            set grid [::epocharc::kit::cell_grid $cell_name [dict get $arc pin] [dict get $arc related_pin] \
                [dict get $arc timing_type] [lindex $names 0]]
            lappend groups [dict create arc [dict get $arc id] edge $edge tables $names stimuli $stimuli \
                slews [dict get $grid index_1] loads [dict get $grid index_2] \
                points [dict create] done 0 failed "" misses {} rounds 0 worst 0.0]
        }
    }
    return $groups
}

proc ::epocharc::char::search_tables {found cell_name} {
    variable constraint_load
    set tables {}
    foreach arc [dict get $found arcs] {
        set class [arc_class [dict get $arc timing_type]]
        if {$class eq "delay"} {
            continue
        }
        dict for {edge stimuli} [dict get $arc cases] {
            set table ${edge}_constraint
            if {$table ni [dict get $arc tables] || ![llength $stimuli]} {
                continue
            }
            set grid [::epocharc::kit::cell_grid $cell_name [dict get $arc pin] [dict get $arc related_pin] \
                [dict get $arc timing_type] $table]
            set entries [dict create]
            set related [dict get $grid index_1]
            set constrained [expr {$class eq "pulse" ? {} : [dict get $grid index_2]}]
            for {set i 0} {$i < [llength $related]} {incr i} {
                set n 0
                foreach stimulus $stimuli {
                    incr n
                    if {$class eq "pulse"} {
                        dict set entries "$i $n" [dict create stimulus $stimulus \
                            slew [lindex $related $i] load $constraint_load]
                        continue
                    }
                    for {set j 0} {$j < [llength $constrained]} {incr j} {
                        dict set entries "$i $j $n" [dict create stimulus $stimulus \
                            related_slew [lindex $related $i] constrained_slew [lindex $constrained $j] \
                            load $constraint_load]
                    }
                }
            }
            lappend tables [dict create arc [dict get $arc id] edge $edge table $table kind $class \
                criterion [::epocharc::criteria::for_timing_type [dict get $arc timing_type]] \
                index_1 $related index_2 $constrained stimuli $stimuli entries $entries]
        }
    }
    return $tables
}

# jobs for missing delay points
proc ::epocharc::char::delay_jobs {group group_index round base_spec work} {
    set jobs {}
    set needed [needed_points [dict get $group slews] [dict get $group loads]]
    set n 0
    foreach stimulus [dict get $group stimuli] {
        incr n
        set known [expr {[dict exists $group points $n] ? [dict get $group points $n] : {}}]
        set rows [dict create]
        foreach point $needed {
            lassign $point slew load
            if {![dict exists $known [key $slew $load]]} {
                dict lappend rows $slew $load
            }
        }
        set by_count [dict create]
        dict for {slew loads} $rows {
            dict lappend by_count [llength $loads] [list $slew $loads]
        }
        dict for {count row_list} $by_count {
            set id [job_name r$round delay [dict get $group arc] [dict get $group edge] s$n n$count]
            set title "[dict get $group arc] [dict get $group edge], side [side_label [dict get $stimulus side]], round $round"
            set spec [dict merge $base_spec [dict create stimulus $stimulus count $count rows $row_list \
                title $title]]
            lappend jobs [dict create id $id folder [file join $work $id] \
                command [list ::epocharc::char::delay_job $spec] group $group_index side $n]
        }
    }
    return $jobs
}

proc ::epocharc::char::pool_jobs {jobs} {
    return [lmap job $jobs {dict create id [dict get $job id] folder [dict get $job folder] \
        command [dict get $job command]}]
}

# slowest side state per point
proc ::epocharc::char::merged_points {group} {
    set merged [dict create]
    set n 0
    foreach stimulus [dict get $group stimuli] {
        incr n
        set label [side_label [dict get $stimulus side]]
        dict for {where figures} [dict get $group points $n] {
            lappend candidates($where) [list {*}$figures $label]
        }
    }
    foreach where [array names candidates] {
        if {[llength $candidates($where)] != $n} {
            continue
        }
        dict set merged $where [slowest_figures $candidates($where)]
    }
    return $merged
}

proc ::epocharc::char::delay_tables {group} {
    set merged [merged_points $group]
    set slews [dict get $group slews]
    set loads [dict get $group loads]
    set delays {}
    set transitions {}
    set delay_sides {}
    set transition_sides {}
    foreach slew $slews {
        set delay_row {}
        set transition_row {}
        set delay_side_row {}
        set transition_side_row {}
        foreach load $loads {
            lassign [point $merged $slew $load] delay transition delay_label transition_label
            lappend delay_row [format %.6g $delay]
            lappend transition_row [format %.6g $transition]
            lappend delay_side_row $delay_label
            lappend transition_side_row $transition_label
        }
        lappend delays $delay_row
        lappend transitions $transition_row
        lappend delay_sides $delay_side_row
        lappend transition_sides $transition_side_row
    }
    set edge [dict get $group edge]
    set result [dict create]
    foreach table [dict get $group tables] {
        if {$table eq "cell_$edge"} {
            dict set result $table [dict create index_1 $slews index_2 $loads values $delays side $delay_sides]
        } else {
            dict set result $table [dict create index_1 $slews index_2 $loads values $transitions side $transition_sides]
        }
    }
    return $result
}

# An entry whose search passed at the ramp length is marked as a floor,
# because a full-swing pulse can be no shorter, so it is no measured limit.
proc ::epocharc::char::search_table {search values {floors {}}} {
    set stimuli [dict get $search stimuli]
    set labels [lmap stimulus $stimuli {side_label [dict get $stimulus side]}]
    set pulse [expr {[dict get $search kind] eq "pulse"}]
    set index_2 [expr {$pulse ? {} : [dict get $search index_2]}]
    set columns [expr {$pulse ? 1 : [llength $index_2]}]

    set rows {}
    set sides {}
    set floor_rows {}
    for {set i 0} {$i < [llength [dict get $search index_1]]} {incr i} {
        set row {}
        set side_row {}
        set floor_row {}
        for {set j 0} {$j < $columns} {incr j} {
            set candidates {}
            for {set n 1} {$n <= [llength $stimuli]} {incr n} {
                set where [expr {$pulse ? "$i $n" : "$i $j $n"}]
                lappend candidates [list [dict get $values $where] [lindex $labels $n-1] \
                    [expr {$where in $floors}]]
            }
            lassign [slowest $candidates] value label floor
            lappend row [format %.6g $value]
            lappend side_row $label
            lappend floor_row $floor
        }
        lappend rows $row
        lappend sides $side_row
        lappend floor_rows $floor_row
    }

    # a pulse-width table is one row over the related-pin slews
    if {$pulse} {
        set rows [list [concat {*}$rows]]
        set sides [list [concat {*}$sides]]
        return [dict create index_1 [dict get $search index_1] index_2 $index_2 values $rows side $sides \
            floor [list [concat {*}$floor_rows]]]
    }
    return [dict create index_1 [dict get $search index_1] index_2 $index_2 values $rows side $sides]
}

# arcs whose confirmation passed, and the others with the failing reason
proc ::epocharc::char::confirmed {cell_name found} {
    if {![info exists ::epocharc::confirmations($cell_name)]} {
        ::epocharc::fail CHAR "char_arcs: $cell_name has no confirmation (run confirm_arcs first)"
    }
    set verdicts [dict get $::epocharc::confirmations($cell_name) arcs]
    set kept {}
    set left_out [dict create]
    foreach arc [dict get $found arcs] {
        set arc_id [dict get $arc id]
        if {![dict exists $verdicts $arc_id]} {
            ::epocharc::fail CHAR "char_arcs: $cell_name arc $arc_id has no confirmation (run confirm_arcs again)"
        }
        set verdict [dict get $verdicts $arc_id]
        if {[dict get $verdict pass]} {
            lappend kept $arc
        } else {
            dict set left_out $arc_id "confirmation failed: [dict get $verdict reason]"
        }
    }
    return [list [dict replace $found arcs $kept] $left_out]
}

proc ::epocharc::char::cell {cell_name corner kit temp job_count} {
    variable rounds
    set discovered $::epocharc::discovery($cell_name)
    lassign [confirmed $cell_name $discovered] found left_out
    set record [::epocharc::require_cell "char_arcs" $cell_name]
    set base_spec [dict create kit $kit temp $temp cell $record]
    set work [::epocharc::build_path work $corner $cell_name]
    file delete -force $work
    set stats [dict create]

    # pin capacitance needs only a reachable state, so any discovered
    # stimulus serves, confirmed or not
    set groups [delay_groups $found $cell_name]
    set searches [search_tables $found $cell_name]
    set pins [dict create]
    foreach pin [dict get $found inputs] {
        dict set pins $pin [pincap_stimulus $discovered $pin]
    }

    # first round: pin caps, every constraint and pulse search, delay grids
    set jobs {}
    set id [job_name pincap]
    lappend jobs [dict create id $id folder [file join $work $id] \
        command [list ::epocharc::char::pincap_job [dict merge $base_spec \
            [dict create pins $pins title "$cell_name input pins"]]]]
    set index 0
    foreach search $searches {
        set id [job_name [dict get $search kind] [dict get $search arc] [dict get $search edge]]
        set title "[dict get $search arc] [dict get $search table]"
        set spec [dict merge $base_spec [dict create kind [dict get $search kind] \
            criterion [dict get $search criterion] entries [dict get $search entries] title $title]]
        lappend jobs [dict create id $id folder [file join $work $id] \
            command [list ::epocharc::char::constraint_job $spec] search $index]
        incr index
    }

    set stopped [dict create]
    for {set round 1} {$round <= $rounds} {incr round} {
        set index 0
        foreach group $groups {
            if {![dict get $group done] && [dict get $group failed] eq ""} {
                lappend jobs {*}[delay_jobs $group $index $round $base_spec $work]
            }
            incr index
        }
        if {![llength $jobs]} {
            break
        }
        set results [run_jobs [pool_jobs $jobs] $job_count stats]

        foreach job $jobs {
            set result [dict get $results [dict get $job id]]
            set failed [expr {![dict get $result ok]}]
            if {[dict get $job id] eq "pincap"} {
                if {$failed} {
                    dict lappend stopped "pin capacitance" [dict get $result error]
                } else {
                    set pin_caps [dict get $result pins]
                }
            } elseif {[dict exists $job search]} {
                set k [dict get $job search]
                set search [lindex $searches $k]
                if {$failed} {
                    dict set search failed [dict get $result error]
                } else {
                    dict set search values [dict get $result values]
                    dict set search floors [dict get $result floors]
                }
                lset searches $k $search
            } else {
                set k [dict get $job group]
                set group [lindex $groups $k]
                if {$failed} {
                    dict set group failed [dict get $result error]
                } else {
                    foreach point [dict get $result points] {
                        lassign $point slew load delay transition
                        dict set group points [dict get $job side] [key $slew $load] [list $delay $transition]
                    }
                }
                lset groups $k $group
            }
        }
        set jobs {}

        # midpoint check of every delay grid
        set index 0
        foreach group $groups {
            if {![dict get $group done] && [dict get $group failed] eq ""} {
                dict set group rounds $round
                set check [midpoint_check [dict get $group slews] [dict get $group loads] \
                    [lmap_points [merged_points $group]]]
                set misses [dict get $check misses]
                dict set group worst [dict get $check worst]
                if {![llength $misses]} {
                    dict set group done 1
                } elseif {$round < $rounds} {
                    lassign [refined [dict get $group slews] [dict get $group loads] $misses] slews loads
                    dict set group slews $slews
                    dict set group loads $loads
                } else {
                    dict set group done 1
                    dict set group misses $misses
                }
                lset groups $index $group
            }
            incr index
        }
    }

    # assembly
    set arcs [dict create]
    set grid [dict create]
    foreach group $groups {
        set arc_id [dict get $group arc]
        if {[dict get $group failed] ne ""} {
            dict lappend stopped $arc_id "[dict get $group edge] delay: [dict get $group failed]"
            continue
        }
        dict for {table value} [delay_tables $group] {
            dict set arcs $arc_id $table $value
        }
        dict set grid $arc_id [dict get $group edge] [dict create rounds [dict get $group rounds] \
            slews [llength [dict get $group slews]] loads [llength [dict get $group loads]] \
            worst [format %.4f [dict get $group worst]] \
            misses [lmap miss [dict get $group misses] {
                list [dict get $miss slew] [dict get $miss load] [format %.4f [dict get $miss error]]
            }]]
    }
    foreach search $searches {
        set arc_id [dict get $search arc]
        if {[dict exists $search failed]} {
            dict lappend stopped $arc_id "[dict get $search table]: [dict get $search failed]"
            continue
        }
        dict set arcs $arc_id [dict get $search table] [search_table $search [dict get $search values] \
            [dict get $search floors]]
    }
    set omitted $left_out
    dict for {arc_id reasons} $stopped {
        if {$arc_id eq "pin capacitance"} {
            continue
        }
        dict unset arcs $arc_id
        dict set omitted $arc_id [join $reasons "; "]
    }
    set pins [grid_limits $found $arcs [expr {[info exists pin_caps] ? $pin_caps : {}}]]
    set result [dict create cell $cell_name corner $corner arcs $arcs \
        pins $pins \
        stats [dict create transients [stat $stats transients] cached [stat $stats cached] \
            sessions [stat $stats sessions] core_seconds [format %.1f [stat $stats core_seconds]]] \
        grid $grid omitted $omitted]
    return [list $result $stopped]
}

# STA extrapolates past the last index, so each output is limited to the
# largest load and each input to the largest slew that was simulated
proc ::epocharc::char::grid_limits {found arcs pins} {
    foreach arc [dict get $found arcs] {
        set arc_id [dict get $arc id]
        if {![dict exists $arcs $arc_id]} {
            continue
        }
        dict for {table grid} [dict get $arcs $arc_id] {
            set slew [::tcl::mathfunc::max {*}[dict get $grid index_1]]
            if {$table in {cell_rise cell_fall rise_transition fall_transition}} {
                set load [::tcl::mathfunc::max {*}[dict get $grid index_2]]
                set output [dict get $arc pin]
                if {![info exists largest_load($output)] || $load > $largest_load($output)} {
                    set largest_load($output) $load
                }
            } elseif {[llength [dict get $grid index_2]]} {
                set constrained [::tcl::mathfunc::max {*}[dict get $grid index_2]]
                set pin [dict get $arc pin]
                if {![info exists largest_slew($pin)] || $constrained > $largest_slew($pin)} {
                    set largest_slew($pin) $constrained
                }
            }
            set related [dict get $arc related_pin]
            if {![info exists largest_slew($related)] || $slew > $largest_slew($related)} {
                set largest_slew($related) $slew
            }
        }
    }
    foreach pin [array names largest_load] {
        dict set pins $pin max_capacitance $largest_load($pin)
    }
    foreach pin [array names largest_slew] {
        if {$pin in [dict get $found inputs]} {
            dict set pins $pin max_transition $largest_slew($pin)
        }
    }
    return $pins
}

proc ::epocharc::char::stat {stats key} {
    return [expr {[dict exists $stats $key] ? [dict get $stats $key] : 0}]
}

proc ::epocharc::char::lmap_points {merged} {
    set figures [dict create]
    dict for {where values} $merged {
        dict set figures $where [lrange $values 0 1]
    }
    return $figures
}

proc ::epocharc::char::json {result} {
    set table {object {index_1 {list number} index_2 {list number} values {list {list number}}
        side {list {list string}} floor {list {list bool}}}}
    set type [list object [list cell string corner string \
        arcs [list dict [list dict $table]] \
        pins {dict {object {rise_capacitance number fall_capacitance number capacitance number
            max_capacitance number max_transition number}}} \
        stats {object {transients number cached number sessions number core_seconds number}} \
        grid {dict {dict {object {rounds number slews number loads number worst number
            misses {list {list number}}}}}} \
        omitted {dict string}]]
    return [::epocharc::json_value $result $type]
}

::epocharc::define_cmd_args "char_arcs" {-corner corner [-jobs count] [cell ...]}

proc ::epocharc::char_arcs {args} {
    variable discovery
    variable tables
    parse_key_args "char_arcs" args keys {-corner -jobs} flags {}
    if {![info exists keys(-corner)]} {
        cmd_usage_error "char_arcs" "-corner is required"
    }
    set corner $keys(-corner)
    set job_count ""
    if {[info exists keys(-jobs)]} {
        set job_count $keys(-jobs)
        if {![string is integer -strict $job_count] || $job_count < 1} {
            cmd_usage_error "char_arcs" "-jobs must be a positive integer"
        }
    }
    set kit [require_kit "char_arcs"]
    set conditions [::epocharc::kit::parse_corner $corner]
    if {[dict get $conditions suffix] ne ""} {
        fail CHAR "char_arcs: $corner is not a corner that ngspice runs directly"
    }
    if {[dict get $conditions vdd] != [dict get $kit vdd]} {
        fail CHAR "char_arcs: corner $corner is at [dict get $conditions vdd] V, the kit read at [dict get $kit vdd] V"
    }
    if {[dict get $conditions process] ne [dict get $kit model_section]} {
        fail CHAR "char_arcs: corner $corner needs model section [dict get $conditions process],\
            the kit read uses [dict get $kit model_section]"
    }
    set cell_names $args
    if {![llength $cell_names]} {
        set cell_names [lsort [array names discovery]]
    }
    if {![llength $cell_names]} {
        fail CHAR "char_arcs: no cell has a discovery (run discover_arcs first)"
    }
    foreach cell_name $cell_names {
        if {![info exists discovery($cell_name)]} {
            fail CHAR "char_arcs: $cell_name has no discovery (run discover_arcs first)"
        }
        require_cell "char_arcs" $cell_name
    }

    set results [dict create]
    set failures {}
    foreach cell_name $cell_names {
        lassign [::epocharc::char::cell $cell_name $corner $kit [dict get $conditions temp] $job_count] \
            result stopped
        set tables($corner,$cell_name) $result
        write_text [build_path char $corner $cell_name.json] "[::epocharc::char::json $result]\n"
        dict set results $cell_name $result
        set stats [dict get $result stats]
        set misses 0
        dict for {arc_id edges} [dict get $result grid] {
            dict for {edge grid} $edges {
                incr misses [llength [dict get $grid misses]]
            }
        }
        note "char_arcs $cell_name $corner: [dict get $stats transients] transients\
            ([dict get $stats cached] from the cache), [dict get $stats sessions] ngspice sessions,\
            [dict get $stats core_seconds] core-seconds, $misses grid centres above the midpoint limit,\
            [dict size $stopped] stopped, [dict size [dict get $result omitted]] arcs left out"
        dict for {arc_id edges} [dict get $result grid] {
            dict for {edge grid} $edges {
                foreach miss [dict get $grid misses] {
                    lassign $miss slew load error
                    note [format "char_arcs %s: %s %s centre at %s ns, %s pF misses bilinear interpolation by %.1f%%" \
                        $cell_name $arc_id $edge $slew $load [expr {$error * 100.0}]]
                }
            }
        }
        dict for {what reasons} $stopped {
            note "char_arcs $cell_name: $what stopped: [join $reasons {; }]"
            lappend failures "$cell_name $what"
        }
    }
    if {[llength $failures]} {
        fail CHAR "char_arcs: stopped tables, none written: [join $failures {, }]"
    }
    return $results
}
