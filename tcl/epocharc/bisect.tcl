namespace eval ::epocharc::bisect {
    variable steps 12
    variable bracket 2.0
}

# one entry's bracket; resolution 0 takes every step of the count
proc ::epocharc::bisect::start {pass_end fail_end steps {resolution 0} {method halving}} {
    foreach {name value} [list pass $pass_end fail $fail_end] {
        if {![string is double -strict $value]} {
            ::epocharc::fail BISECT "bisection: $name end '$value' is not a number"
        }
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        ::epocharc::fail BISECT "bisection: step count '$steps' must be a positive integer"
    }
    if {![string is double -strict $resolution] || !($resolution >= 0)} {
        ::epocharc::fail BISECT "bisection: resolution '$resolution' must be a number not below 0"
    }
    if {$method ni {halving illinois}} {
        ::epocharc::fail BISECT "bisection: method must be halving or illinois, not $method"
    }
    if {$pass_end == $fail_end} {
        ::epocharc::fail BISECT "bisection: both ends of the bracket are $pass_end"
    }
    return [dict create pass $pass_end fail $fail_end pass_score "" fail_score "" \
        steps $steps taken 0 resolution $resolution method $method retained "" slow 0]
}

proc ::epocharc::bisect::width {state} {
    return [expr {abs([dict get $state pass] - [dict get $state fail])}]
}

proc ::epocharc::bisect::finished {state} {
    return [expr {[width $state] <= [dict get $state resolution] ||
        [dict get $state taken] >= [dict get $state steps]}]
}

# a score is kept only where its sign agrees with the verdict
proc ::epocharc::bisect::score_of {passed score} {
    if {$score eq "" || ($passed && $score > 0) || (!$passed && $score <= 0)} {
        return ""
    }
    return $score
}

# the regula falsi point, where the line through both scores crosses 0
proc ::epocharc::bisect::falsi {pass_end pass_score fail_end fail_score} {
    return [expr {$pass_end - $pass_score * ($fail_end - $pass_end) / double($fail_score - $pass_score)}]
}

# A falsi step can shrink the bracket less than halving does, so it is
# taken only while the steps left could still halve the bracket to its
# resolution with one to spare. A count that suffices for halving then
# always suffices.
proc ::epocharc::bisect::spare {state} {
    set resolution [dict get $state resolution]
    if {$resolution <= 0} {
        return 1
    }
    set left [expr {[dict get $state steps] - [dict get $state taken]}]
    return [expr {[width $state] / pow(2.0, $left - 1) <= $resolution}]
}

# Two slow steps in a row fall back to the midpoint. A falsi point within a
# tenth of the bracket of an end is moved out to a tenth, because a probe
# that close to an end barely shrinks the bracket when it lands on the far
# side of the limit.
proc ::epocharc::bisect::probe {state} {
    if {[finished $state]} {
        if {[dict get $state taken] >= [dict get $state steps]} {
            ::epocharc::fail BISECT "bisection: all [dict get $state steps] steps are taken"
        }
        ::epocharc::fail BISECT "bisection: the bracket is within the resolution [dict get $state resolution]"
    }
    set pass [dict get $state pass]
    set fail [dict get $state fail]
    set middle [expr {($pass + $fail) / 2.0}]
    set pass_score [dict get $state pass_score]
    set fail_score [dict get $state fail_score]
    if {[dict get $state method] eq "halving" || $pass_score eq "" || $fail_score eq "" ||
            [dict get $state slow] >= 2 || ![spare $state]} {
        return $middle
    }
    set point [falsi $pass $pass_score $fail $fail_score]
    set tenth [expr {($fail - $pass) / 10.0}]
    if {abs($point - $pass) < abs($tenth)} {
        return [expr {$pass + $tenth}]
    }
    if {abs($fail - $point) < abs($tenth)} {
        return [expr {$fail - $tenth}]
    }
    return $point
}

