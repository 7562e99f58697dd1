# grid refinement

proc ::epocharc::char::midpoints {values} {
    set result {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [midpoint $low $high]
    }
    return $result
}

# points to simulate
proc ::epocharc::char::needed_points {slews loads {centres 1}} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    if {!$centres} {
        return $points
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

# Internal nodes that the related edge moves, with the level each ends
# at, from the switch-level model. Their 50% crossings split a delay into
# the shares of the stages on its path.
proc ::epocharc::char::switching_nodes {model stimulus} {
    lassign [after_steps $model $stimulus] vector before
    foreach event [dict get $stimulus events] {
        dict set vector [dict get $event pin] [expr {[dict get $event edge] eq "rise" ? 1 : 0}]
    }
    set after [::epocharc::switch_eval $model $vector -previous $before]
    set moved [dict create]
    foreach node [dict get $model nodes] {
        if {$node eq [dict get $stimulus output] || $node in [dict get $model outputs]} {
            continue
        }
        set from [dict get $before $node]
        set to [dict get $after $node]
        if {$from in {0 1} && $to in {0 1} && $from ne $to} {
            dict set moved $node $to
        }
    }
    return $moved
}

proc ::epocharc::char::internal_key {index node} {
    return "v(x$index.$node)"
}

# 50% crossing of every moving node after the event starts, in ns from
# the input's 50% crossing; a node that does not cross is left out
proc ::epocharc::char::crossings {wave index moving tev rmp levels} {
    set start [expr {$tev - $rmp / 2.0}]
    set result [dict create]
    dict for {node to} $moving {
        set edge [expr {$to ? "rise" : "fall"}]
        set key [internal_key $index $node]
        if {![dict exists $wave $key]} {
            ::epocharc::fail RUN "the run holds no $key"
        }
        if {[catch {::epocharc::wave::cross $wave $key [dict get $levels $edge middle] $edge -after $start} \
                time options]} {
            if {[dict get $options -errorcode] ne {EPOCHARC WAVE}} {
                return -options $options $time
            }
            continue
        }
        dict set result $node [format %.6g [expr {($time - $tev) * 1e9}]]
    }
    return $result
}

proc ::epocharc::char::stop_mode {spec} {
    return [expr {[dict exists $spec stop] ? [dict get $spec stop] : "fixed"}]
}

# time at which the output enters its final rail band
proc ::epocharc::char::settled_at {wave node to levels start} {
    set vdd [dict get $levels vdd]
    set band [expr {$::epocharc::criteria::band * $vdd}]
    set key [wave_key $node]
    if {$to} {
        return [::epocharc::wave::cross $wave $key [expr {$vdd - $band}] rise -after $start]
    }
    return [::epocharc::wave::cross $wave $key $band fall -after $start]
}

proc ::epocharc::char::all_settled {wave nodes to levels stop} {
    foreach node $nodes {
        set final [::epocharc::wave::value $wave [wave_key $node] [expr {$stop - 1e-12}]]
        if {![::epocharc::criteria::in_band $final $to [dict get $levels vdd]]} {
            return 0
        }
    }
    return 1
}

# Loads that settle early and loads that settle late, split where the
# instances times the settling of their deck add up least. Settling times
# are in load order.
proc ::epocharc::char::load_split {settles} {
    set count [llength $settles]
    set best $count
    set best_cost [expr {$count * [::tcl::mathfunc::max {*}$settles]}]
    for {set light 1} {$light < $count} {incr light} {
        set cost [expr {$light * [::tcl::mathfunc::max {*}[lrange $settles 0 $light-1]]
            + ($count - $light) * [::tcl::mathfunc::max {*}[lrange $settles $light end]]}]
        if {$cost < $best_cost} {
            set best $light
            set best_cost $cost
        }
    }
    return $best
}

# One deck and session for each group of load positions, written when first
# needed. The first row runs every load together, and later rows split the
# loads by the settling the first row showed, because one heavy load would
# otherwise hold every light one for its whole settling time. Each row stops
# a margin after the settling of the row before, which comes first in slew
# order, and runs again twice as long where it ends short. With loads set to
# point, every load runs in a deck and session of its own, one transient a
# point, which is kept for the cost benchmark.
proc ::epocharc::char::delay_job {spec} {
    guarded {
        variable timing
        variable delay_step
        variable follow
        set kit [dict get $spec kit]
        set cell [dict get $spec cell]
        set stimulus [dict get $spec stimulus]
        set count [dict get $spec count]
        set rows [dict get $spec rows]
        set levels [levels $kit]
        set pwl [stimulus_pwl $stimulus 0 [dict get $cell inputs] [dict get $cell outputs] [dict get $kit vdd] \
            stimulus [preamble $spec]]
        set base [dict get $pwl base]
        set mode [stop_mode $spec]
        set output [dict get $stimulus output]
        set to [dict get $stimulus to]
        set moving [switching_nodes [::epocharc::switch_model $cell] $stimulus]

        set groups [list [dict create name delay first 0 count $count settle ""]]
        if {[dict exists $spec loads] && [dict get $spec loads] eq "point"} {
            set groups [lmap position [lsequence_of 0 $count] {
                dict create name delay_$position first $position count 1 settle ""
            }]
        } elseif {$mode ne "fixed" && [dict exists $spec settles]} {
            set groups [split_groups [dict get $spec settles] $count]
        }
        set decks [dict create]
        set points {}
        try {
            foreach row $rows {
                lassign $row slew loads
                if {[llength $loads] != $count} {
                    ::epocharc::fail CHAR "[dict get $spec title]: row at $slew ns has [llength $loads] loads, not $count"
                }
                set rmp [ramp $slew]
                set tev [expr {$base + $rmp / 2.0}]
                set ramp_end [expr {$tev + $rmp / 2.0}]
                set figures [dict create]
                set settles [dict create]
                foreach group $groups {
                    set name [dict get $group name]
                    set first [dict get $group first]
                    set size [dict get $group count]
                    set group_loads [lrange $loads $first [expr {$first + $size - 1}]]
                    set params [dict create]
                    for {set i 1} {$i <= $size} {incr i} {
                        dict set params tev_${i}_1 $tev
                        dict set params rmp_${i}_1 $rmp
                        dict set params cl_$i [expr {[lindex $group_loads $i-1] * 1e-12}]
                    }
                    if {![dict exists $decks $name]} {
                        set deck [write_deck delay [dict get $spec title] $spec \
                            [lrepeat $size [dict create stimulus $stimulus load 1]] $params \
                            [dict create STEP [format %.6g $delay_step]] $name]
                        dict set deck session [::epocharc::spice::open [dict get $deck path]]
                        dict set decks $name $deck
                    }
                    set deck [dict get $decks $name]
                    set path [dict get $deck path]
                    dict for {index form} [dict get $deck forms] {
                        pwl_times [dict get $form corners] $params "$path, instance $index"
                    }
                    set nodes {}
                    set internal {}
                    for {set i 1} {$i <= $size} {incr i} {
                        lappend nodes [node $output $i]
                        foreach moved [dict keys $moving] {
                            lappend internal [internal_key $i $moved]
                        }
                    }

                    # stop time, lengthened while the row ends short
                    if {$mode eq "fixed"} {
                        set after [dict get $timing after]
                        set tries 1
                    } else {
                        set after [dict get $group settle]
                        if {$after eq ""} {
                            set after [expr {max([dict get $follow floor],
                                [dict get $follow per_pf] * [::tcl::mathfunc::max {*}$group_loads])}]
                        } else {
                            set after [expr {max([dict get $follow floor], [dict get $follow margin] * $after)}]
                        }
                        set tries [dict get $follow tries]
                    }
                    for {set try 1} {1} {incr try} {
                        set stop [expr {$ramp_end + $after}]
                        set wave [::epocharc::spice::tran [dict get $deck session] -params $params -stop $stop \
                            -step $delay_step -nodes [concat [lmap node $nodes {wave_key $node}] $internal]]
                        if {$try >= $tries || [all_settled $wave $nodes $to $levels $stop]} {
                            break
                        }
                        set after [expr {2.0 * $after}]
                    }

                    set i 0
                    foreach load $group_loads {
                        incr i
                        dict set figures [expr {$first + $i - 1}] [concat [measure_delay $wave [node $output $i] \
                            $stimulus $tev $rmp $stop $levels $path] [list [crossings $wave $i $moving $tev $rmp $levels]]]
                        dict set settles [expr {$first + $i - 1}] [expr {[settled_at $wave [node $output $i] $to \
                            $levels [expr {$tev - $rmp / 2.0}]] - $ramp_end}]
                    }
                }
                for {set position 0} {$position < $count} {incr position} {
                    lappend points [list $slew [lindex $loads $position] {*}[dict get $figures $position]]
                }

                # settling of each group, and the split after the first row
                if {$mode ne "fixed"} {
                    set groups [lmap group $groups {
                        set first [dict get $group first]
                        set observed [::tcl::mathfunc::max {*}[lmap position \
                            [lsequence_of $first [expr {$first + [dict get $group count]}]] {dict get $settles $position}]]
                        dict set group settle $observed
                    }]
                    if {[llength $groups] == 1 && $count > 1} {
                        set groups [split_groups [lmap position [lsequence_of 0 $count] {
                            dict get $settles $position
                        }] $count]
                    }
                }
            }
        } finally {
            dict for {name deck} $decks {
                ::epocharc::spice::close [dict get $deck session]
            }
        }
        dict create points $points
    }
}

# one deck of all loads, or a light and a heavy one, each with its settling
proc ::epocharc::char::split_groups {settles count} {
    variable follow
    set ordered [lmap settle $settles {expr {max($settle, [dict get $follow floor])}}]
    set light [load_split $ordered]
    if {$light == $count} {
        return [list [dict create name delay first 0 count $count \
            settle [::tcl::mathfunc::max {*}$ordered]]]
    }
    return [list \
        [dict create name delay_light first 0 count $light \
            settle [::tcl::mathfunc::max {*}[lrange $ordered 0 $light-1]]] \
        [dict create name delay_heavy first $light count [expr {$count - $light}] \
            settle [::tcl::mathfunc::max {*}[lrange $ordered $light end]]]]
}

proc ::epocharc::char::lsequence_of {from to} {
    set result {}
    for {set value $from} {$value < $to} {incr value} {
        lappend result $value
    }
    return $result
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

# Settling of each load from the points already known, as the delay plus
# 1.2 times the transition, which an exponential edge takes from 50% to
# 90%. A load with no known point takes that of the nearest heavier one.
proc ::epocharc::char::settle_hints {known loads} {
    if {![dict size $known]} {
        return {}
    }
    set by_load [dict create]
    dict for {where figures} $known {
        lassign $where slew load
        lassign $figures delay transition
        set settle [expr {($delay + 1.2 * $transition) * 1e-9}]
        if {![dict exists $by_load $load] || $settle > [dict get $by_load $load]} {
            dict set by_load $load $settle
        }
    }
    set known_loads [lsort -real [dict keys $by_load]]
    set hints {}
    foreach load $loads {
        set hint ""
        foreach candidate $known_loads {
            if {$candidate >= $load * (1.0 - 1e-9)} {
                set hint [dict get $by_load $candidate]
                break
            }
        }
        if {$hint eq ""} {
            return {}
        }
        lappend hints $hint
    }
    return $hints
}

# jobs for missing delay points
proc ::epocharc::char::delay_jobs {group group_index round base_spec work} {
    set jobs {}
    if {[dict exists $group wanted]} {
        set needed [dict get $group wanted]
    } elseif {[dict exists $group fixed]} {
        set needed [needed_points [dict get $group slews] [dict get $group loads] 0]
    } else {
        set needed [needed_points [dict get $group slews] [dict get $group loads]]
    }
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
            if {[dict exists $spec moving_preamble] && [dict exists $stimulus output_moves]
                    && [dict get $stimulus output_moves]} {
                dict set spec preamble [dict get $spec moving_preamble]
            }
            set settles [settle_hints $known [lindex $row_list 0 1]]
            if {[llength $settles]} {
                dict set spec settles $settles
            }
            lappend jobs [dict create id $id folder [file join $work $id] \
                command [list ::epocharc::char::delay_job $spec] group $group_index side $n]
        }
    }
    return $jobs
}

