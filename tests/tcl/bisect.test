package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

# A judge that passes every value at or above its entry's threshold, with
# the threshold less the value as the score, and counts its calls. Its
# state is the list of phases it was called for.
proc threshold_judge {thresholds phase values state} {
    incr ::judge_calls
    lappend ::judge_phases $phase
    lappend ::judge_values $values
    set verdicts {}
    dict for {key value} $values {
        set threshold [dict get $thresholds $key]
        dict set verdicts $key [dict create pass [expr {$value >= $threshold}] score [expr {$threshold - $value}]]
    }
    return [dict create verdicts $verdicts state [linsert $state end $phase]]
}

# the same verdicts with the scores replaced by what the command gives
proc rescored_judge {thresholds rescore phase values state} {
    set reply [threshold_judge $thresholds $phase $values $state]
    dict for {key verdict} [dict get $reply verdicts] {
        dict set reply verdicts $key score [{*}$rescore [dict get $verdict score]]
    }
    return $reply
}

# a judge that passes every value at or below its entry's threshold
proc below_judge {thresholds phase values state} {
    incr ::judge_calls
    set verdicts {}
    dict for {key value} $values {
        set threshold [dict get $thresholds $key]
        dict set verdicts $key [dict create pass [expr {$value <= $threshold}] score [expr {$value - $threshold}]]
    }
    return [dict create verdicts $verdicts state $state]
}

proc reset_judge {} {
    set ::judge_calls 0
    set ::judge_phases {}
    set ::judge_values {}
}