# Illinois update: an end kept twice in a row has its score halved, which
# moves the next falsi point past the limit.
proc ::epocharc::bisect::record {state passed {score ""}} {
    set point [probe $state]
    set before [width $state]
    set moved [expr {$passed ? "pass" : "fail"}]
    set kept [expr {$passed ? "fail" : "pass"}]
    dict set state $moved $point
    dict set state ${moved}_score [score_of $passed $score]
    if {[dict get $state method] eq "illinois" && [dict get $state retained] eq $kept &&
            [dict get $state ${kept}_score] ne ""} {
        dict set state ${kept}_score [expr {[dict get $state ${kept}_score] / 2.0}]
    }
    dict set state retained $kept
    if {[width $state] > $before / 2.0 * (1.0 + 1e-12)} {
        dict incr state slow
    } else {
        dict set state slow 0
    }
    dict incr state taken
    return $state
}

# close a search early on an end that already passes
proc ::epocharc::bisect::settle {state value} {
    dict set state pass $value
    dict set state fail $value
    dict set state taken [dict get $state steps]
    return $state
}

# a bracket still wider than its resolution has no value
proc ::epocharc::bisect::value {state} {
    if {![finished $state]} {
        ::epocharc::fail BISECT "bisection: [dict get $state taken] of [dict get $state steps] steps\
            taken, no value yet"
    }
    if {[dict get $state resolution] > 0 && [width $state] > [dict get $state resolution]} {
        ::epocharc::fail BISECT "bisection: the bracket is still [format %.6g [width $state]] wide after\
            [dict get $state taken] steps, over the resolution [dict get $state resolution]"
    }
    return [dict get $state pass]
}

proc ::epocharc::bisect::check_ends {pass_result fail_result where} {
    if {!$pass_result && $fail_result} {
        ::epocharc::fail BISECT "$where: the bracket is reversed (the pass end fails and the fail end passes)"
    }
    if {!$pass_result} {
        ::epocharc::fail BISECT "$where: both ends of the bracket fail"
    }
    if {$fail_result} {
        ::epocharc::fail BISECT "$where: both ends of the bracket pass"
    }
    return 1
}

# A bracket that missed is doubled outward on the side that missed. The
# end with the wrong verdict becomes the other end, and the moved end never
# goes below the floor ("" where the floor leaves no room).
proc ::epocharc::bisect::widen {state side floor} {
    set other [expr {$side eq "pass" ? "fail" : "pass"}]
    set from [dict get $state $side]
    set to [dict get $state $other]
    set outward [expr {$from > $to ? 1 : -1}]
    set moved [expr {$from + $outward * 2.0 * abs($from - $to)}]
    if {$floor ne "" && $moved < $floor} {
        set moved [expr {double($floor)}]
    }
    if {$moved == $from} {
        return [list $state ""]
    }
    dict set state $other $from
    dict set state ${other}_score [dict get $state ${side}_score]
    dict set state $side $moved
    dict set state ${side}_score ""
    return [list $state $moved]
}

