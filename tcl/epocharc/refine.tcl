# constraint and pulse-width grid refinement

namespace eval ::epocharc::refine {
    # The interpolation share is the 5% or 2 ps bound less a margin for the
    # table's own error: a value is the middle of a last bracket of 0.25 ps,
    # and the 5 ps step moved a value by up to 0.59 ps against a 1 ps step
    # (dfrtp_1's rising hold at 125 C, 1.5 ns clock edge, 0.01 ns data
    # edge).
    variable bound 0.05
    variable floor 2e-12
    variable margin 7.5e-13

    # steps away from a prediction, each twice the one before, from 0.5 ps
    variable expansions 12
}

proc ::epocharc::refine::key {args} {
    return [join [lmap value $args {format %.6g $value}] " "]
}

# interpolation share, in ns, at a value in ns
proc ::epocharc::refine::share {value} {
    variable bound
    variable floor
    variable margin
    return [expr {max($bound * abs($value), $floor * 1e9) - $margin * 1e9}]
}

# value of one side state, or of the slowest side state with state ""
proc ::epocharc::refine::value {grid point state} {
    set values [dict get $grid values]
    if {$state ne ""} {
        set where "$point $state"
        if {![dict exists $values $where]} {
            ::epocharc::fail GRID "no searched value at $where"
        }
        return [dict get $values $where]
    }
    set found ""
    for {set n 1} {$n <= [dict get $grid states]} {incr n} {
        set value [value $grid $point $n]
        if {![::epocharc::is_number $value]} {
            ::epocharc::fail GRID "the value at $point $n is '$value', not a number"
        }
        if {$found eq "" || $value > $found} {
            set found $value
        }
    }
    return $found
}

proc ::epocharc::refine::known {grid point} {
    return [dict exists [dict get $grid values] "$point 1"]
}

proc ::epocharc::refine::midpoints {values} {
    return [lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {
        ::epocharc::char::midpoint $low $high
    }]
}

# Points to test in a round, each with the points that predict it: the
# midpoints of every related-slew interval on the first and last
# constrained slews, those of every constrained-slew interval on the first
# and last related slews, and the centre of every cell. A pulse-width row
# has the midpoint of each interval.
proc ::epocharc::refine::candidates {grid} {
    set related [dict get $grid index_1]
    set constrained [dict get $grid index_2]
    set result {}
    if {![llength $constrained]} {
        foreach low [lrange $related 0 end-1] high [lrange $related 1 end] middle [midpoints $related] {
            lappend result [dict create point [key $middle] axis related interval [list $low $high] \
                corners [list [key $low] [key $high]]]
        }
        return $result
    }
    set edges [lsort -unique -real [list [lindex $constrained 0] [lindex $constrained end]]]
    foreach low [lrange $related 0 end-1] high [lrange $related 1 end] middle [midpoints $related] {
        foreach column $edges {
            lappend result [dict create point [key $middle $column] axis related interval [list $low $high] \
                corners [list [key $low $column] [key $high $column]]]
        }
    }
    set edges [lsort -unique -real [list [lindex $related 0] [lindex $related end]]]
    foreach low [lrange $constrained 0 end-1] high [lrange $constrained 1 end] middle [midpoints $constrained] {
        foreach row $edges {
            lappend result [dict create point [key $row $middle] axis constrained interval [list $low $high] \
                corners [list [key $row $low] [key $row $high]]]
        }
    }
    foreach r0 [lrange $related 0 end-1] r1 [lrange $related 1 end] rm [midpoints $related] {
        foreach c0 [lrange $constrained 0 end-1] c1 [lrange $constrained 1 end] cm [midpoints $constrained] {
            lappend result [dict create point [key $rm $cm] axis centre interval [list $r0 $r1 $c0 $c1] \
                corners [list [key $r0 $c0] [key $r0 $c1] [key $r1 $c0] [key $r1 $c1]]]
        }
    }
    return $result
}

# A search's starting guess at an edge midpoint: the mean of the
# parabolas through its interval and each neighbouring point on the same
# line, or the interpolation where the line has no neighbour
proc ::epocharc::refine::curved {grid candidate state} {
    set point [dict get $candidate point]
    set axis [dict get $candidate axis]
    lassign [dict get $candidate interval] low high
    if {$axis eq "related"} {
        set index [dict get $grid index_1]
        set fixed [lindex $point 1]
        set column 0
    } else {
        set index [dict get $grid index_2]
        set fixed [lindex $point 0]
        set column 1
    }
    set at [expr {$axis eq "related" ? [lindex $point 0] : [lindex $point 1]}]
    set i [lsearch -exact -real $index $low]
    set guesses {}
    foreach other [list [lindex $index $i-1] [lindex $index $i+2]] {
        if {$other eq ""} {
            continue
        }
        set xs [list $low $high $other]
        set ys [lmap x $xs {
            value $grid [expr {$fixed eq "" ? [key $x] : [line_key $column $fixed $x]}] $state
        }]
        lappend guesses [lagrange $xs $ys $at]
    }
    if {![llength $guesses]} {
        return [predicted $grid $candidate $state]
    }
    return [expr {[::tcl::mathop::+ {*}$guesses] / double([llength $guesses])}]
}