# a judge that answers every call with the given verdicts and state
proc fixed_judge {reply phase values state} {
    return $reply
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

test bisect-1.7 {a negative resolution and an unknown method are refused} -body {
    list [catch {::epocharc::bisect::start 2.0 -2.0 12 -0.1} one] $one \
        [catch {::epocharc::bisect::start 2.0 -2.0 12 0 secant} other] $other
} -result {1 {bisection: resolution '-0.1' must be a number not below 0}\
    1 {bisection: method must be halving or illinois, not secant}}

test bisect-1.8 {a score is dropped where its sign disagrees with the verdict} -body {
    lmap {passed score} {1 -0.2 1 0 1 0.2 0 0.2 0 0 0 -0.2 1 {} 0 {}} {
        ::epocharc::bisect::score_of $passed $score
    }
} -result {-0.2 0 {} 0.2 {} {} {} {}}

test bisect-1.9 {the regula falsi point of a straight line is where it crosses zero} -body {
    # scores 0.25 - x, passing above 0.25, and x + 0.5, passing below -0.5
    list [::epocharc::bisect::falsi 2.0 -1.75 -2.0 2.25] [::epocharc::bisect::falsi -1.0 -0.5 1.0 1.5]
} -result {0.25 -0.5}

test bisect-1.10 {Illinois probes the falsi point only where both ends have a score} -body {
    set state [::epocharc::bisect::start 2.0 -2.0 12 0 illinois]
    set unscored [::epocharc::bisect::probe $state]
    dict set state pass_score -1.75
    set one_scored [::epocharc::bisect::probe $state]
    dict set state fail_score 2.25
    set both [::epocharc::bisect::probe $state]
    dict set state method halving
    list $unscored $one_scored $both [::epocharc::bisect::probe $state]
} -result {0.0 0.0 0.25 0.0}

test bisect-1.11 {a falsi point within a tenth of the bracket of an end moves out to a tenth} -body {
    set state [::epocharc::bisect::start 2.0 -2.0 12 0 illinois]
    # falsi points at 1.98 and -1.8, then exactly at the pass end
    set probes {}
    foreach {pass_score fail_score} {-0.01 1.99 -1.9 0.1 0 1.0} {
        dict set state pass_score $pass_score
        dict set state fail_score $fail_score
        lappend probes [::epocharc::bisect::probe $state]
    }
    set probes
} -result {1.6 -1.6 1.6}

test bisect-1.12 {Illinois halves the score of an end kept for the second step in a row} -body {
    set state [::epocharc::bisect::start 2.0 -2.0 12 0 illinois]
    dict set state pass_score -0.5
    dict set state fail_score 3.5
    # a convex curve: every probe passes and the fail end stays
    set kept {}
    foreach score {-0.2 -0.1 -0.05} {
        set state [::epocharc::bisect::record $state 1 $score]
        lappend kept [dict get $state fail] [dict get $state fail_score]
    }
    set kept
} -result {-2.0 3.5 -2.0 1.75 -2.0 0.875}

test bisect-1.13 {halving keeps both scores as they were judged} -body {
    set state [::epocharc::bisect::start 2.0 -2.0 12 0 halving]
    dict set state fail_score 3.5
    foreach score {-0.2 -0.1} {
        set state [::epocharc::bisect::record $state 1 $score]
    }
    list [dict get $state pass] [dict get $state pass_score] [dict get $state fail_score]
} -result {-1.0 -0.1 3.5}

test bisect-1.14 {an end kept for the first time after the other was kept keeps its whole score} -body {
    set state [::epocharc::bisect::start 2.0 -2.0 12 0 illinois]
    dict set state pass_score -1.0
    dict set state fail_score 1.0
    set scores {}
    foreach {passed score} {1 -0.5 1 -0.1 0 0.3} {
        set state [::epocharc::bisect::record $state $passed $score]
        lappend scores [format "%.4g %.4g" [dict get $state pass_score] [dict get $state fail_score]]
    }
    set scores
} -result {{-0.5 1} {-0.1 0.5} {-0.1 0.3}}

test bisect-1.15 {slow steps are counted and the midpoint follows the second} -body {
    set state [::epocharc::bisect::start 2.0 -2.0 12 0 illinois]
    dict set state pass_score -0.2
    dict set state fail_score 1.8
    set trail {}
    for {set i 0} {$i < 3} {incr i} {
        set probe [::epocharc::bisect::probe $state]
        set state [::epocharc::bisect::record $state 1 -0.2]
        lappend trail $probe [dict get $state slow]
    }
    set trail
} -result {1.6 1 1.24 2 -0.38 0}

test bisect-1.16 {with a resolution the bracket finishes early and gives no value past its count} -body {
    set early [::epocharc::bisect::start 2.0 -2.0 12 0.5]
    while {![::epocharc::bisect::finished $early]} {
        set early [::epocharc::bisect::record $early 1]
    }
    set late [::epocharc::bisect::start 2.0 -2.0 2 0.5]
    set late [::epocharc::bisect::record [::epocharc::bisect::record $late 0] 0]
    list [dict get $early taken] [::epocharc::bisect::value $early] [::epocharc::bisect::finished $late] \
        [catch {::epocharc::bisect::value $late} message] $message
} -result {3 -1.5 1 1 {bisection: the bracket is still 1 wide after 2 steps, over the resolution 0.5}}

test bisect-1.17 {widening doubles the bracket outward on the side that missed} -body {
    # both ends pass: the pass end takes the fail end and its score, the fail end moves down
    set state [::epocharc::bisect::start 1.0 0.5 12]
    dict set state pass_score -0.2
    dict set state fail_score -0.1
    lassign [::epocharc::bisect::widen $state fail ""] down value
    set result [list $value [dict get $down pass] [dict get $down pass_score] [dict get $down fail_score]]
    # both ends fail: the fail end takes the pass end and its score, the pass end moves up
    dict set state pass_score 0.1
    dict set state fail_score 0.3
    lassign [::epocharc::bisect::widen $state pass ""] up value
    lappend result $value [dict get $up fail] [dict get $up fail_score] [dict get $up pass_score]
} -result {-0.5 0.5 -0.1 {} 2.0 1.0 0.1 {}}

test bisect-1.18 {widening stops at the floor and reports no room there} -body {
    set state [::epocharc::bisect::start 1.0 0.6 12]
    lassign [::epocharc::bisect::widen $state fail 0.5] state value
    lassign [::epocharc::bisect::widen $state fail 0.5] again none
    list $value [dict get $state pass] $none
} -result {0.5 0.6 {}}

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

test bisect-3.1 {halving at resolution 0 takes both ends and then exactly twelve steps} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.0 fail -2.0} b {pass 2.0 fail -2.0}} \
        {threshold_judge {a 0.25 b -1.1}} deck.sp -method halving -resolution 0 -steps 12]
    set values [dict get $found values]
    list [dict get $found calls] $::judge_calls [lrange $::judge_phases 0 1] [dict get $found steps] \
        [expr {[dict get $values a] >= 0.25 && [dict get $values a] - 0.25 <= 4.0 / 4096}] \
        [expr {[dict get $values b] >= -1.1 && [dict get $values b] + 1.1 <= 4.0 / 4096}]
} -result {14 14 {pass_end fail_end} {a 12 b 12} 1 1}