# Every entry is searched in the same judge call, because one transient
# serves them all. The judge is called as {*}$judge phase values state and
# returns its verdicts and next state. With -lower accept a fail end that
# passes at its floor is the value. An error carries the judge's last
# state under -state of its options, so the caller can still log it.
proc ::epocharc::bisect::search {ends judge where args} {
    variable steps
    set options [dict create method halving steps $steps resolution 0 widen 0 lower error floor "" state ""]
    if {[llength $args] % 2} {
        ::epocharc::fail BISECT "bisection: option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $options $name]} {
            ::epocharc::fail BISECT "bisection: unknown option $option"
        }
        dict set options $name $value
    }
    set lower [dict get $options lower]
    set widen [dict get $options widen]
    set floor [dict get $options floor]
    if {$lower ni {error accept}} {
        ::epocharc::fail BISECT "bisection: -lower must be error or accept, not $lower"
    }
    if {![string is integer -strict $widen] || $widen < 0} {
        ::epocharc::fail BISECT "bisection: -widen '$widen' must be a count not below 0"
    }
    if {$floor ne "" && ![string is double -strict $floor]} {
        ::epocharc::fail BISECT "bisection: -floor '$floor' is not a number"
    }
    if {![dict size $ends]} {
        ::epocharc::fail BISECT "$where: nothing to search"
    }
    set states [dict create]
    dict for {key bracket} $ends {
        if {[catch {dict size $bracket}] || ![dict exists $bracket pass] || ![dict exists $bracket fail]} {
            ::epocharc::fail BISECT "$where, entry $key: the bracket '$bracket' has no pass and fail end"
        }
        set state [start [dict get $bracket pass] [dict get $bracket fail] [dict get $options steps] \
            [dict get $options resolution] [dict get $options method]]
        set entry_floor [expr {[dict exists $bracket floor] ? [dict get $bracket floor] : $floor}]
        if {$entry_floor ne "" && ![string is double -strict $entry_floor]} {
            ::epocharc::fail BISECT "$where, entry $key: floor '$entry_floor' is not a number"
        }
        foreach end {pass fail} {
            if {$entry_floor ne "" && [dict get $state $end] < $entry_floor} {
                ::epocharc::fail BISECT "$where, entry $key: the $end end [dict get $state $end] is below\
                    the floor $entry_floor"
            }
        }
        dict set state floor $entry_floor
        dict set states $key $state
    }

    set tally [dict create calls 0 state [dict get $options state]]
    try {
        # ends first
        set verdicts [dict create]
        foreach end {pass fail} {
            set values [dict map {key state} $states {dict get $state $end}]
            set results [judged $judge ${end}_end $values $where tally]
            dict for {key result} $results {
                dict set verdicts $key $end [dict get $result pass]
                dict set states $key ${end}_score [score_of [dict get $result pass] [dict get $result score]]
            }
        }

        # then the brackets that missed, widened until they hold the limit
        set floors {}
        set widened [dict map {key state} $states {expr 0}]
        set pending [dict keys $states]
        while {[llength $pending]} {
            set values [dict create]
            set sides [dict create]
            foreach key $pending {
                set state [dict get $states $key]
                set side [missed $state [dict get $verdicts $key] $lower [dict get $state floor] [dict get $widened $key] \
                    $widen "$where, entry $key"]
                if {$side eq ""} {
                    continue
                }
                if {$side eq "floor"} {
                    dict set states $key [settle $state [dict get $state fail]]
                    lappend floors $key
                    continue
                }
                lassign [widen $state $side [dict get $state floor]] state value
                if {$value eq ""} {
                    set both [expr {$side eq "fail" ? "pass" : "fail"}]
                    ::epocharc::fail BISECT "$where, entry $key: both ends of the bracket $both and the\
                        $side end [dict get $state $side] is at the floor [dict get $state floor]"
                }
                dict set states $key $state
                dict set values $key $value
                dict set sides $key $side
                dict incr widened $key
            }
            set pending [dict keys $values]
            if {![llength $pending]} {
                break
            }
            set results [judged $judge widen $values $where tally]
            dict for {key side} $sides {
                set passed [dict get $results $key pass]
                dict set verdicts $key [expr {$side eq "pass" ? "fail" : "pass"}] [expr {$side eq "fail"}]
                dict set verdicts $key $side $passed
                dict set states $key ${side}_score [score_of $passed [dict get $results $key score]]
            }
        }

        # steps, every unfinished entry in one call
        while 1 {
            set values [dict create]
            dict for {key state} $states {
                if {![finished $state]} {
                    dict set values $key [probe $state]
                }
            }
            if {![dict size $values]} {
                break
            }
            set results [judged $judge step $values $where tally]
            dict for {key value} $values {
                set state [record [dict get $states $key] [dict get $results $key pass] \
                    [dict get $results $key score]]
                if {[finished $state]} {
                    value_of $state "$where, entry $key"
                }
                dict set states $key $state
            }
        }
    } on error {message options} {
        dict set options -state [dict get $tally state]
        dict incr options -level
        return -options $options $message
    }

    set found [dict create]
    set failing [dict create]
    set taken [dict create]
    dict for {key state} $states {
        dict set found $key [value $state]
        dict set failing $key [dict get $state fail]
        dict set taken $key [expr {$key in $floors ? 0 : [dict get $state taken]}]
    }
    return [dict create values $found fails $failing calls [dict get $tally calls] steps $taken floors $floors \
        state [dict get $tally state]]
}

