# Event times for a searched value. Fixed placement puts the related edge
# a whole bracket after the base, as for every value of the search. Follow
# placement starts the earlier edge at the base, so that the transient
# holds no idle time.
proc ::epocharc::char::search_params {entry form index value kind {place fixed}} {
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

    # value = t(related) - t(constrained) where the constrained edge is
    # listed first, t(constrained) - t(related) where it follows
    set constrained_first ""
    foreach event $events {
        switch -- [dict get $event role] {
            related { if {$constrained_first eq ""} { set constrained_first 0 } }
            constrained { if {$constrained_first eq ""} { set constrained_first 1 } }
            default {
                ::epocharc::fail STIMULUS "constraint event role [dict get $event role] is unknown"
            }
        }
    }
    set lead [expr {$constrained_first ? $value : -$value}]
    switch -- $place {
        fixed { set related [expr {$base + $bracket + ($related_rmp + $constrained_rmp) / 2.0}] }
        follow { set related [expr {$base + max($related_rmp / 2.0, $lead + $constrained_rmp / 2.0)}] }
        default { ::epocharc::fail STIMULUS "event placement '$place' is not fixed or follow" }
    }
    set number 0
    foreach event $events {
        incr number
        if {[dict get $event role] eq "related"} {
            dict set params tev_${index}_$number $related
            dict set params rmp_${index}_$number $related_rmp
        } else {
            dict set params tev_${index}_$number [expr {$related - $lead}]
            dict set params rmp_${index}_$number $constrained_rmp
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

proc ::epocharc::char::placement {spec} {
    return [expr {[stop_mode $spec] eq "fixed" ? "fixed" : "follow"}]
}

# Halving searches every entry from the full bracket. The Illinois search
# halves only the first entry of each side state from the full bracket,
# where 14 halvings reach 0.24 ps and any other step falls short. The
# first row and column are seeded from it, and the inner entries from them.
# A brief preamble can be too short for a slow cell to take its state
# (edfxtp_1 keeps its power-up value through a 0.2 ns clock pulse), so a
# table whose first entry fails at both ends is searched again with the
# steps 1 ns apart.
proc ::epocharc::char::constraint_job {spec} {
    guarded {
        set retried 0
        if {[catch {constraint_search $spec} found options]} {
            if {[preamble $spec] ne "brief" || [lindex [dict get $options -errorcode] 1] ne "BISECT" ||
                ![string match "*constraint_first*both ends of the bracket fail*" $found]} {
                return -options $options $found
            }
            catch {::epocharc::spice::close}
            dict set spec preamble clocked
            set found [constraint_search $spec]
            set retried 1
        }
        # grid refinement where the table's grid is given, logged after
        # its first searches
        set result $found
        if {[dict exists $spec index_1]} {
            set log {}
            set grid [refine_grid $spec [slew_grid $spec $found] log]
            set path [file join [pwd] search.log]
            ::epocharc::write_text $path "[::epocharc::read_text $path][join $log \n]\n"
            lassign [indexed $grid] values floors
            set result [dict create values $values floors $floors calls [dict get $grid calls] \
                index_1 [dict get $grid index_1] index_2 [dict get $grid index_2] \
                grid [dict create rounds [dict get $grid rounds] misses [dict get $grid misses]]]
        }
        if {$retried} {
            dict set result preamble clocked
        }
        set result
    }
}

proc ::epocharc::char::constraint_search {spec} {
    variable bracket
    variable guard
    variable seed_width
    variable inner_width
    set kind [dict get $spec kind]
    set entries [dict get $spec entries]
    set search [expr {[dict exists $spec search] ? [dict get $spec search] : "halving"}]

    set wide [dict map {key entry} $entries {wide_ends $kind $entry}]

    set log {}
    if {$search eq "halving"} {
        set found [search_deck $spec all $entries $wide {} \
            [list -method halving -steps $::epocharc::bisect::steps -resolution 0] log]
    } else {
        set options [list -method illinois -steps $::epocharc::char::steps \
            -resolution $::epocharc::char::resolution]
        set phases [dict create first {} edge {} inner {}]
        dict for {key entry} $entries {
            set indices [lrange $key 0 end-1]
            set zeros [llength [lsearch -all -exact $indices 0]]
            if {$zeros == [llength $indices]} {
                dict set phases first $key $entry
            } elseif {$zeros > 0 || [llength $indices] == 1} {
                dict set phases edge $key $entry
            } else {
                dict set phases inner $key $entry
            }
        }
        # seeds from another corner: a refined grid predicts its entries
        # from the shift of a few, and a kit grid takes every entry into
        # one seeded phase
        if {[dict exists $spec seeds] && [dict exists $spec index_1]} {
            set phase_names {}
            set widths {}
            set found [shifted_search $spec log]
        } elseif {[dict exists $spec seeds]} {
            set phases [dict create seeded $entries]
            set phase_names seeded
            set widths [list $seed_width]
            set found [dict create values [dict get $spec seeds] steps {} floors {} calls 0]
        } else {
            set phase_names {edge inner}
            set widths [list $seed_width $inner_width]
            set first [dict get $phases first]
            set first_ends [dict map {key entry} $first {dict get $wide $key}]
            set found [search_deck $spec first $first $first_ends {} \
                [list -method halving -steps $::epocharc::char::steps -resolution 0] log]
        }
        foreach phase $phase_names width $widths {
            set rest [dict get $phases $phase]
            if {![dict size $rest]} {
                continue
            }
            set seeded [dict create]
            dict for {key entry} $rest {
                set seed [expr {$phase eq "seeded" ? [dict get $found values $key] : [seed_value [dict get $found values] $key]}]
                dict set seeded $key [seeded_ends $seed $width [dict get $wide $key]]
            }
            set more [search_deck $spec $phase $rest $seeded $wide \
                [concat $options [list -widen $::epocharc::char::widenings]] log]
            foreach part {values steps} {
                dict set found $part [dict merge [dict get $found $part] [dict get $more $part]]
            }
            dict set found floors [concat [dict get $found floors] [dict get $more floors]]
            dict set found calls [expr {[dict get $found calls] + [dict get $more calls]}]
        }
    }
    ::epocharc::write_text [file join [pwd] search.log] "[join $log \n]\n"

    set values [dict create]
    dict for {key value} [dict get $found values] {
        dict set values $key [expr {$value * 1e9}]
    }
    dict create values $values calls [dict get $found calls] floors [dict get $found floors]
}

# Seed of an entry: the first entry's value for an entry on the first row
# or column, and the sum of its row's and column's first entries less the
# first entry inside the table, because the slews of both pins move a
# constraint nearly independently.
proc ::epocharc::char::seed_value {values key} {
    set state [lindex $key end]
    set indices [lrange $key 0 end-1]
    set origin [dict get $values "[lrepeat [llength $indices] 0] $state"]
    if {[llength $indices] == 1 || [lsearch -exact $indices 0] >= 0} {
        return $origin
    }
    lassign $indices i j
    return [expr {[dict get $values "$i 0 $state"] + [dict get $values "0 $j $state"] - $origin}]
}

# Nets of the cell that are no port, every one that a device or a
# capacitor touches
proc ::epocharc::char::internal_nodes {cell} {
    set nets [dict create]
    foreach device [dict get $cell devices] {
        foreach terminal {d g s} {
            dict set nets [dict get $device $terminal] 1
        }
    }
    foreach cap [dict get $cell caps] {
        dict set nets [dict get $cap a] 1
        dict set nets [dict get $cap b] 1
    }
    set result {}
    foreach net [lsort [dict keys $nets]] {
        if {$net ni [dict get $cell ports] && $net ne "0"} {
            lappend result $net
        }
    }
    return $result
}

# Every node voltage at the end of a played clocked preamble, one instance
# for each distinct set of steps, so that a search plays the steps once
# and starts each run from them by .ic. The events are placed after the
# stop.
proc ::epocharc::char::settle_entries {spec entries} {
    variable settled
    variable constraint_step
    set kit [dict get $spec kit]
    set cell [dict get $spec cell]
    set vdd [dict get $kit vdd]
    set step [expr {[dict exists $spec step] ? [dict get $spec step] : $constraint_step}]
    set nodes [internal_nodes $cell]

    set wanted [dict create]
    dict for {key entry} $entries {
        set stimulus [dict get $entry stimulus]
        set id [list [dict get $cell name] [dict get $spec temp] $step [dict get $stimulus steps] \
            [dict get $stimulus output]]
        if {![info exists settled($id)]} {
            dict set wanted $id $stimulus
        }
    }
    if {[dict size $wanted]} {
        set spec [dict replace $spec preamble clocked]
        set instances {}
        set params [dict create]
        set index 0
        set stop 0.0
        dict for {id stimulus} $wanted {
            incr index
            set form [stimulus_pwl $stimulus $index [dict get $cell inputs] [dict get $cell outputs] $vdd \
                "[dict get $spec title], settling instance $index" clocked]
            set stop [expr {max($stop, [dict get $form base])}]
            lappend instances [dict create stimulus $stimulus load 1]
        }
        set index 0
        dict for {id stimulus} $wanted {
            incr index
            set number 0
            foreach event [dict get $stimulus events] {
                incr number
                dict set params tev_${index}_$number [expr {$stop + $number * 1e-9}]
                dict set params rmp_${index}_$number 1e-11
            }
            dict set params cl_$index [expr {$::epocharc::char::constraint_load * 1e-12}]
        }
        set deck [write_deck constraint "[dict get $spec title] (settling)" $spec $instances $params \
            [dict create STEP [format %.6g $step]] settle]
        set keys {}
        set index 0
        dict for {id stimulus} $wanted {
            incr index
            foreach node $nodes {
                lappend keys [internal_key $index $node]
            }
            lappend keys [wave_key [node [dict get $stimulus output] $index]]
        }
        set session [::epocharc::spice::open [dict get $deck path]]
        try {
            set wave [::epocharc::spice::tran $session -stop $stop -step $step -nodes $keys]
        } finally {
            ::epocharc::spice::close $session
        }
        set at [expr {$stop - 1e-12}]
        set index 0
        dict for {id stimulus} $wanted {
            incr index
            set values [dict create]
            foreach node $nodes {
                dict set values $node [format %.6g [::epocharc::wave::value $wave [internal_key $index $node] $at]]
            }
            set output [dict get $stimulus output]
            set settled($id) [dict create nodes $values ports [dict create $output \
                [format %.6g [::epocharc::wave::value $wave [wave_key [node $output $index]] $at]]]]
        }
    }

    dict map {key entry} $entries {
        set stimulus [dict get $entry stimulus]
        set id [list [dict get $cell name] [dict get $spec temp] $step [dict get $stimulus steps] \
            [dict get $stimulus output]]
        dict set entry stimulus settled $settled($id)
        set entry
    }
}

# One deck and session for each side state, with one instance, whose
# entries are searched one after another with their slews and values
# altered between runs. An instance's steps are taken wherever any
# instance of a deck switches, so a deck of 52 staggered instances cost
# 4.6 times as much a run as the same runs one instance at a time. Where
# the brackets are seeded, the undisturbed delay that the growth limit
# needs is taken first at the wide bracket's passing end, because a
# seeded end can already be slowed.
proc ::epocharc::char::search_deck {spec name entries ends wide options log_var} {
    upvar 1 $log_var log
    if {[preamble $spec] eq "settled"} {
        set entries [settle_entries $spec $entries]
    }
    set groups [dict create]
    dict for {key entry} $entries {
        dict lappend groups [dict get $entry stimulus] $key
    }
    set found [dict create values {} steps {} floors {} calls 0]
    set number 0
    dict for {stimulus keys} $groups {
        incr number
        set part [expr {[dict size $groups] == 1 ? $name : "${name}_$number"}]
        set start [dict get $ends [lindex $keys 0]]
        set deck [open_series $spec $part $stimulus [dict get $entries [lindex $keys 0]] \
            [expr {[dict exists $start pass] ? [dict get $start pass] : [dict get $start predicted]}]]
        try {
            foreach key $keys {
                set entry_wide [expr {[dict exists $wide $key] ? [dict get $wide $key] : {}}]
                if {[dict exists $ends $key predicted]} {
                    set more [expand_entry $deck $key [dict get $entries $key] [dict get $ends $key predicted] \
                        $entry_wide log [expr {[dict exists $ends $key first] ? [dict get $ends $key first] : ""}]]
                } else {
                    set more [search_entry $deck $key [dict get $entries $key] [dict get $ends $key] \
                        $entry_wide $options log]
                }
                # the middle of the last bracket, within half the resolution of
                # the limit either way
                dict for {done value} [dict get $more values] {
                    if {$done ni [dict get $more floors]} {
                        set value [expr {($value + [dict get $more fails $done]) / 2.0}]
                    }
                    dict set found values $done $value
                }
                dict set found steps [dict merge [dict get $found steps] [dict get $more steps]]
                dict set found floors [concat [dict get $found floors] [dict get $more floors]]
                dict incr found calls [dict get $more calls]
            }
        } finally {
            ::epocharc::spice::close [dict get $deck session]
        }
    }
    return $found
}

# a deck of one instance of a stimulus, and its session
proc ::epocharc::char::open_series {spec name stimulus entry value} {
    variable constraint_step
    variable follow
    variable timing
    set kit [dict get $spec kit]
    set cell [dict get $spec cell]
    set kind [dict get $spec kind]
    set vdd [dict get $kit vdd]
    set place [placement $spec]
    set step [expr {[dict exists $spec step] ? [dict get $spec step] : $constraint_step}]
    set form [dict merge [stimulus_pwl $stimulus 1 [dict get $cell inputs] [dict get $cell outputs] $vdd \
        "[dict get $spec title] ($name)" [preamble $spec]] {index 1}]
    set params [all_search_params [dict create deck $entry] [dict create deck $form] [dict create deck $value] \
        $kind $place]
    set deck [write_deck constraint "[dict get $spec title] ($name)" $spec \
        [list [dict create stimulus $stimulus load 1]] $params [dict create STEP [format %.6g $step]] \
        constraint_$name]
    set path [dict get $deck path]
    set after [expr {$place eq "fixed" ? [dict get $timing after] : [dict get $follow constraint_after]}]
    return [dict create series 1 session [::epocharc::spice::open $path] path $path form $form kind $kind \
        criterion [dict get $spec criterion] place $place step $step after $after \
        nodes [list [wave_key [node [dict get $stimulus output] 1]]] vdd $vdd]
}

# One entry's search in an open series. Fixed placement keeps one stop
# time for the entry, from the latest event of any end.
proc ::epocharc::char::search_entry {deck key entry ends wide options log_var} {
    upvar 1 $log_var log
    variable timing
    set kind [dict get $deck kind]
    set place [dict get $deck place]
    set form [dict get $deck form]
    set stop ""
    if {$place eq "fixed"} {
        set latest 0.0
        foreach bracket_ends [list $ends $wide] {
            foreach end {pass fail} {
                if {![dict exists $bracket_ends $end]} {
                    continue
                }
                set params [search_params $entry $form 1 [dict get $bracket_ends $end] $kind $place]
                lassign [event_window $form $params] start finish
                set latest [expr {max($latest, $finish)}]
            }
        }
        set stop [expr {$latest + [dict get $timing after]}]
    }
    set context [dict merge $deck [dict create entries [dict create $key $entry] \
        forms [dict create $key $form] stop $stop]]
    set path [dict get $deck path]
    set state [dict create current [dict create $key [dict get $ends pass]] references {} causes {} log {}]
    try {
        if {[dict size $wide]} {
            set state [lindex [judge_run $context reference [dict create $key [dict get $wide pass]] $state] 1]
        }
        set lower [expr {$kind eq "pulse" ? "accept" : "error"}]
        set found [::epocharc::bisect::search [dict create $key $ends] [list ::epocharc::char::judge $context] \
            $path {*}$options -lower $lower -state $state]
        set state [dict get $found state]
    } on error {message options} {
        if {[dict exists $options -state]} {
            set state [dict get $options -state]
        }
        return -options $options $message
    } finally {
        lappend log {*}[dict get $state log]
    }
    return $found
}

proc ::epocharc::char::all_search_params {entries forms values kind {place fixed}} {
    set params [dict create]
    dict for {key form} $forms {
        set params [dict merge $params [search_params [dict get $entries $key] $form \
            [dict get $form index] [dict get $values $key] $kind $place]]
        dict set params cl_[dict get $form index] [expr {[dict get $entries $key load] * 1e-12}]
    }
    return $params
}

# A setup case whose output holds (a clock gate disabled before its
# clock) must keep the output at its rail to the end.
proc ::epocharc::char::entry_rule {criterion stimulus} {
    if {$criterion eq "capture" && [dict get $stimulus from] == [dict get $stimulus to]} {
        return stay
    }
    return $criterion
}

# The edge that moves the output is the last one before it switches in the
# undisturbed run: the clock of a flip-flop, but the data of an open latch,
# whose setup then limits the growth of D to Q.
proc ::epocharc::char::cause_event {events params crossed where} {
    set cause ""
    set latest ""
    foreach event $events {
        set time [dict get $params [dict get $event time]]
        if {$time <= $crossed && ($latest eq "" || $time > $latest)} {
            set cause [dict get $event time]
            set latest $time
        }
    }
    if {$cause eq ""} {
        ::epocharc::fail RUN "$where switches before its first edge"
    }
    return $cause
}

# one transient for every entry of the table
proc ::epocharc::char::judge {context phase values state} {
    lassign [judge_run $context $phase $values $state] verdicts state
    return [dict create verdicts $verdicts state $state]
}

# The reference phase, or a pass end that has none yet, records the
# undisturbed delay and, for a pulse, the edge that caused the switch.
# A score is the delay growth past its limit, where a delay was measured.
proc ::epocharc::char::judge_run {context phase values state} {
    lassign [run_wave $context $values $state] wave params stop
    set verdicts [dict create]
    dict for {key value} $values {
        lassign [entry_verdict $context $wave $params $stop $phase $key $value $state] verdict state
        dict set verdicts $key $verdict
    }
    # a passing value stays in place for the entries probed next
    if {$phase ne "reference"} {
        dict for {key value} $values {
            if {[dict get $verdicts $key pass]} {
                dict set state current $key $value
            }
        }
    }
    return [list $verdicts $state]
}

# one transient with the values given and the others where they stand
proc ::epocharc::char::run_wave {context values state} {
    variable constraint_step
    set path [dict get $context path]
    set forms [dict get $context forms]
    set current [dict merge [dict get $state current] $values]
    set params [all_search_params [dict get $context entries] $forms $current [dict get $context kind] \
        [dict get $context place]]
    set stop [dict get $context stop]
    set step [expr {[dict exists $context step] ? [dict get $context step] : $constraint_step}]
    if {$stop eq ""} {
        set latest 0.0
        dict for {key form} $forms {
            lassign [event_window $form $params] start finish
            set latest [expr {max($latest, $finish)}]
        }
        set stop [expr {$latest + [dict get $context after]}]
    }
    # a series deck of one instance takes its sources' points
    set inputs {}
    dict for {key form} $forms {
        set times [pwl_times [dict get $form corners] $params "$path, entry $key"]
        if {[dict exists $context series]} {
            dict for {pin points} $times {
                lappend inputs v[node $pin [dict get $form index]] [concat {*}[lmap point $points {
                    lmap number $point {format %.9g $number}
                }]]
            }
        }
    }
    set drive [expr {[llength $inputs] ? [list -sources $inputs] : [list -params $params]}]

    # A run that ends with a time step too small is run again once at
    # half the step, which ngspice then passes (dfrtp_1's recovery with a
    # 0.19 ns clock edge, 1.8 ns into the run).
    if {[catch {::epocharc::spice::tran [dict get $context session] {*}$drive \
            -stop $stop -step $step -nodes [dict get $context nodes]} wave options]} {
        if {![string match -nocase "*timestep too small*" $wave]} {
            return -options $options $wave
        }
        set wave [::epocharc::spice::tran [dict get $context session] {*}$drive \
            -stop $stop -step [expr {$step / 2.0}] -nodes [dict get $context nodes]]
    }
    return [list $wave $params $stop]
}

# the verdict of one entry in a transient, and the state with any
# reference it records
proc ::epocharc::char::entry_verdict {context wave params stop phase key value state} {
    set path [dict get $context path]
    set form [dict get $context forms $key]
    set stimulus [dict get $context entries $key stimulus]
    set criterion [dict get $context criterion]
    lassign [event_window $form $params] start finish related
    set node [wave_key [node [dict get $stimulus output] [dict get $form index]]]
    set spec [dict create vdd [dict get $context vdd] from [dict get $stimulus from] \
        to [dict get $stimulus to] start $start end [expr {$stop - 1e-12}]]
    set recording [expr {$phase eq "reference" ||
        ($phase eq "pass_end" && ![dict exists $state references $key])}]

    set rule [entry_rule $criterion $stimulus]
    if {$rule ne "stay"} {
        dict set spec reference [expr {$recording ? "" : [dict get $state references $key]}]
        if {$rule in {pulse capture}} {
            set cause [expr {$recording ? "" : [dict get $state causes $key]}]
            dict set spec cause [expr {$cause eq "" ? $start : [dict get $params $cause]}]
        } else {
            dict set spec cause $related
        }
    }
    set verdict [::epocharc::criteria::$rule $wave $node $spec]

    if {$recording} {
        dict set state references $key ""
        dict set state causes $key ""
        if {$rule ne "stay" && [dict get $verdict pass] &&
                [dict get $stimulus from] != [dict get $stimulus to]} {
            set delay [dict get $verdict delay]
            if {$rule in {pulse capture}} {
                set crossed [expr {$start + $delay}]
                set cause [cause_event [dict get $form events] $params $crossed "$path: entry $key"]
                dict set state causes $key $cause
                set delay [expr {$crossed - [dict get $params $cause]}]
            }
            dict set state references $key $delay
        }
    }

    set score ""
    set reference [expr {[dict exists $state references $key] ? [dict get $state references $key] : ""}]
    if {$reference ne "" && [dict get $verdict delay] ne ""} {
        set delay [dict get $verdict delay]
        if {$rule in {pulse capture} && $recording} {
            set delay $reference
        }
        set score [expr {$delay / $reference - $::epocharc::criteria::growth}]
    }
    dict lappend state log [format "%s %s %.6g ns %s: %s" $phase $key [expr {$value * 1e9}] \
        [expr {[dict get $verdict pass] ? "pass" : "fail"}] [dict get $verdict reason]]
    return [list [dict create pass [dict get $verdict pass] score $score reason [dict get $verdict reason]] $state]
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
            set search [dict create arc [dict get $arc id] edge $edge table $table kind $class \
                criterion [::epocharc::criteria::for_timing_type [dict get $arc timing_type]] stimuli $stimuli]
            lappend tables [on_grid $search [dict get $grid index_1] \
                [expr {$class eq "pulse" ? {} : [dict get $grid index_2]}]]
        }
    }
    return $tables
}

# a search's grid and one entry for each point and side state
proc ::epocharc::char::on_grid {search related constrained} {
    variable constraint_load
    set entries [dict create]
    for {set i 0} {$i < [llength $related]} {incr i} {
        set n 0
        foreach stimulus [dict get $search stimuli] {
            incr n
            if {[dict get $search kind] eq "pulse"} {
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
    return [dict merge $search [dict create index_1 $related index_2 $constrained entries $entries]]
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