test bisect-3.2 {a search stops when both ends pass, naming the deck and entry} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {threshold_judge {a -3.0}} build/x/constraint.sp
} -returnCodes error -result {build/x/constraint.sp, entry a: both ends of the bracket pass}

test bisect-3.3 {a search stops when both ends fail} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {threshold_judge {a 3.0}} constraint.sp
} -returnCodes error -result {constraint.sp, entry a: both ends of the bracket fail}

test bisect-3.3.1 {a reversed bracket stops the search even with widenings left} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass -2.0 fail 2.0}} {threshold_judge {a 0.3}} constraint.sp -widen 3
} -returnCodes error -match glob -result {constraint.sp, entry a: the bracket is reversed*}

test bisect-3.4 {with -lower accept a passing lower end is the value} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.4 fail 0.4} b {pass 2.4 fail 0.4}} \
        {threshold_judge {a 0.1 b 1.0}} pulse.sp -lower accept]
    list [dict get $found values a] [expr {[dict get $found values b] >= 1.0}] [dict get $found calls] \
        [dict get $found steps]
} -result {0.4 1 14 {a 0 b 12}}

test bisect-3.4.1 {an entry taken at its lower end is listed as a floor, one searched is not} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.4 fail 0.4} b {pass 2.4 fail 0.4}} \
        {threshold_judge {a 1.0 b 0.1}} pulse.sp -lower accept -floor 0.4]
    list [dict get $found floors] [dict get $found values b]
} -result {b 0.4}

test bisect-3.4.2 {with -lower accept a seeded fail end above the floor widens down to it} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 1.0 fail 0.6} b {pass 1.0 fail 0.6}} \
        {threshold_judge {a 0.1 b 0.8}} pulse.sp -lower accept -floor 0.4 -widen 1 -method illinois \
        -resolution 0.01]
    list [dict get $found floors] [dict get $found values a] [dict get $found steps a] \
        [lrange $::judge_phases 0 2] [dict get [lindex $::judge_values 2]] \
        [expr {[dict get $found values b] >= 0.8 && [dict get $found values b] - 0.8 <= 0.01}]
} -result {a 0.4 0 {pass_end fail_end widen} {a 0.4} 1}

test bisect-3.4.3 {without -lower accept a fail end that passes at the floor stops the search} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 1.0 fail 0.6}} {threshold_judge {a 0.1}} pulse.sp -floor 0.4 -widen 3
} -returnCodes error -result {pulse.sp, entry a: both ends of the bracket pass and the fail end 0.4 is at the floor 0.4}

test bisect-3.4.4 {an end below the floor is refused} -body {
    ::epocharc::bisect::search {a {pass 1.0 fail 0.3}} {threshold_judge {a 0.5}} pulse.sp -floor 0.4
} -returnCodes error -result {pulse.sp, entry a: the fail end 0.3 is below the floor 0.4}

test bisect-3.5 {with -lower accept a failing far end still stops the search} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 2.4 fail 0.4}} {threshold_judge {a 3.0}} pulse.sp -lower accept
} -returnCodes error -result {pulse.sp, entry a: both ends of the bracket fail}

test bisect-3.6 {a judge that leaves an entry out stops the search} -body {
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0} b {pass 2.0 fail -2.0}} \
        {fixed_judge {verdicts {a {pass 1 score {}}} state {}}} deck.sp
} -returnCodes error -result {deck.sp: no verdict for entry b}