# slowest side state per point
proc ::epocharc::char::merged_points {group} {
    set merged [dict create]
    set n 0
    foreach stimulus [dict get $group stimuli] {
        incr n
        set label [side_label [dict get $stimulus side]]
        dict for {where figures} [dict get $group points $n] {
            lassign $figures delay transition crossings
            lappend candidates($where) [list $delay $transition $label $crossings]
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
    set crossing_rows {}
    foreach slew $slews {
        set crossing_row {}
        set delay_row {}
        set transition_row {}
        set delay_side_row {}
        set transition_side_row {}
        foreach load $loads {
            lassign [point $merged $slew $load] delay transition delay_label transition_label crossings
            lappend crossing_row $crossings
            lappend delay_row [format %.6g $delay]
            lappend transition_row [format %.6g $transition]
            lappend delay_side_row $delay_label
            lappend transition_side_row $transition_label
        }
        lappend delays $delay_row
        lappend transitions $transition_row
        lappend delay_sides $delay_side_row
        lappend transition_sides $transition_side_row
        lappend crossing_rows $crossing_row
    }
    set edge [dict get $group edge]
    set result [dict create]
    foreach table [dict get $group tables] {
        if {$table eq "cell_$edge"} {
            dict set result $table [dict create index_1 $slews index_2 $loads values $delays side $delay_sides \
                crossings $crossing_rows]
        } else {
            dict set result $table [dict create index_1 $slews index_2 $loads values $transitions side $transition_sides]
        }
    }
    return $result
}
