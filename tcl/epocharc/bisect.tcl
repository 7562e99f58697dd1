namespace eval ::epocharc::bisect {
    variable steps 12
    variable bracket 2.0
}

proc ::epocharc::bisect::start {pass_end fail_end steps} {
    foreach {name value} [list pass $pass_end fail $fail_end] {
        if {![string is double -strict $value]} {
            ::epocharc::fail BISECT "bisection: $name end '$value' is not a number"
        }
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        ::epocharc::fail BISECT "bisection: step count '$steps' must be a positive integer"
    }
    if {$pass_end == $fail_end} {
        ::epocharc::fail BISECT "bisection: both ends of the bracket are $pass_end"
    }
    return [dict create pass $pass_end fail $fail_end steps $steps taken 0]
}

proc ::epocharc::bisect::finished {state} {
    return [expr {[dict get $state taken] >= [dict get $state steps]}]
}

proc ::epocharc::bisect::probe {state} {
    if {[finished $state]} {
        ::epocharc::fail BISECT "bisection: all [dict get $state steps] steps are taken"
    }
    return [expr {([dict get $state pass] + [dict get $state fail]) / 2.0}]
}

proc ::epocharc::bisect::record {state passed} {
    set middle [probe $state]
    if {$passed} {
        dict set state pass $middle
    } else {
        dict set state fail $middle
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

proc ::epocharc::bisect::value {state} {
    if {![finished $state]} {
        ::epocharc::fail BISECT "bisection: [dict get $state taken] of [dict get $state steps] steps\
            taken, no value yet"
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

# Every entry is searched together, one judge call a step, because one
# transient serves them all. With -lower accept a passing lower end is
# the value rather than a broken bracket.
proc ::epocharc::bisect::search {ends steps judge where args} {
    set lower error
    foreach {option value} $args {
        switch -- $option {
            -lower { set lower $value }
            default { ::epocharc::fail BISECT "bisection: unknown option $option" }
        }
    }
    if {$lower ni {error accept}} {
        ::epocharc::fail BISECT "bisection: -lower must be error or accept, not $lower"
    }
    if {![dict size $ends]} {
        ::epocharc::fail BISECT "$where: nothing to search"
    }

    set states [dict create]
    dict for {key bracket} $ends {
        dict set states $key [start [dict get $bracket pass] [dict get $bracket fail] $steps]
    }
    set calls 0

    # ends first
    set results [dict create]
    foreach phase {pass_end fail_end} end {pass fail} {
        set values [dict create]
        dict for {key state} $states {
            dict set values $key [dict get $state $end]
        }
        dict set results $phase [judged $judge $phase $values $where]
        incr calls
    }
    set floors {}
    dict for {key state} $states {
        set passed [dict get $results pass_end $key]
        set failed_end_passed [dict get $results fail_end $key]
        if {$lower eq "accept" && $passed && $failed_end_passed} {
            dict set states $key [settle $state [dict get $state fail]]
            lappend floors $key
            continue
        }
        check_ends $passed $failed_end_passed "$where, entry $key"
    }

    # halvings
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
        set passes [judged $judge step $values $where]
        incr calls
        dict for {key value} $values {
            dict set states $key [record [dict get $states $key] [dict get $passes $key]]
        }
    }

    set found [dict create]
    dict for {key state} $states {
        dict set found $key [value $state]
    }
    return [dict create values $found calls $calls floors $floors]
}

proc ::epocharc::bisect::judged {judge phase values where} {
    set passes [{*}$judge $phase $values]
    dict for {key value} $values {
        if {![dict exists $passes $key]} {
            ::epocharc::fail BISECT "$where: no verdict for entry $key"
        }
        if {![string is boolean -strict [dict get $passes $key]]} {
            ::epocharc::fail BISECT "$where: verdict '[dict get $passes $key]' for entry $key is not 0 or 1"
        }
    }
    return $passes
}