test bisect-3.7 {a garbled verdict stops the search} -body {
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0}} \
        {fixed_judge {verdicts {a {pass maybe score {}}} state {}}} deck.sp
} -returnCodes error -result {deck.sp: verdict 'maybe' for entry a is not 0 or 1}

test bisect-3.7.1 {garbled scores, verdicts and replies stop the search} -body {
    set messages {}
    foreach reply {
        {verdicts {a {pass 1 score abc}} state {}}
        {verdicts {a {pass 1 score NaN}} state {}}
        {verdicts {a {pass 1 score -Inf}} state {}}
        {verdicts {a {pass 1}} state {}}
        {verdicts {a 1} state {}}
        {verdicts {a {pass 1 score {}} b {pass 1 score {}}} state {}}
        {verdicts {a {pass 1 score {}}}}
        {a {pass 1 score {}}}
        {verdicts {a} state {}}
    } {
        catch {::epocharc::bisect::search {a {pass 2.0 fail -2.0}} [list fixed_judge $reply] deck.sp} message
        lappend messages $message
    }
    join $messages \n
} -result {deck.sp: score 'abc' for entry a is not a number
deck.sp: score 'NaN' for entry a is not a number
deck.sp: score '-Inf' for entry a is not a number
deck.sp: verdict 'pass 1' for entry a has no pass and score
deck.sp: verdict '1' for entry a has no pass and score
deck.sp: a verdict for entry b, which was not probed in pass_end
deck.sp: the judge's reply for pass_end is not a dict of verdicts and state
deck.sp: the judge's reply for pass_end is not a dict of verdicts and state
deck.sp: the verdicts for pass_end are not a dict}

test bisect-3.8 {the default step count gives two ends and twelve halvings} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {threshold_judge {a 0.25}} deck.sp]
    list $::judge_calls [dict get $found calls] [dict get $found steps] $::epocharc::bisect::steps
} -result {14 14 {a 12} 12}

test bisect-3.9 {the judge's state is threaded through every call and returned} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {threshold_judge {a 0.25}} deck.sp \
        -steps 2 -state start]
    dict get $found state
} -result {start pass_end fail_end step step}

test bisect-3.10 {an error in the search carries the judge's last state} -body {
    set judge {apply {{phase values state} {
        set score [expr {$phase eq "step" ? "abc" : ""}]
        set verdicts [dict map {key value} $values {dict create pass [expr {$value > 0}] score $score}]
        return [dict create verdicts $verdicts state [linsert $state end $phase]]
    }}}
    catch {::epocharc::bisect::search {a {pass 2.0 fail -2.0}} $judge deck.sp -state {}} message options
    list $message [dict get $options -errorcode] [dict get $options -state]
} -result {{deck.sp: score 'abc' for entry a is not a number} {EPOCHARC BISECT} {pass_end fail_end step}}

test bisect-3.11 {unknown options and values are refused} -body {
    set messages {}
    foreach arguments {{-speed 2} {-method secant} {-lower maybe} {-widen -1} {-floor low} {-steps}} {
        catch {::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {threshold_judge {a 0.25}} deck.sp \
            {*}$arguments} message
        lappend messages $message
    }
    join $messages \n
} -result {bisection: unknown option -speed
bisection: method must be halving or illinois, not secant
bisection: -lower must be error or accept, not maybe
bisection: -widen '-1' must be a count not below 0
bisection: -floor 'low' is not a number
bisection: option -steps has no value}

test bisect-3.12 {an entry that finishes early is not probed again} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.0 fail -2.0} b {pass 0.5 fail 0.0}} \
        {threshold_judge {a 0.3 b 0.2}} deck.sp -resolution 0.125]
    list [dict get $found calls] [dict get $found steps] [lmap values [lrange $::judge_values 2 end] {dict keys $values}]
} -result {7 {a 5 b 2} {{a b} {a b} a a a}}

test bisect-3.13 {Illinois on a passing end below the failing one} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass -2.0 fail 2.0}} {below_judge {a -0.7}} deck.sp \
        -method illinois -resolution 0.001 -steps 16]
    set value [dict get $found values a]
    list [expr {$value <= -0.7 && -0.7 - $value <= 0.001}] [expr {[dict get $found calls] < 14}]
} -result {1 1}