# value, or an error naming the entry
proc ::epocharc::bisect::value_of {state where} {
    try {
        return [value $state]
    } trap {EPOCHARC BISECT} {message} {
        ::epocharc::fail BISECT "$where: [string map {{bisection: } {}} $message]"
    }
}

# side to move outward: pass, fail, "" for a good bracket, or floor
proc ::epocharc::bisect::missed {state verdicts lower floor widened widen where} {
    set passed [dict get $verdicts pass]
    set fail_passed [dict get $verdicts fail]
    if {$passed && !$fail_passed} {
        return ""
    }
    if {$passed && $lower eq "accept" && ($floor eq "" || [dict get $state fail] <= $floor)} {
        return floor
    }
    if {$widen == 0 || (!$passed && $fail_passed)} {
        check_ends $passed $fail_passed $where
    }
    if {$widened >= $widen} {
        lassign [expr {$passed ? {pass passes} : {fail fails}}] both verb
        set widenings [expr {$widened == 1 ? "widening" : "widenings"}]
        ::epocharc::fail BISECT "$where: both ends of the bracket $both after $widened $widenings (pass end\
            [dict get $state pass] $verb, fail end [dict get $state fail] $verb)"
    }
    return [expr {$passed ? "fail" : "pass"}]
}

# one judge call, every probed entry with a well-formed verdict
proc ::epocharc::bisect::judged {judge phase values where counts} {
    upvar 1 $counts tally
    set reply [{*}$judge $phase $values [dict get $tally state]]
    dict incr tally calls
    if {[catch {dict size $reply}] || ![dict exists $reply verdicts] || ![dict exists $reply state]} {
        ::epocharc::fail BISECT "$where: the judge's reply for $phase is not a dict of verdicts and state"
    }
    dict set tally state [dict get $reply state]
    set verdicts [dict get $reply verdicts]
    if {[catch {dict size $verdicts}]} {
        ::epocharc::fail BISECT "$where: the verdicts for $phase are not a dict"
    }
    set checked [dict create]
    dict for {key value} $values {
        if {![dict exists $verdicts $key]} {
            ::epocharc::fail BISECT "$where: no verdict for entry $key"
        }
        set verdict [dict get $verdicts $key]
        if {[catch {dict size $verdict}] || ![dict exists $verdict pass] || ![dict exists $verdict score]} {
            ::epocharc::fail BISECT "$where: verdict '$verdict' for entry $key has no pass and score"
        }
        set passed [dict get $verdict pass]
        if {![string is boolean -strict $passed]} {
            ::epocharc::fail BISECT "$where: verdict '$passed' for entry $key is not 0 or 1"
        }
        set score [dict get $verdict score]
        if {$score ne "" && (![string is double -strict $score] || $score != $score || abs($score) == Inf)} {
            ::epocharc::fail BISECT "$where: score '$score' for entry $key is not a number"
        }
        dict set checked $key [dict create pass [expr {$passed ? 1 : 0}] score $score]
    }
    dict for {key verdict} $verdicts {
        if {![dict exists $values $key]} {
            ::epocharc::fail BISECT "$where: a verdict for entry $key, which was not probed in $phase"
        }
    }
    return $checked
}