# A new entry on the table's edge, by the parabola through the points of
# the coarser grid on that edge
proc ::epocharc::refine::edge_curve {grid previous point state} {
    lassign $point r c
    set related [dict get $previous index_1]
    set constrained [dict get $previous index_2]
    if {![llength $constrained]} {
        set xs $related
        set ys [lmap x $xs {value $grid [key $x] $state}]
        return [lagrange $xs $ys $r]
    }
    if {![among $r $related]} {
        set ys [lmap x $related {value $grid [key $x $c] $state}]
        return [lagrange $related $ys $r]
    }
    set ys [lmap x $constrained {value $grid [key $r $x] $state}]
    return [lagrange $constrained $ys $c]
}

# the polynomial through the points, at x
proc ::epocharc::refine::lagrange {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} {
                set term [expr {$term * ($x - $xj) / double($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# the mean of the corners, for one side state or the slowest
proc ::epocharc::refine::predicted {grid candidate state} {
    set corners [dict get $candidate corners]
    set sum 0.0
    foreach corner $corners {
        set sum [expr {$sum + [value $grid $corner $state]}]
    }
    return [expr {$sum / [llength $corners]}]
}

# Errors of the searched edge midpoints, in ns, keyed by axis, interval
# and the edge line they lie on; the intervals that miss their share, and
# a line for each miss
proc ::epocharc::refine::edge_errors {grid candidates} {
    set errors [dict create]
    set splits [dict create related {} constrained {}]
    set misses {}
    foreach candidate $candidates {
        set axis [dict get $candidate axis]
        if {$axis eq "centre"} {
            continue
        }
        set point [dict get $candidate point]
        set simulated [value $grid $point ""]
        set error [expr {$simulated - [predicted $grid $candidate ""]}]
        set allowed [share $simulated]
        set line [expr {$axis eq "related" ? [lindex $point 1] : [lindex $point 0]}]
        if {$axis eq "related" && ![llength [dict get $grid index_2]]} {
            set line ""
        }
        dict set errors $axis [dict get $candidate interval] $line $error
        if {abs($error) > $allowed} {
            dict lappend splits $axis [dict get $candidate interval]
            lappend misses [format "%s ns by %+.2f ps on %.2f ps" [join $point " ns, "] \
                [expr {1e3 * $error}] [expr {1e3 * $allowed}]]
        }
    }
    return [list $errors $splits $misses]
}

# The parts of a centre's predicted error along each slew: the error of
# its related-slew interval interpolated between the first and last
# constrained slews at the centre's, and the same across
proc ::epocharc::refine::centre_error {grid candidate errors} {
    lassign [dict get $candidate interval] r0 r1 c0 c1
    lassign [dict get $candidate point] rm cm
    set rows [dict get $grid index_1]
    set columns [dict get $grid index_2]
    set parts {}
    foreach axis {related constrained} interval [list [list $r0 $r1] [list $c0 $c1]] \
            lines [list $columns $rows] at [list $cm $rm] {
        set first [lindex $lines 0]
        set last [lindex $lines end]
        set low [dict get $errors $axis $interval [format %.6g $first]]
        set high [dict get $errors $axis $interval [format %.6g $last]]
        set f [expr {$last == $first ? 0.0 : ($at - $first) / double($last - $first)}]
        lappend parts [expr {(1.0 - $f) * $low + $f * $high}]
    }
    return $parts
}

proc ::epocharc::refine::axis_interval {candidate axis} {
    set interval [dict get $candidate interval]
    return [expr {$axis eq "related" ? [lrange $interval 0 1] : [lrange $interval 2 3]}]
}

# new indices, each split interval gaining its midpoint
proc ::epocharc::refine::split {grid checked} {
    foreach axis {related constrained} index {index_1 index_2} {
        set values [dict get $grid $index]
        foreach interval [dict get $checked $axis] {
            lassign $interval low high
            lappend values [::epocharc::char::midpoint $low $high]
        }
        dict set grid $index [lsort -real -unique $values]
    }
    return $grid
}

# Prediction of a new grid entry for one side state, from the grid
# before the split. An entry on the table's edge is interpolated along the
# edge. An entry inside takes the interpolation across its new line plus
# the deviation that the new line shows at the table's two edges,
# interpolated between them (a Coons patch), because a constraint moves
# with the two slews nearly independently. The edges are searched first,
# then the entries with one new slew, then those with two.
proc ::epocharc::refine::entry_prediction {grid previous point state} {
    lassign $point r c
    set related [dict get $previous index_1]
    set constrained [dict get $previous index_2]
    if {![llength $constrained]} {
        return [linear $grid $state $r $related {} 0]
    }
    set new_r [expr {![among $r $related]}]
    set new_c [expr {![among $c $constrained]}]
    set rows [dict get $grid index_1]
    set columns [dict get $grid index_2]
    if {$new_r && [among $c [list [lindex $columns 0] [lindex $columns end]]]} {
        return [linear $grid $state $r $related $c 0]
    }
    if {$new_c && [among $r [list [lindex $rows 0] [lindex $rows end]]]} {
        return [linear $grid $state $c $constrained $r 1]
    }
    if {$new_r} {
        return [along $grid $state $c $r $related 0]
    }
    return [along $grid $state $r $c $constrained 1]
}

# a phase of the new entries: 1 on the table's edge, 2 inside with one new
# slew, 3 with two
proc ::epocharc::refine::entry_phase {grid previous point} {
    lassign $point r c
    if {![llength [dict get $previous index_2]]} {
        return 1
    }
    set new_r [expr {![among $r [dict get $previous index_1]]}]
    set new_c [expr {![among $c [dict get $previous index_2]]}]
    set rows [dict get $grid index_1]
    set columns [dict get $grid index_2]
    if {($new_r && [among $c [list [lindex $columns 0] [lindex $columns end]]]) ||
            ($new_c && [among $r [list [lindex $rows 0] [lindex $rows end]]])} {
        return 1
    }
    return [expr {$new_r && $new_c ? 3 : 2}]
}

# a slew among an index's, by value, so that 1 and 1.0 are one slew
proc ::epocharc::refine::among {slew index} {
    foreach value $index {
        if {$value == $slew} {
            return 1
        }
    }
    return 0
}

# linear interpolation along one line of the grid at $moving
proc ::epocharc::refine::linear {grid state moving index fixed moving_is_column} {
    set i [::epocharc::interp::interval $index $moving]
    set low [lindex $index $i]
    set high [lindex $index $i+1]
    set f [expr {($moving - $low) / double($high - $low)}]
    if {$fixed eq ""} {
        return [expr {(1.0 - $f) * [value $grid [key $low] $state] + $f * [value $grid [key $high] $state]}]
    }
    return [expr {(1.0 - $f) * [value $grid [line_key $moving_is_column $fixed $low] $state]
        + $f * [value $grid [line_key $moving_is_column $fixed $high] $state]}]
}

proc ::epocharc::refine::line_key {moving_is_column fixed other} {
    if {$moving_is_column} {
        return [key $fixed $other]
    }
    return [key $other $fixed]
}

# Interpolation across the new line at $moving, between the two known
# lines about it, corrected by the deviation measured at both ends of the
# new line. $fixed is the entry's place on the other axis.
proc ::epocharc::refine::along {grid state fixed moving index moving_is_column} {
    set i [::epocharc::interp::interval $index $moving]
    set low [lindex $index $i]
    set high [lindex $index $i+1]
    set f [expr {($moving - $low) / double($high - $low)}]
    set point [list ::epocharc::refine::line_key $moving_is_column]
    set interpolated [expr {(1.0 - $f) * [value $grid [{*}$point $fixed $low] $state]
        + $f * [value $grid [{*}$point $fixed $high] $state]}]

    # deviations on the first and last lines of the other axis
    set others [expr {$moving_is_column ? [dict get $grid index_1] : [dict get $grid index_2]}]
    set first [lindex $others 0]
    set last [lindex $others end]
    set deviations {}
    foreach end [list $first $last] {
        set there [expr {(1.0 - $f) * [value $grid [{*}$point $end $low] $state]
            + $f * [value $grid [{*}$point $end $high] $state]}]
        lappend deviations [expr {[value $grid [{*}$point $end $moving] $state] - $there}]
    }
    set g [expr {$last == $first ? 0.0 : ($fixed - $first) / double($last - $first)}]
    return [expr {$interpolated + (1.0 - $g) * [lindex $deviations 0] + $g * [lindex $deviations 1]}]
}

# the whole bracket of an entry, which holds its reference run
proc ::epocharc::char::wide_ends {kind entry} {
    variable bracket
    variable guard
    if {$kind eq "pulse"} {
        set low [expr {[ramp [dict get $entry slew]] + $guard}]
        return [dict create pass [expr {$low + $bracket}] fail $low floor $low]
    }
    return [dict create pass $bracket fail [expr {-$bracket}]]
}

# a bracket about a seed, kept above a pulse's floor
proc ::epocharc::char::seeded_ends {seed width wide} {
    set ends [dict create pass [expr {$seed + $width}] fail [expr {$seed - $width}]]
    if {[dict exists $wide floor]} {
        set floor [dict get $wide floor]
        dict set ends fail [expr {max($floor, $seed - $width)}]
        dict set ends floor $floor
        if {[dict get $ends pass] <= $floor} {
            dict set ends pass [expr {$floor + 2.0 * $width}]
        }
    }
    return $ends
}

# Searches of points in every side state from predicted values in ns.
# Returns values in ns keyed "POINT STATE", the keys taken at a pulse's
# floor and the count of transients.
proc ::epocharc::char::search_points {spec name predictions log_var {first ""}} {
    upvar 1 $log_var log
    if {$first eq ""} {
        set first [expr {2.0 * $::epocharc::char::resolution}]
    }
    set kind [dict get $spec kind]
    set entries [dict create]
    set ends [dict create]
    set wide [dict create]
    dict for {key prediction} $predictions {
        set stimulus [lindex [dict get $spec stimuli] [lindex $key end]-1]
        set entry [point_entry $kind [lrange $key 0 end-1] $stimulus]
        dict set entries $key $entry
        dict set wide $key [wide_ends $kind $entry]
        dict set ends $key [dict create predicted [expr {$prediction * 1e-9}] first $first]
    }
    set more [search_deck $spec $name $entries $ends $wide {} log]
    return [dict create values [dict map {key value} [dict get $more values] {expr {$value * 1e9}}] \
        floors [dict get $more floors] calls [dict get $more calls]]
}

# Grid of a table searched by index, keyed by slews
proc ::epocharc::char::slew_grid {spec found} {
    set related [lmap slew [dict get $spec index_1] {::epocharc::refine::key $slew}]
    set constrained [expr {[dict get $spec kind] eq "pulse" ? {}
        : [lmap slew [dict get $spec index_2] {::epocharc::refine::key $slew}]}]
    set values [dict create]
    set floors {}
    dict for {key value} [dict get $found values] {
        if {[llength $constrained]} {
            lassign $key i j n
            set point [::epocharc::refine::key [lindex $related $i] [lindex $constrained $j]]
        } else {
            lassign $key i n
            set point [::epocharc::refine::key [lindex $related $i]]
        }
        dict set values "$point $n" $value
        if {$key in [dict get $found floors]} {
            lappend floors "$point $n"
        }
    }
    return [dict create index_1 $related index_2 $constrained values $values floors $floors \
        states [llength [dict get $spec stimuli]] calls [dict get $found calls]]
}

# the grid's values keyed by index again, as search_table reads them
proc ::epocharc::char::indexed {grid} {
    set related [dict get $grid index_1]
    set constrained [dict get $grid index_2]
    set values [dict create]
    set floors {}
    for {set n 1} {$n <= [dict get $grid states]} {incr n} {
        for {set i 0} {$i < [llength $related]} {incr i} {
            set columns [expr {[llength $constrained] ? [llength $constrained] : 1}]
            for {set j 0} {$j < $columns} {incr j} {
                if {[llength $constrained]} {
                    set point [::epocharc::refine::key [lindex $related $i] [lindex $constrained $j]]
                    set key "$i $j $n"
                } else {
                    set point [::epocharc::refine::key [lindex $related $i]]
                    set key "$i $n"
                }
                dict set values $key [::epocharc::refine::value $grid $point $n]
                if {"$point $n" in [dict get $grid floors]} {
                    lappend floors $key
                }
            }
        }
    }
    return [list $values $floors]
}

# Rounds of refinement. The midpoints of the table's edges are searched
# and held to the share of the bound against the interpolation of their
# ends, and each interval whose midpoint misses gains it. A cell's centre
# is predicted to miss by the sum of the misses of its two intervals,
# each interpolated between the table's edges, because the errors of
# bilinear interpolation along the two slews add at a centre. A centre
# predicted past its share splits the interval with the larger part and
# any other whose part is past half the share, and one predicted past half
# its share is decided by ngspice. New entries are
# searched from predictions. Points still missing after the last round
# are kept.
proc ::epocharc::char::refine_grid {spec grid log_var} {
    upvar 1 $log_var log
    set rounds [expr {[dict exists $spec rounds] ? [dict get $spec rounds] : 1}]
    set round 1
    set decided [dict create]
    while 1 {
        set candidates [::epocharc::refine::candidates $grid]
        set predictions [dict create]
        foreach candidate $candidates {
            set point [dict get $candidate point]
            if {[dict get $candidate axis] eq "centre" || [::epocharc::refine::known $grid $point]} {
                continue
            }
            for {set n 1} {$n <= [dict get $grid states]} {incr n} {
                dict set predictions "$point $n" [::epocharc::refine::curved $grid $candidate $n]
            }
        }
        if {[dict size $predictions]} {
            set grid [merge_found $grid [search_points $spec r${round}_edges $predictions log]]
        }
        lassign [::epocharc::refine::edge_errors $grid $candidates] errors splits misses

        # centres, predicted and decided where close
        set close [dict create]
        foreach candidate $candidates {
            if {[dict get $candidate axis] ne "centre"} {
                continue
            }
            lassign [dict get $candidate interval] r0 r1 c0 c1
            if {[list $r0 $r1] in [dict get $splits related] || [list $c0 $c1] in [dict get $splits constrained]} {
                continue
            }
            lassign [::epocharc::refine::centre_error $grid $candidate $errors] along_related along_constrained
            set estimate [::epocharc::refine::predicted $grid $candidate ""]
            set allowed [::epocharc::refine::share $estimate]
            set used [expr {abs($along_related + $along_constrained) / $allowed}]
            set axis [expr {abs($along_related) >= abs($along_constrained) ? "related" : "constrained"}]
            dict set candidate larger $axis
            if {$used > 1.0 && $round < $rounds} {
                set axes [list $axis]
                foreach other {related constrained} part [list $along_related $along_constrained] {
                    if {abs($part) > 0.5 * $allowed} {
                        lappend axes $other
                    }
                }
                foreach axis [lsort -unique $axes] {
                    dict lappend splits $axis [::epocharc::refine::axis_interval $candidate $axis]
                }
                lappend misses [format "%s ns predicted %+.2f ps on %.2f ps" [join [dict get $candidate point] " ns, "] \
                    [expr {1e3 * ($along_related + $along_constrained)}] [expr {1e3 * $allowed}]]
            } elseif {$used > 0.5} {
                dict set close [dict get $candidate point] $candidate
            }
        }
        if {[dict size $close]} {
            set verdicts [decide_candidates $spec r${round}_centres $grid [dict values $close] decided log]
            dict for {point candidate} $close {
                set verdict [dict get $verdicts $point]
                if {![dict get $verdict within]} {
                    set axis [dict get $candidate larger]
                    dict lappend splits $axis [::epocharc::refine::axis_interval $candidate $axis]
                    lappend misses [format "%s ns %s its share" [join $point " ns, "] \
                        [expr {[dict get $verdict side] eq "high" ? "above" : "below"}]]
                }
            }
        }
        if {![llength $misses] || $round >= $rounds} {
            break
        }
        incr round
        set previous $grid
        set grid [::epocharc::refine::split $grid $splits]
        foreach phase {1 2 3} {
            set predictions [dict create]
            foreach point [grid_points $grid] {
                if {[::epocharc::refine::known $grid $point] ||
                        [::epocharc::refine::entry_phase $grid $previous $point] != $phase} {
                    continue
                }
                for {set n 1} {$n <= [dict get $grid states]} {incr n} {
                    dict set predictions "$point $n" [::epocharc::refine::entry_prediction $grid $previous $point $n]
                }
            }
            if {[dict size $predictions]} {
                set grid [merge_found $grid [search_points $spec r${round}_entries_$phase $predictions log \
                    [expr {$phase == 1 ? "" : $::epocharc::char::resolution}]]]
            }
        }
    }
    dict set grid rounds $round
    dict set grid misses $misses
    return $grid
}

# Decisions of the tested points not decided yet, each within the share
# of the bound about the interpolation of its corners
proc ::epocharc::char::decide_candidates {spec name grid candidates decided_var log_var} {
    upvar 1 $decided_var decided $log_var log
    set points [dict create]
    foreach candidate $candidates {
        set point [dict get $candidate point]
        if {[dict exists $decided $point]} {
            continue
        }
        set predicted [::epocharc::refine::predicted $grid $candidate ""]
        dict set points $point [dict create value $predicted band [::epocharc::refine::share $predicted]]
    }
    if {[dict size $points]} {
        set decided [dict merge $decided [decide_points $spec $name $points log]]
    }
    return $decided
}

proc ::epocharc::char::merge_found {grid found} {
    dict set grid values [dict merge [dict get $grid values] [dict get $found values]]
    dict set grid floors [concat [dict get $grid floors] [dict get $found floors]]
    dict incr grid calls [dict get $found calls]
    return $grid
}

proc ::epocharc::char::grid_points {grid} {
    set constrained [dict get $grid index_2]
    set points {}
    foreach r [dict get $grid index_1] {
        if {![llength $constrained]} {
            lappend points [::epocharc::refine::key $r]
            continue
        }
        foreach c $constrained {
            lappend points [::epocharc::refine::key $r $c]
        }
    }
    return $points
}

# Stop time of a fixed placement, from the latest event over the values
# an entry is run at
proc ::epocharc::char::fixed_stop {deck entry values} {
    variable timing
    set latest 0.0
    foreach value $values {
        set params [search_params $entry [dict get $deck form] 1 $value [dict get $deck kind] fixed]
        lassign [event_window [dict get $deck form] $params] start finish
        set latest [expr {max($latest, $finish)}]
    }
    return [expr {$latest + [dict get $timing after]}]
}

# Decisions at points, each given a value and a band in ns. A point is
# within its band where the value plus the band passes in every side state
# and the value less the band fails in at least one, so that the slowest
# state's limit lies inside the band. A pulse width below the ramp length
# is no full-swing pulse and is taken as failing without a run. Every point
# takes its own undisturbed delay, because dfrtp_1's recovery at a 1.5 ns
# RESET_B edge moves by 6 ps with the 0.3 ps that the edge 2 ns before the
# clock adds to it. Returns, for each point, its verdict and the side it
# left.
proc ::epocharc::char::decide_points {spec name points log_var} {
    upvar 1 $log_var log
    variable constraint_load
    set kind [dict get $spec kind]
    set stimuli [dict get $spec stimuli]

    set entries [dict create]
    set number 0
    foreach stimulus $stimuli {
        incr number
        dict set entries $number [dict create stimulus $stimulus]
    }
    if {[preamble $spec] eq "settled"} {
        set entries [settle_entries $spec $entries]
    }

    set verdicts [dict map {point figures} $points {dict create high 1 low 0 runs 0}]
    dict for {number state_entry} $entries {
        set stimulus [dict get $state_entry stimulus]
        set rule [entry_rule [dict get $spec criterion] $stimulus]
        set undecided [dict keys [dict filter $verdicts script {point verdict} {dict get $verdict high}]]
        if {![llength $undecided]} {
            continue
        }
        set first [lindex $undecided 0]
        set deck [open_series $spec ${name}_$number $stimulus \
            [point_entry $kind $first $stimulus] [expr {[dict get $points $first value] * 1e-9}]]
        try {
            foreach point $undecided {
                set entry [point_entry $kind $point $stimulus]
                set key "$point $number"
                set value [expr {[dict get $points $point value] * 1e-9}]
                set band [expr {[dict get $points $point band] * 1e-9}]
                set high [expr {$value + $band}]
                set low [expr {$value - $band}]
                set wide [wide_ends $kind $entry]
                set below [expr {[dict exists $wide floor] && $low < [dict get $wide floor]}]
                set stop ""
                if {[dict get $deck place] eq "fixed"} {
                    set stop [fixed_stop $deck $entry [list $high $low [dict get $wide pass]]]
                }
                set context [dict merge $deck [dict create entries [dict create $key $entry] \
                    forms [dict create $key [dict get $deck form]] stop $stop]]
                set state [dict create current [dict create $key $high] references {} causes {} log {}]
                if {$rule ne "stay"} {
                    set state [lindex [judge_run $context reference [dict create $key [dict get $wide pass]] $state] 1]
                    dict update verdicts $point verdict {dict incr verdict runs}
                }
                if {[dict get $verdicts $point high]} {
                    lassign [judge_run $context decide [dict create $key $high] $state] outcome state
                    dict update verdicts $point verdict {dict incr verdict runs}
                    if {![dict get $outcome $key pass]} {
                        dict set verdicts $point high 0
                        dict set verdicts $point side high
                        dict set verdicts $point reason [dict get $outcome $key reason]
                        lappend log {*}[dict get $state log]
                        continue
                    }
                }
                if {![dict get $verdicts $point low]} {
                    if {$below} {
                        dict set verdicts $point low 1
                    } else {
                        lassign [judge_run $context decide [dict create $key $low] $state] outcome state
                        dict update verdicts $point verdict {dict incr verdict runs}
                        if {![dict get $outcome $key pass]} {
                            dict set verdicts $point low 1
                        }
                    }
                }
                lappend log {*}[dict get $state log]
            }
        } finally {
            ::epocharc::spice::close [dict get $deck session]
        }
    }
    dict map {point verdict} $verdicts {
        set within [expr {[dict get $verdict high] && [dict get $verdict low]}]
        if {$within} {
            dict set verdict side ""
        } elseif {[dict get $verdict high]} {
            dict set verdict side low
        }
        dict set verdict within $within
        set verdict
    }
}

# one entry of a point, "SLEW" for a pulse and "RELATED CONSTRAINED" else
proc ::epocharc::char::point_entry {kind point stimulus} {
    set entry [dict create stimulus $stimulus load $::epocharc::char::constraint_load]
    if {$kind eq "pulse"} {
        dict set entry slew [lindex $point 0]
    } else {
        dict set entry related_slew [lindex $point 0]
        dict set entry constrained_slew [lindex $point 1]
    }
    return $entry
}

# Searches of a grid at another corner from that corner's values. The
# entries at the first, middle and last slew of each axis are searched
# first from brackets of 0.15 ns about their seeds. Every other entry is
# predicted as its seed plus the shift of those entries, interpolated as
# a refinement interpolates new entries: along the table's edges first,
# then inside. Returns values in seconds keyed by index, as
# constraint_search keeps them.
proc ::epocharc::char::shifted_search {spec log_var} {
    upvar 1 $log_var log
    variable seed_width
    set kind [dict get $spec kind]
    set related [lmap slew [dict get $spec index_1] {::epocharc::refine::key $slew}]
    set constrained [expr {$kind eq "pulse" ? {} : [lmap slew [dict get $spec index_2] {::epocharc::refine::key $slew}]}]
    set seeds [dict get $spec seeds]
    set states [llength [dict get $spec stimuli]]
    set options [list -method illinois -steps $::epocharc::char::steps \
        -resolution $::epocharc::char::resolution -widen $::epocharc::char::widenings]

    # seeds in ns by point
    set grid [dict create index_1 $related index_2 $constrained values {} floors {} states $states calls 0]
    set seeded [dict create]
    dict for {key seed} $seeds {
        dict set seeded [index_point $key $related $constrained] [expr {$seed * 1e9}]
    }

    # anchors: the first, middle and last slews of each axis
    set anchor_related [anchors $related]
    set anchor_constrained [expr {[llength $constrained] ? [anchors $constrained] : {}}]
    set entries [dict create]
    set ends [dict create]
    set wide [dict create]
    dict for {key entry} [dict get $spec entries] {
        set point [lrange [index_point $key $related $constrained] 0 end-1]
        if {[lindex $point 0] ni $anchor_related ||
                ([llength $constrained] && [lindex $point 1] ni $anchor_constrained)} {
            continue
        }
        dict set entries $key $entry
        dict set wide $key [wide_ends $kind $entry]
        dict set ends $key [seeded_ends [dict get $seeds $key] $seed_width [dict get $wide $key]]
    }
    set first [search_deck $spec anchors $entries $ends $wide $options log]
    set shifts [dict create index_1 $anchor_related index_2 $anchor_constrained values {} floors {} \
        states $states calls 0]
    dict for {key value} [dict get $first values] {
        set where [index_point $key $related $constrained]
        dict set grid values $where [expr {$value * 1e9}]
        if {$key in [dict get $first floors]} {
            dict lappend grid floors $where
        }
        dict set shifts values $where [expr {$value * 1e9 - [dict get $seeded $where]}]
    }
    dict set grid calls [dict get $first calls]

    # the rest by the shift, edges before the inside
    set previous $shifts
    dict set shifts index_1 $related
    dict set shifts index_2 $constrained
    foreach phase {1 2 3} {
        set predictions [dict create]
        foreach point [grid_points $grid] {
            if {[::epocharc::refine::known $grid $point] ||
                    [::epocharc::refine::entry_phase $shifts $previous $point] != $phase} {
                continue
            }
            for {set n 1} {$n <= $states} {incr n} {
                set shift [expr {$phase == 1 ? [::epocharc::refine::edge_curve $shifts $previous $point $n]
                    : [::epocharc::refine::entry_prediction $shifts $previous $point $n]}]
                dict set predictions "$point $n" [expr {[dict get $seeded "$point $n"] + $shift}]
            }
        }
        if {![dict size $predictions]} {
            continue
        }
        set found [search_points $spec shifted_$phase $predictions log \
            [expr {$phase == 1 ? "" : $::epocharc::char::resolution}]]
        set grid [merge_found $grid $found]
        dict for {where value} [dict get $found values] {
            dict set shifts values $where [expr {$value - [dict get $seeded $where]}]
        }
    }

    # back to seconds by index
    lassign [indexed $grid] values floors
    dict create values [dict map {key value} $values {expr {$value * 1e-9}}] steps {} floors $floors \
        calls [dict get $grid calls]
}

proc ::epocharc::char::anchors {index} {
    return [lsort -unique [list [lindex $index 0] [lindex $index [expr {[llength $index] / 2}]] [lindex $index end]]]
}

# "POINT STATE" of an index key
proc ::epocharc::char::index_point {key related constrained} {
    if {[llength $constrained]} {
        lassign $key i j n
        return "[::epocharc::refine::key [lindex $related $i] [lindex $constrained $j]] $n"
    }
    lassign $key i n
    return "[::epocharc::refine::key [lindex $related $i]] $n"
}

# Search of one entry from a predicted value, in an open series: a run at
# the prediction, then runs stepping away from it, doubling the step, to
# the first run of the other verdict, then halvings to the resolution. The
# first step is 0.5 ps, or the resolution for an entry predicted from the
# table's edges, half of which came within 0.25 ps on dfrtp_1's hold at
# 25 C. A prediction within the first step of the limit takes three runs,
# or two. A pulse width that passes at the ramp length is the floor.
proc ::epocharc::char::expand_entry {deck key entry predicted wide log_var {first ""}} {
    upvar 1 $log_var log
    variable resolution
    set kind [dict get $deck kind]
    set context [dict merge $deck [dict create entries [dict create $key $entry] \
        forms [dict create $key [dict get $deck form]] stop ""]]
    set state [dict create current [dict create $key $predicted] references {} causes {} log {}]
    set floor [expr {[dict exists $wide floor] ? [dict get $wide floor] : ""}]
    set runs 0
    set verdicts [dict create]
    try {
        if {[dict size $wide]} {
            set state [lindex [judge_run $context reference [dict create $key [dict get $wide pass]] $state] 1]
            incr runs
        }
        set step [expr {$first eq "" ? 2.0 * $resolution : $first}]
        set start [expr {$floor ne "" ? max($predicted, $floor) : $predicted}]
        lassign [expand_run $context $key $start state runs] passed
        if {$passed && $floor ne "" && $start <= $floor} {
            return [dict create values [dict create $key $floor] fails [dict create $key $floor] steps {} floors [list $key] calls $runs]
        }
        set pass ""
        set fail ""
        if {$passed} {
            set pass $start
        } else {
            set fail $start
        }
        for {set count 0} {$pass eq "" || $fail eq ""} {incr count} {
            if {$count >= $::epocharc::refine::expansions} {
                ::epocharc::fail BISECT "[dict get $deck path], entry $key: no change of verdict within\
                    [format %.4g [expr {$step * 1e9}]] ns of [format %.6g [expr {$predicted * 1e9}]] ns"
            }
            if {$fail eq ""} {
                set probe [expr {$pass - $step}]
                if {$floor ne "" && $probe <= $floor} {
                    set probe $floor
                }
            } else {
                set probe [expr {$fail + $step}]
            }
            lassign [expand_run $context $key $probe state runs] passed
            if {$passed && $floor ne "" && $probe == $floor} {
                return [dict create values [dict create $key $floor] fails [dict create $key $floor] steps {} floors [list $key] calls $runs]
            }
            if {$passed} {
                set pass $probe
            } else {
                set fail $probe
            }
            set step [expr {2.0 * $step}]
        }
        while {$pass - $fail > $resolution * (1.0 + 1e-9)} {
            set middle [expr {($pass + $fail) / 2.0}]
            lassign [expand_run $context $key $middle state runs] passed
            if {$passed} {
                set pass $middle
            } else {
                set fail $middle
            }
        }
    } finally {
        lappend log {*}[dict get $state log]
    }
    return [dict create values [dict create $key $pass] fails [dict create $key $fail] steps {} floors {} calls $runs]
}

proc ::epocharc::char::expand_run {context key value state_var runs_var} {
    upvar 1 $state_var state $runs_var runs
    lassign [judge_run $context step [dict create $key $value] $state] verdicts state
    incr runs
    return [list [dict get $verdicts $key pass]]
}