# a search limited by count never returns a value it did not reach
test bisect-4.1 {a bracket that needs one step more than its count fails} -setup reset_judge -body {
    # 4 / 2^5 = 0.125 takes exactly five halvings
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {threshold_judge {a 0.3}} deck.sp \
        -resolution 0.125 -steps 4
} -returnCodes error -result {deck.sp, entry a: the bracket is still 0.25 wide after 4 steps, over the resolution 0.125}

test bisect-4.2 {the same bracket with one more step allowed passes} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {threshold_judge {a 0.3}} deck.sp \
        -resolution 0.125 -steps 5]
    set value [dict get $found values a]
    list [dict get $found calls] [dict get $found steps] [expr {$value >= 0.3 && $value - 0.3 <= 0.125}]
} -result {7 {a 5} 1}

test bisect-5.1 {a seeded bracket whose ends both pass widens down to the limit} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 0.2 fail 0.1}} {threshold_judge {a -0.25}} deck.sp \
        -widen 2 -resolution 0.001 -steps 12 -method illinois]
    set value [dict get $found values a]
    list [lrange $::judge_phases 0 3] [lrange $::judge_values 2 3] \
        [expr {$value >= -0.25 && $value + 0.25 <= 0.001}]
} -result {{pass_end fail_end widen widen} {{a -0.1} {a -0.5}} 1}

test bisect-5.2 {a seeded bracket whose ends both fail widens up to the limit} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 0.2 fail 0.1} b {pass 0.2 fail 0.1}} \
        {threshold_judge {a 0.3 b 0.15}} deck.sp -widen 2 -resolution 0.001 -steps 12 -method illinois]
    set a [dict get $found values a]
    set b [dict get $found values b]
    list [lrange $::judge_phases 0 2] [lindex $::judge_values 2] [lindex $::judge_phases 3] \
        [expr {$a >= 0.3 && $a - 0.3 <= 0.001}] [expr {$b >= 0.15 && $b - 0.15 <= 0.001}]
} -result {{pass_end fail_end widen} {a 0.4} step 1 1}

test bisect-5.3 {a bracket that misses more often than it may widen fails} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 0.2 fail 0.1}} {threshold_judge {a 5.0}} deck.sp -widen 2
} -returnCodes error -result {deck.sp, entry a: both ends of the bracket fail after 2 widenings (pass end 0.8 fails, fail end 0.4 fails)}

test bisect-5.4 {a bracket that misses low more often than it may widen fails} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 0.2 fail 0.1}} {threshold_judge {a -5.0}} deck.sp -widen 1
} -returnCodes error -result {deck.sp, entry a: both ends of the bracket pass after 1 widening (pass end 0.1 passes, fail end -0.1 passes)}

test bisect-6.1 {scores whose sign disagrees with the verdict leave Illinois halving} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {threshold_judge {a 0.3}} deck.sp -method halving
    set halving $::judge_values
    reset_judge
    set found [::epocharc::bisect::search {a {pass 2.0 fail -2.0}} \
        {rescored_judge {a 0.3} {apply {{score} {expr {-$score}}}}} deck.sp -method illinois]
    list [expr {$::judge_values eq $halving}] [dict get $found calls]
} -result {1 14}

test bisect-6.2 {runs that give no score leave Illinois halving} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {threshold_judge {a 0.3}} deck.sp -method halving
    set halving $::judge_values
    reset_judge
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0}} \
        {rescored_judge {a 0.3} {apply {{score} {return ""}}}} deck.sp -method illinois
    expr {$::judge_values eq $halving}
} -result 1

test bisect-6.3 {Illinois on a straight line takes half the calls of halving, given steps to spare} -setup reset_judge -body {
    set illinois [::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {threshold_judge {a 0.3}} deck.sp \
        -method illinois -resolution 0.001 -steps 16]
    set halving [::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {threshold_judge {a 0.3}} deck.sp \
        -method halving -resolution 0.001 -steps 12]
    set value [dict get $illinois values a]
    list [dict get $halving calls] [dict get $illinois calls] \
        [expr {$value >= 0.3 && $value - 0.3 <= 0.001}]
} -result {14 7 1}

