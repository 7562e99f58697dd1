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
# where 13 halvings reach 0.49 ps and any other step falls short. The
# first row and column are seeded from it, and the inner entries from them.
# A brief preamble can be too short for a slow cell to take its state
# (edfxtp_1 keeps its power-up value through a 0.2 ns clock pulse), so a
# table whose first entry fails at both ends is searched again with the
# steps 1 ns apart.
proc ::epocharc::char::constraint_job {spec} {
    guarded {
        if {[catch {constraint_search $spec} found options]} {
            if {[preamble $spec] ne "brief" || [lindex [dict get $options -errorcode] 1] ne "BISECT" ||
                ![string match "*constraint_first*both ends of the bracket fail*" $found]} {
                return -options $options $found
            }
            catch {::epocharc::spice::close}
            dict set spec preamble clocked
            set found [constraint_search $spec]
            dict set found preamble clocked
        }
        set found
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

    set wide [dict create]
    dict for {key entry} $entries {
        if {$kind eq "pulse"} {
            set low [expr {[ramp [dict get $entry slew]] + $guard}]
            dict set wide $key [dict create pass [expr {$low + $bracket}] fail $low floor $low]
        } else {
            dict set wide $key [dict create pass $bracket fail [expr {-$bracket}]]
        }
    }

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
        # seeds from another corner take every entry into one seeded phase
        if {[dict exists $spec seeds]} {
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
                set seeded_ends [dict create pass [expr {$seed + $width}] fail [expr {$seed - $width}]]
                if {[dict exists $wide $key floor]} {
                    set floor [dict get $wide $key floor]
                    dict set seeded_ends fail [expr {max($floor, $seed - $width)}]
                    dict set seeded_ends floor $floor
                    if {[dict get $seeded_ends pass] <= $floor} {
                        dict set seeded_ends pass [expr {$floor + 2.0 * $width}]
                    }
                }
                dict set seeded $key $seeded_ends
            }
            foreach {name keys} [window_split $rest $kind] {
                set part_entries [dict filter $rest script {key entry} {expr {$key in $keys}}]
                set part_ends [dict filter $seeded script {key entry} {expr {$key in $keys}}]
                set more [search_deck $spec ${phase}_$name $part_entries $part_ends $wide \
                    [concat $options [list -widen $::epocharc::char::widenings]] log]
                foreach part {values steps} {
                    dict set found $part [dict merge [dict get $found $part] [dict get $more $part]]
                }
                dict set found floors [concat [dict get $found floors] [dict get $more floors]]
                dict set found calls [expr {[dict get $found calls] + [dict get $more calls]}]
            }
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

# Entries with short edges and entries with long ones, in two decks where
# that costs less, because every run of a deck lasts as long as its longest
# window. Returns deck names and their keys.
proc ::epocharc::char::window_split {entries kind} {
    variable follow
    set windows {}
    dict for {key entry} $entries {
        if {$kind eq "pulse"} {
            set window [expr {2.0 * [ramp [dict get $entry slew]]}]
        } else {
            set window [expr {[ramp [dict get $entry related_slew]] + [ramp [dict get $entry constrained_slew]]}]
        }
        lappend windows [list $key [expr {$window + [dict get $follow constraint_after]}]]
    }
    set windows [lsort -real -index 1 $windows]
    set short [load_split [lmap window $windows {lindex $window 1}]]
    set keys [lmap window $windows {lindex $window 0}]
    if {$short == [llength $keys]} {
        return [list rest $keys]
    }
    return [list rest [lrange $keys 0 $short-1] rest_long [lrange $keys $short end]]
}

# One deck and session for a set of entries. Where the brackets are seeded,
# the undisturbed delay that the growth limit needs is taken first at the
# wide bracket's passing end, because a seeded end can already be slowed.
proc ::epocharc::char::search_deck {spec name entries ends wide options log_var} {
    upvar 1 $log_var log
    variable timing
    variable constraint_step
    variable follow
    set kit [dict get $spec kit]
    set cell [dict get $spec cell]
    set kind [dict get $spec kind]
    set vdd [dict get $kit vdd]
    set place [placement $spec]
    set preamble [preamble $spec]
    set step [expr {[dict exists $spec step] ? [dict get $spec step] : $constraint_step}]

    set keys [dict keys $entries]
    set forms [dict create]
    set index 0
    foreach key $keys {
        incr index
        set form [stimulus_pwl [dict get $entries $key stimulus] $index [dict get $cell inputs] \
            [dict get $cell outputs] $vdd "[dict get $spec title], entry $key" $preamble]
        dict set forms $key [dict merge $form [dict create index $index]]
    }

    # fixed placement keeps one stop time, from the latest event of any end
    set stop ""
    if {$place eq "fixed"} {
        set latest 0.0
        dict for {key form} $forms {
            foreach bracket_ends [list [dict get $ends $key] [expr {[dict exists $wide $key] ? [dict get $wide $key] : {}}]] {
                foreach end {pass fail} {
                    if {![dict exists $bracket_ends $end]} {
                        continue
                    }
                    set params [search_params [dict get $entries $key] $form [dict get $form index] \
                        [dict get $bracket_ends $end] $kind $place]
                    lassign [event_window $form $params] start finish
                    set latest [expr {max($latest, $finish)}]
                }
            }
        }
        set stop [expr {$latest + [dict get $timing after]}]
    }

    set instances [lmap key $keys {dict create stimulus [dict get $entries $key stimulus] load 1}]
    set start_values [dict map {key bracket_ends} $ends {dict get $bracket_ends pass}]
    set title "[dict get $spec title] ($name)"
    set deck [write_deck constraint $title $spec $instances \
        [all_search_params $entries $forms $start_values $kind $place] \
        [dict create STEP [format %.6g $step]] constraint_$name]
    set path [dict get $deck path]
    set nodes [lmap key $keys {wave_key [node [dict get $entries $key stimulus output] [dict get $forms $key index]]}]

    set session [::epocharc::spice::open $path]
    set context [dict create session $session path $path entries $entries forms $forms kind $kind \
        criterion [dict get $spec criterion] place $place stop $stop step $step \
        after [dict get $follow constraint_after] nodes $nodes vdd $vdd]
    set state [dict create current $start_values references {} causes {} log {}]
    try {
        if {[dict size $wide]} {
            set values [dict create]
            foreach key $keys {
                dict set values $key [dict get $wide $key pass]
            }
            set state [lindex [judge_run $context reference $values $state] 1]
        }
        set lower [expr {$kind eq "pulse" ? "accept" : "error"}]
        set found [::epocharc::bisect::search $ends [list ::epocharc::char::judge $context] $path \
            {*}$options -lower $lower -state $state]
        set state [dict get $found state]
    } on error {message options} {
        if {[dict exists $options -state]} {
            set state [dict get $options -state]
        }
        return -options $options $message
    } finally {
        lappend log {*}[dict get $state log]
        ::epocharc::spice::close $session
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
    variable constraint_step
    set path [dict get $context path]
    set entries [dict get $context entries]
    set forms [dict get $context forms]
    set kind [dict get $context kind]
    set place [dict get $context place]
    set criterion [dict get $context criterion]
    set current [dict merge [dict get $state current] $values]
    set params [all_search_params $entries $forms $current $kind $place]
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
    dict for {key form} $forms {
        pwl_times [dict get $form corners] $params "$path, entry $key"
    }
    set wave [::epocharc::spice::tran [dict get $context session] -params $params \
        -stop $stop -step $step -nodes [dict get $context nodes]]

    set verdicts [dict create]
    dict for {key value} $values {
        set form [dict get $forms $key]
        set stimulus [dict get $entries $key stimulus]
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
        dict set verdicts $key [dict create pass [dict get $verdict pass] score $score]
        dict lappend state log [format "%s %s %.6g ns %s: %s" $phase $key [expr {$value * 1e9}] \
            [expr {[dict get $verdict pass] ? "pass" : "fail"}] [dict get $verdict reason]]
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
