proc ::epocharc::char::ramp {slew} {
    return [expr {$slew * 1e-9 / 0.6}]
}

proc ::epocharc::char::node {pin index} {
    return "[string tolower $pin]_$index"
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
# The clocked preamble plays the steps 1 ns apart and the events follow
# 4 ns later, the brief one 0.2 ns apart and 0.5 ns later. With the ic
# preamble every input starts at its level after the steps and the stored
# state is set by .ic on the loop nodes, so the events follow after a short
# settle. Nodes that float after a step (the reset path of dfrtp_1) keep
# the charge the steps left in them only with a played preamble. The
# settled preamble sets every node by .ic to the voltage it had at the end
# of a played clocked preamble, floating nodes included.
proc ::epocharc::char::stimulus_pwl {stimulus index inputs outputs vdd {what stimulus} {preamble clocked}} {
    variable timing
    variable guard
    set after_steps [check_stimulus $stimulus $inputs $outputs $what]
    set gap [dict get $timing step_gap]
    set step_ramp [dict get $timing step_ramp]
    if {$step_ramp >= $gap} {
        ::epocharc::fail STIMULUS "$what: step ramp $step_ramp is not shorter than the step gap $gap"
    }

    # steps
    set steps [dict get $stimulus steps]
    set levels [dict create]
    set corners [dict create]
    set state {}
    set port_state {}
    if {$preamble eq "brief"} {
        set gap [dict get $timing brief_gap]
    }
    switch -- $preamble {
        clocked - brief {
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
            set base [expr {$time + $step_ramp +
                [dict get $timing [expr {$preamble eq "brief" ? "brief_settle" : "settle"}]]}]
        }
        ic {
            if {![dict exists $stimulus state]} {
                ::epocharc::fail STIMULUS "$what: the ic preamble needs the stored state of the stimulus"
            }
            dict for {node level} [dict get $stimulus state] {
                if {$level ni {0 1}} {
                    ::epocharc::fail STIMULUS "$what: loop node $node is at '$level', not 0 or 1"
                }
                lappend state $node [expr {$level * $vdd}]
            }
            foreach pin $inputs {
                set level [dict get $after_steps $pin]
                dict set levels $pin $level
                dict set corners $pin [list [list 0 [expr {$level * $vdd}]]]
            }
            set base [dict get $timing ic_settle]
        }
        settled {
            if {![dict exists $stimulus settled]} {
                ::epocharc::fail STIMULUS "$what: the settled preamble needs the node voltages of a played one"
            }
            set settled [dict get $stimulus settled]
            foreach part {nodes ports} {
                dict for {node volts} [dict get $settled $part] {
                    if {![::epocharc::is_number $volts]} {
                        ::epocharc::fail STIMULUS "$what: node $node is at '$volts' V after the played preamble"
                    }
                }
            }
            set state [dict get $settled nodes]
            set port_state [dict get $settled ports]
            foreach pin $inputs {
                set level [dict get $after_steps $pin]
                dict set levels $pin $level
                dict set corners $pin [list [list 0 [expr {$level * $vdd}]]]
            }
            set base [dict get $timing ic_settle]
        }
        default {
            ::epocharc::fail STIMULUS "$what: preamble '$preamble' is not clocked, brief, ic or settled"
        }
    }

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
    return [dict create corners $corners events $events base $base state $state port_state $port_state]
}

# True where a step after the first changes the output in the switch-level
# model, unknown levels included, so that the output would still be
# settling when a played preamble ends.
proc ::epocharc::char::output_moves {model stimulus} {
    set steps [dict get $stimulus steps]
    set output [dict get $stimulus output]
    set vector [lindex $steps 0]
    set values [::epocharc::switch_eval $model $vector]
    set first [dict get $values $output]
    foreach step [lrange $steps 1 end] {
        set vector [dict merge $vector $step]
        set values [::epocharc::switch_eval $model $vector -previous $values]
        if {[dict get $values $output] ne $first} {
            return 1
        }
    }
    return 0
}

# input levels and node levels once the stimulus's steps are played
proc ::epocharc::char::after_steps {model stimulus} {
    set steps [dict get $stimulus steps]
    set vector [lindex $steps 0]
    set values [::epocharc::switch_eval $model $vector]
    foreach step [lrange $steps 1 end] {
        set vector [dict merge $vector $step]
        set values [::epocharc::switch_eval $model $vector -previous $values]
    }
    return [list $vector $values]
}

# Levels of every storage-loop node after the steps, from the switch-level
# model. A node the model leaves unknown cannot be set by .ic, so it stops
# the table.
proc ::epocharc::char::stored_state {model loops stimulus what} {
    lassign [after_steps $model $stimulus] vector values
    set state [dict create]
    foreach loop $loops {
        foreach node [dict get $loop nodes] {
            set level [dict get $values $node]
            if {$level ni {0 1}} {
                ::epocharc::fail STIMULUS "$what: the steps leave loop node $node at $level"
            }
            dict set state $node $level
        }
    }
    return $state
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
    if {[dict exists $pwl state] && [llength [dict get $pwl state]]} {
        lappend lines ".ic [join [lmap {node volts} [dict get $pwl state] {
            format {v(x%s.%s)=%.6g} $index $node $volts
        }]]"
    }
    if {[dict exists $pwl port_state] && [llength [dict get $pwl port_state]]} {
        lappend lines ".ic [join [lmap {pin volts} [dict get $pwl port_state] {
            format {v(%s)=%.6g} [node $pin $index] $volts
        }]]"
    }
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

proc ::epocharc::char::preamble {spec} {
    return [expr {[dict exists $spec preamble] ? [dict get $spec preamble] : "clocked"}]
}

proc ::epocharc::char::write_deck {template title spec instances params {extra {}} {name ""}} {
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
        set pwl [stimulus_pwl $stimulus $index $inputs $outputs $vdd "$title, instance $index" [preamble $spec]]
        dict set forms $index $pwl
        set output [expr {[dict exists $instance load] ? [dict get $stimulus output] : ""}]
        lappend lines {*}[instance_lines $cell $pwl $index $output]
        pwl_times [dict get $pwl corners] $params "$title, instance $index"
    }
    set parts [dict create SOURCES {} CELLS {} LOADS {} STATE {}]
    foreach line $lines {
        switch -glob -- $line {
            v* { dict lappend parts SOURCES $line }
            x* { dict lappend parts CELLS $line }
            .ic* { dict lappend parts STATE $line }
            default { dict lappend parts LOADS $line }
        }
    }
    if {![llength [dict get $parts STATE]]} {
        dict set parts STATE [list "* none, the preamble plays the steps"]
    }
    set map [dict merge [dict create \
        TITLE $title \
        CELL [dict get $cell name] \
        HEADER [::epocharc::deck::header $kit [dict get $spec temp] $cell_file \
            [::epocharc::models::cell_devices $cell]] \
        VDD [dict get $kit vdd] \
        PARAMS [join [param_lines $params] \n]] \
        [dict map {key part} $parts {join $part \n}] $extra]
    set text [::epocharc::deck::fill $template $map]
    set path [file join [pwd] [expr {$name eq "" ? $template : $name}].sp]
    ::epocharc::write_text $path $text
    return [dict create path $path forms $forms]
}