# Recorded curves of dfrtp_1's hold and setup growth, made by
# tests/cases/search/record_curves.py from independent ngspice decks.
# Between two recorded points the judge interpolates the score linearly
# where both have one, and otherwise takes the verdict of the nearer point.
# steps to spare

# a score far steeper on the failing side than on the passing side, which
# keeps regula falsi probes close to the passing end
proc lopsided {score} {
    return [expr {$score > 0 ? 1000.0 * $score : 1e-6 * $score}]
}

test bisect-8.1 {Illinois with exactly the steps that halving needs halves every step and reaches its resolution} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {rescored_judge {a 0.3} lopsided} deck.sp \
        -method illinois -resolution [expr {4.0 / 4096}] -steps 12]
    set value [dict get $found values a]
    list [dict get $found steps a] [expr {$value >= 0.3 && $value - 0.3 <= 4.0 / 4096}] \
        [lrange [lmap values $::judge_values {dict get $values a}] 2 4]
} -result {12 1 {0.0 1.0 0.5}}

test bisect-8.2 {the same search one step short of what halving needs fails} -setup reset_judge -body {
    ::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {rescored_judge {a 0.3} lopsided} deck.sp \
        -method illinois -resolution [expr {4.0 / 4096}] -steps 11
} -returnCodes error -match glob -result {*entry a*after 11 steps*}

test bisect-8.3 {with steps to spare the same search takes falsi probes} -setup reset_judge -body {
    set found [::epocharc::bisect::search {a {pass 2.0 fail -2.0}} {rescored_judge {a 0.3} lopsided} deck.sp \
        -method illinois -resolution [expr {4.0 / 4096}] -steps 16]
    set probes [lmap values [lrange $::judge_values 2 end] {dict get $values a}]
    list [expr {[llength [lsearch -all -not -exact $probes 0.0]] > 0}] \
        [expr {[dict get $found values a] - 0.3 <= 4.0 / 4096}]
} -result {1 1}

set search_curves {}
source [file join $repo tests cases search dfrtp_1_curves.tcl]

proc curve_at {points x} {
    set previous ""
    foreach point $points {
        lassign $point offset passed score
        if {$x == $offset} {
            return [list $passed $score]
        }
        if {$x < $offset} {
            if {$previous eq ""} {
                break
            }
            lassign $previous before passed_before score_before
            if {$score_before ne "" && $score ne ""} {
                set score [expr {$score_before + ($score - $score_before) * ($x - $before) / ($offset - $before)}]
                return [list [expr {$score <= 0}] $score]
            }
            if {$x - $before <= $offset - $x} {
                return [list $passed_before ""]
            }
            return [list $passed ""]
        }
        set previous $point
    }
    error "offset $x is off the recorded curve"
}

# where the curve's verdict turns from fail to pass, checking that it turns once
proc curve_limit {points} {
    set turns {}
    foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
        lassign $before x0 p0 s0
        lassign $after x1 p1 s1
        if {$p0 != $p1} {
            lappend turns [expr {$s0 ne "" && $s1 ne "" ? $x0 + $s0 * ($x1 - $x0) / ($s0 - $s1) :
                ($x0 + $x1) / 2.0}]
        }
    }
    if {[llength $turns] != 1} {
        error "the curve turns [llength $turns] times"
    }
    return [lindex $turns 0]
}

proc curve_judge {points phase values state} {
    set verdicts {}
    dict for {key x} $values {
        lassign [curve_at $points $x] passed score
        dict set verdicts $key [dict create pass $passed score $score]
        lappend state [list $phase $x $passed]
    }
    return [dict create verdicts $verdicts state $state]
}

proc curve_search {name method ends} {
    set points [dict get $::search_curves $name points]
    ::epocharc::bisect::search [dict create e $ends] [list curve_judge $points] $name \
        -method $method -resolution 0.001 -steps 20
}

# within 1 ps of the curve's limit on its passing side
proc near_limit {name value} {
    set limit [curve_limit [dict get $::search_curves $name points]]
    expr {$value >= $limit && $value - $limit <= 0.001}
}

