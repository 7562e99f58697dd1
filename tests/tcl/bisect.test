package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

# a judge that passes every value at or above its entry's threshold and
# counts its calls
proc threshold_judge {thresholds phase values} {
    incr ::judge_calls
    lappend ::judge_phases $phase
    set verdicts {}
    dict for {key value} $values {
        dict set verdicts $key [expr {$value >= [dict get $thresholds $key]}]
    }
    return $verdicts
}

proc reset_judge {} {
    set ::judge_calls 0
    set ::judge_phases {}
}

test bisect-1.1 {twelve halvings end on the passing side within one step} -body {
    set state [::epocharc::bisect::start 2.0 -2.0 12]
    set threshold 0.3
    while {![::epocharc::bisect::finished $state]} {
        set probe [::epocharc::bisect::probe $state]
        set state [::epocharc::bisect::record $state [expr {$probe >= $threshold}]]
    }
    set value [::epocharc::bisect::value $state]
    list [dict get $state taken] [expr {$value >= $threshold}] [expr {$value - $threshold <= 4.0 / 4096}]
} -result {12 1 1}

test bisect-1.2 {a passing end below the failing one moves the other way} -body {
    set state [::epocharc::bisect::start -2.0 2.0 12]
    while {![::epocharc::bisect::finished $state]} {
        set probe [::epocharc::bisect::probe $state]
        set state [::epocharc::bisect::record $state [expr {$probe <= -0.7}]]
    }
    set value [::epocharc::bisect::value $state]
    list [expr {$value <= -0.7}] [expr {-0.7 - $value <= 4.0 / 4096}]
} -result {1 1}

test bisect-1.3 {a step past the count is refused} -body {
    set state [::epocharc::bisect::start 2.0 -2.0 12]
    for {set i 0} {$i < 12} {incr i} {
        set state [::epocharc::bisect::record $state 1]
    }
    ::epocharc::bisect::record $state 1
} -returnCodes error -match glob -result {*all 12 steps are taken*}

test bisect-1.4 {no value before the last step} -body {
    set state [::epocharc::bisect::start 2.0 -2.0 12]
    for {set i 0} {$i < 11} {incr i} {
        set state [::epocharc::bisect::record $state 0]
    }
    ::epocharc::bisect::value $state
} -returnCodes error -match glob -result {*11 of 12 steps taken*}

test bisect-1.5 {a garbled bracket end is refused} -body {
    ::epocharc::bisect::start 2.0 abc 12
} -returnCodes error -match glob -result {*fail end 'abc' is not a number*}

test bisect-1.6 {a zero step count is refused} -body {
    ::epocharc::bisect::start 2.0 -2.0 0
} -returnCodes error -match glob -result {*must be a positive integer*}

test bisect-2.1 {the bracket check passes a proper bracket} -body {
    ::epocharc::bisect::check_ends 1 0 deck.sp
} -result 1

test bisect-2.2 {the bracket check fails when both ends pass} -body {
    ::epocharc::bisect::check_ends 1 1 deck.sp
} -returnCodes error -result {deck.sp: both ends of the bracket pass}

test bisect-2.3 {the bracket check fails when both ends fail} -body {
    ::epocharc::bisect::check_ends 0 0 deck.sp
} -returnCodes error -result {deck.sp: both ends of the bracket fail}

test bisect-2.4 {the bracket check fails on a reversed bracket} -body {
    ::epocharc::bisect::check_ends 0 1 deck.sp
} -returnCodes error -match glob -result {deck.sp: the bracket is reversed*}

test bisect-3.1 {a search takes both ends and then exactly twelve steps} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.0 fail -2.0} b {pass 2.0 fail -2.0}} 12 \
        {threshold_judge {a 0.25 b -1.1}} deck.sp]
    set values [dict get $found values]
    list [dict get $found calls] $::judge_calls [lrange $::judge_phases 0 1] \
        [expr {[dict get $values a] >= 0.25 && [dict get $values a] - 0.25 <= 4.0 / 4096}] \
        [expr {[dict get $values b] >= -1.1 && [dict get $values b] + 1.1 <= 4.0 / 4096}]
} -result {14 14 {pass_end fail_end} 1 1}

test bisect-3.2 {a search stops when both ends pass, naming the deck and entry} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0}} 12 {threshold_judge {a -3.0}} build/x/constraint.sp
} -returnCodes error -result {build/x/constraint.sp, entry a: both ends of the bracket pass}

test bisect-3.3 {a search stops when both ends fail} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0}} 12 {threshold_judge {a 3.0}} constraint.sp
} -returnCodes error -result {constraint.sp, entry a: both ends of the bracket fail}

test bisect-3.4 {with -lower accept a passing lower end is the value} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.4 fail 0.4} b {pass 2.4 fail 0.4}} 12 \
        {threshold_judge {a 0.1 b 1.0}} pulse.sp -lower accept]
    list [dict get $found values a] [expr {[dict get $found values b] >= 1.0}] [dict get $found calls]
} -result {0.4 1 14}

test bisect-3.4.1 {an entry taken at its lower end is listed as a floor, one searched is not} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.4 fail 0.4} b {pass 2.4 fail 0.4}} 12 \
        {threshold_judge {a 1.0 b 0.1}} pulse.sp -lower accept]
    list [dict get $found floors] [dict get $found values b]
} -result {b 0.4}

test bisect-3.5 {with -lower accept a failing far end still stops the search} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 2.4 fail 0.4}} 12 {threshold_judge {a 3.0}} pulse.sp -lower accept
} -returnCodes error -result {pulse.sp, entry a: both ends of the bracket fail}

test bisect-3.6 {a judge that leaves an entry out stops the search} -body {
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0} b {pass 2.0 fail -2.0}} 12 \
        {apply {{phase values} {return {a 1}}}} deck.sp
} -returnCodes error -result {deck.sp: no verdict for entry b}

test bisect-3.7 {a garbled verdict stops the search} -body {
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0}} 12 \
        {apply {{phase values} {return {a maybe}}}} deck.sp
} -returnCodes error -match glob -result {deck.sp: verdict 'maybe' for entry a is not 0 or 1}

test bisect-3.8 {the default step count gives two ends and twelve halvings} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.0 fail -2.0}} $::epocharc::bisect::steps \
        {threshold_judge {a 0.25}} deck.sp]
    list $::judge_calls [dict get $found calls]
} -result {14 14}

cleanupTests