# Plain regula falsi, for this test alone: the falsi point from the
# scores as judged, never halved and with no safeguard. Returns the
# failing ends it held.
proc plain_falsi {points pass fail count} {
    lassign [curve_at $points $pass] passed pass_score
    lassign [curve_at $points $fail] failed fail_score
    set held [list $fail]
    for {set i 0} {$i < $count} {incr i} {
        set x [::epocharc::bisect::falsi $pass $pass_score $fail $fail_score]
        lassign [curve_at $points $x] passed score
        if {$passed} {
            set pass $x
            set pass_score $score
        } else {
            set fail $x
            set fail_score $score
            lappend held $fail
        }
    }
    return [list $held $pass]
}

test bisect-7.1 {the recorded curves are generated and turn once between scored points} -body {
    set path [file join $repo tests cases search dfrtp_1_curves.tcl]
    set channel [open $path]
    set first [gets $channel]
    close $channel
    set checks [list [string match "# generated by tests/cases/search/record_curves.py*" $first]]
    foreach name {hold setup} {
        set points [dict get $search_curves $name points]
        set limit [curve_limit $points]
        set agree 1
        foreach point $points {
            lassign $point offset passed score
            if {$score ne "" && [::epocharc::bisect::score_of $passed $score] eq ""} {
                set agree 0
            }
        }
        lassign [curve_at $points [expr {$limit - 0.0001}]] below below_score
        lassign [curve_at $points [expr {$limit + 0.0001}]] above above_score
        lappend checks [expr {[llength $points] >= 35}] $agree $below [expr {$below_score ne ""}] $above \
            [expr {[lindex $points 0 0] <= -2.0 && [lindex $points end 0] >= 2.0}]
    }
    set checks
} -result {1 1 1 0 1 1 1 1 1 0 1 1 1}

test bisect-7.2 {from the full bracket both methods end on the passing side within 1 ps} -body {
    set checks {}
    foreach name {hold setup} {
        foreach method {halving illinois} {
            set found [curve_search $name $method {pass 2.0 fail -2.0}]
            lappend checks [near_limit $name [dict get $found values e]]
        }
    }
    set checks
} -result {1 1 1 1}

test bisect-7.3 {on seeded brackets about the setup limit Illinois reaches 1 ps in fewer calls} -body {
    set centre [dict get $search_curves setup bisected]
    set calls {halving 0 illinois 0}
    set near {}
    foreach above {0.005 0.05 0.5} {
        foreach below {0.005 0.05 0.5} {
            foreach method {halving illinois} {
                set found [curve_search setup $method [dict create pass [expr {$centre + $above}] \
                    fail [expr {$centre - $below}]]]
                dict incr calls $method [dict get $found calls]
                lappend near [near_limit setup [dict get $found values e]]
            }
        }
    }
    list [expr {[dict get $calls illinois] < [dict get $calls halving]}] [lsort -unique $near]
} -result {1 1}

test bisect-7.4 {on one seeded setup bracket Illinois takes 7 calls where halving takes 11} -body {
    set centre [dict get $search_curves setup bisected]
    set ends [dict create pass [expr {$centre + 0.5}] fail [expr {$centre - 0.005}]]
    set halving [curve_search setup halving $ends]
    set illinois [curve_search setup illinois $ends]
    list [dict get $halving calls] [dict get $illinois calls] [near_limit setup [dict get $illinois values e]]
} -result {11 7 1}

test bisect-7.5 {plain regula falsi leaves the failing end in place, Illinois moves it} -body {
    set checks {}
    foreach {name pass fail} {hold 0.013 -0.0405 setup 0.1 0.055} {
        set points [dict get $search_curves $name points]
        lassign [plain_falsi $points $pass $fail 10] held last
        set found [curve_search $name illinois [dict create pass $pass fail $fail]]
        set moved [llength [lsearch -all -index 2 -exact [lrange [dict get $found state] 2 end] 0]]
        lappend checks $held [expr {abs($last - [lindex $held end]) > 0.001}] [expr {$moved > 0}] \
            [near_limit $name [dict get $found values e]]
    }
    set checks
} -result {-0.0405 1 1 1 0.055 1 1 1}

cleanupTests
