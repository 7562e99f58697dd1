package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set vdd 1.8

# Output waveforms in ns and volts: an edge from rail to a final level
# whose 50% point falls at `at`, 0.1 ns long, held to 10 ns.
proc edge_wave {from_level to_level at {extra {}}} {
    set corners [list [list 0.0 $from_level] [list [expr {($at - 0.05) * 1e-9}] $from_level] \
        [list [expr {($at + 0.05) * 1e-9}] $to_level]]
    foreach {time level} $extra {
        lappend corners [list [expr {$time * 1e-9}] $level]
    }
    lappend corners [list 10e-9 [lindex $corners end 1]]
    return [::epocharc::wave::synthetic q $corners]
}

proc spec {from to args} {
    return [dict merge [dict create vdd $::vdd from $from to $to start 1e-9 end 9e-9 \
        cause 2e-9 reference ""] $args]
}

proc verdict {criterion wave spec} {
    set result [::epocharc::criteria::$criterion $wave q $spec]
    return [list [dict get $result pass] [dict get $result reason]]
}

# capture

test criteria-1.1 {capture passes a clean rising output} -body {
    verdict capture [edge_wave 0 1.8 2.4] [spec 0 1 reference 0.4e-9]
} -result {1 {new value taken}}

test criteria-1.2 {capture fails a rising output ending just under the 90% band} -body {
    verdict capture [edge_wave 0 [expr {0.899 * $vdd}] 2.4] [spec 0 1]
} -result {0 {output ends at 1.618 V, outside the high rail band}}

test criteria-1.3 {capture passes a rising output ending just inside the 90% band} -body {
    lindex [verdict capture [edge_wave 0 [expr {0.901 * $vdd}] 2.4] [spec 0 1]] 0
} -result 1

test criteria-1.4 {capture fails a falling output ending just over the 10% band} -body {
    verdict capture [edge_wave 1.8 [expr {0.101 * $vdd}] 2.4] [spec 1 0]
} -result {0 {output ends at 0.1818 V, outside the low rail band}}

test criteria-1.5 {capture passes a falling output ending just inside the 10% band} -body {
    lindex [verdict capture [edge_wave 1.8 [expr {0.099 * $vdd}] 2.4] [spec 1 0]] 0
} -result 1

test criteria-1.6 {capture passes a delay 1.099 times the undisturbed one} -body {
    lindex [verdict capture [edge_wave 0 1.8 [expr {2.0 + 0.4 * 1.099}]] [spec 0 1 reference 0.4e-9]] 0
} -result 1

test criteria-1.7 {capture fails a delay 1.101 times the undisturbed one} -body {
    verdict capture [edge_wave 0 1.8 [expr {2.0 + 0.4 * 1.101}]] [spec 0 1 reference 0.4e-9]
} -result {0 {delay 0.4404 ns is 1.1010 times the undisturbed 0.4 ns}}

test criteria-1.8 {capture fails a falling output 1.101 times late and passes one 1.099 times} -body {
    list [lindex [verdict capture [edge_wave 1.8 0 [expr {2.0 + 0.3 * 1.101}]] [spec 1 0 reference 0.3e-9]] 0] \
        [lindex [verdict capture [edge_wave 1.8 0 [expr {2.0 + 0.3 * 1.099}]] [spec 1 0 reference 0.3e-9]] 0]
} -result {0 1}

test criteria-1.9 {capture sees no crossing at 49.9% and one at 50.1%} -body {
    list [verdict capture [edge_wave 0 [expr {0.499 * $vdd}] 2.4] [spec 0 1]] \
        [verdict capture [edge_wave 0 [expr {0.501 * $vdd}] 2.4] [spec 0 1]]
} -result {{0 {output does not cross 50% towards the high rail}} {0 {output ends at 0.9018 V, outside the high rail band}}}

test criteria-1.10 {capture sees no falling crossing at 50.1% and one at 49.9%} -body {
    list [verdict capture [edge_wave 1.8 [expr {0.501 * $vdd}] 2.4] [spec 1 0]] \
        [verdict capture [edge_wave 1.8 [expr {0.499 * $vdd}] 2.4] [spec 1 0]]
} -result {{0 {output does not cross 50% towards the low rail}} {0 {output ends at 0.8982 V, outside the low rail band}}}

test criteria-1.11 {capture measures the delay at the 50% point from the cause} -body {
    set result [::epocharc::criteria::capture [edge_wave 0 1.8 2.37] q [spec 0 1]]
    format %.4f [expr {[dict get $result delay] * 1e9}]
} -result 0.3700

test criteria-1.12 {capture refuses an output already past 50% at the window start} -body {
    verdict capture [edge_wave 0 1.8 0.5] [spec 0 1]
} -result {0 {output does not cross 50% towards the high rail}}

test criteria-1.13 {capture needs a change} -body {
    verdict capture [edge_wave 0 0 2.4] [spec 0 0]
} -returnCodes error -match glob -result {capture: the output must change*}

# band edges; the slack edges repeat the arithmetic of in_band, so that
# they match it to the last bit

test criteria-1.14 {capture passes a falling output ending exactly on the low band edge with slack} -body {
    lindex [verdict capture [edge_wave 1.8 [expr {$::epocharc::criteria::band * $vdd + 1e-6}] 2.4] [spec 1 0]] 0
} -result 1

test criteria-1.15 {capture fails a falling output ending 1.5 uV over the low band edge} -body {
    lindex [verdict capture [edge_wave 1.8 [expr {0.1 * $vdd + 1.5e-6}] 2.4] [spec 1 0]] 0
} -result 0

test criteria-1.16 {capture passes a falling output ending on the plain low band edge} -body {
    lindex [verdict capture [edge_wave 1.8 [expr {0.1 * $vdd}] 2.4] [spec 1 0]] 0
} -result 1

test criteria-1.17 {capture passes a rising output ending exactly on the high band edge with slack} -body {
    lindex [verdict capture [edge_wave 0 [expr {(1.0 - $::epocharc::criteria::band) * $vdd - 1e-6}] 2.4] [spec 0 1]] 0
} -result 1

test criteria-1.18 {capture fails a rising output ending 1.5 uV under the high band edge} -body {
    lindex [verdict capture [edge_wave 0 [expr {0.9 * $vdd - 1.5e-6}] 2.4] [spec 0 1]] 0
} -result 0

test criteria-1.19 {capture passes a rising output ending on the plain high band edge} -body {
    lindex [verdict capture [edge_wave 0 [expr {0.9 * $vdd}] 2.4] [spec 0 1]] 0
} -result 1

# keep

test criteria-2.1 {keep passes a falling output that stays low} -body {
    verdict keep [edge_wave 1.8 0 2.4] [spec 1 0 reference 0.4e-9]
} -result {1 {earlier value kept}}

test criteria-2.2 {keep fails a bounce just over the 10% band after arrival} -body {
    verdict keep [edge_wave 1.8 0 2.4 [list 4.0 0 4.2 [expr {0.101 * $vdd}] 4.4 0]] [spec 1 0]
} -result {0 {output leaves the low rail band, reaching 0.1818 V}}

test criteria-2.3 {keep passes a bounce just inside the 10% band} -body {
    lindex [verdict keep [edge_wave 1.8 0 2.4 [list 4.0 0 4.2 [expr {0.099 * $vdd}] 4.4 0]] [spec 1 0]] 0
} -result 1

test criteria-2.4 {keep fails a rising output that dips just under the 90% band} -body {
    verdict keep [edge_wave 0 1.8 2.4 [list 4.0 1.8 4.2 [expr {0.899 * $vdd}] 4.4 1.8]] [spec 0 1]
} -result {0 {output leaves the high rail band, reaching 1.618 V}}

test criteria-2.5 {keep passes a dip just inside the 90% band} -body {
    lindex [verdict keep [edge_wave 0 1.8 2.4 [list 4.0 1.8 4.2 [expr {0.901 * $vdd}] 4.4 1.8]] [spec 0 1]] 0
} -result 1

test criteria-2.6 {keep fails a delay 1.101 times the undisturbed one} -body {
    verdict keep [edge_wave 1.8 0 [expr {2.0 + 0.4 * 1.101}]] [spec 1 0 reference 0.4e-9]
} -result {0 {delay 0.4404 ns is 1.1010 times the undisturbed 0.4 ns}}

test criteria-2.7 {keep passes a delay 1.099 times the undisturbed one} -body {
    lindex [verdict keep [edge_wave 1.8 0 [expr {2.0 + 0.4 * 1.099}]] [spec 1 0 reference 0.4e-9]] 0
} -result 1

test criteria-2.8 {keep fails an output that crosses 50% but settles outside the band} -body {
    verdict keep [edge_wave 1.8 [expr {0.11 * $vdd}] 2.4] [spec 1 0]
} -result {0 {output never reaches the low rail band}}

test criteria-2.9 {keep fails an output that takes the new value} -body {
    verdict keep [edge_wave 1.8 1.8 2.4] [spec 1 0]
} -result {0 {output does not cross 50% towards the low rail}}

# a latch hold: the stored value keeps its rail from the closing edge
# (the window start) to the end of the transient

test criteria-2.10 {latch hold passes a held high rail dipping just inside the band late in the run} -body {
    verdict keep [edge_wave 1.8 1.8 0.5 [list 8.0 1.8 8.2 [expr {0.901 * $vdd}] 8.4 1.8]] [spec 1 1]
} -result {1 {earlier value kept}}

test criteria-2.11 {latch hold fails the same dip just past the band} -body {
    verdict keep [edge_wave 1.8 1.8 0.5 [list 8.0 1.8 8.2 [expr {0.899 * $vdd}] 8.4 1.8]] [spec 1 1]
} -result {0 {output leaves the high rail band, reaching 1.618 V}}

test criteria-2.12 {latch hold of a low rail fails a bump just past the band and passes one inside} -body {
    list [lindex [verdict keep [edge_wave 0 0 0.5 [list 5.0 0 5.2 [expr {0.101 * $vdd}] 5.4 0]] [spec 0 0]] 0] \
        [lindex [verdict keep [edge_wave 0 0 0.5 [list 5.0 0 5.2 [expr {0.099 * $vdd}] 5.4 0]] [spec 0 0]] 0]
} -result {0 1}

# stay

test criteria-3.1 {stay fails a bump just over 10% of the low rail} -body {
    verdict stay [edge_wave 0 0 2.4 [list 3.0 0 3.2 [expr {0.101 * $vdd}] 3.4 0]] [spec 0 0]
} -result {0 {output leaves the low rail band, reaching 0.1818 V}}

test criteria-3.2 {stay passes a bump just under 10% of the low rail} -body {
    verdict stay [edge_wave 0 0 2.4 [list 3.0 0 3.2 [expr {0.099 * $vdd}] 3.4 0]] [spec 0 0]
} -result {1 {rail held}}

test criteria-3.3 {stay fails a dip just under 90% of the high rail} -body {
    lindex [verdict stay [edge_wave 1.8 1.8 2.4 [list 3.0 1.8 3.2 [expr {0.899 * $vdd}] 3.4 1.8]] [spec 1 1]] 0
} -result 0

test criteria-3.4 {stay passes a dip just over 90% of the high rail} -body {
    lindex [verdict stay [edge_wave 1.8 1.8 2.4 [list 3.0 1.8 3.2 [expr {0.901 * $vdd}] 3.4 1.8]] [spec 1 1]] 0
} -result 1

test criteria-3.5 {stay ignores what happens before the first event} -body {
    set wave [::epocharc::wave::synthetic q {{0 0} {0.2e-9 0} {0.4e-9 1.8} {0.6e-9 0} {10e-9 0}}]
    lindex [verdict stay $wave [spec 0 0]] 0
} -result 1

test criteria-3.6 {stay fails an output that switches late in the window} -body {
    verdict stay [edge_wave 0 1.8 8.0] [spec 0 0]
} -result {0 {output leaves the low rail band, reaching 1.8 V}}

test criteria-3.7 {stay needs from and to equal} -body {
    verdict stay [edge_wave 0 0 2.4] [spec 0 1]
} -returnCodes error -match glob -result {stay: the output must hold*}

# pulse

test criteria-4.1 {pulse passes a stored change in time} -body {
    verdict pulse [edge_wave 0 1.8 2.4] [spec 0 1 reference 0.4e-9]
} -result {1 {stored value changed}}

test criteria-4.2 {pulse fails a stored value ending just under the 90% band} -body {
    verdict pulse [edge_wave 0 [expr {0.899 * $vdd}] 2.4] [spec 0 1 reference 0.4e-9]
} -result {0 {output ends at 1.618 V, outside the high rail band}}

test criteria-4.3 {pulse fails a falling change 1.101 times late and passes 1.099 times} -body {
    list [verdict pulse [edge_wave 1.8 0 [expr {2.0 + 0.3 * 1.101}]] [spec 1 0 reference 0.3e-9]] \
        [lindex [verdict pulse [edge_wave 1.8 0 [expr {2.0 + 0.3 * 1.099}]] [spec 1 0 reference 0.3e-9]] 0]
} -result {{0 {delay 0.3303 ns is 1.1010 times the undisturbed 0.3 ns}} 1}

test criteria-4.4 {pulse fails an output that comes back after a short pulse} -body {
    verdict pulse [edge_wave 0 1.8 2.4 [list 2.8 1.8 3.0 0]] [spec 0 1 reference 0.4e-9]
} -result {0 {output ends at 0 V, outside the high rail band}}

test criteria-4.5 {pulse with no change expected checks the end only} -body {
    verdict pulse [edge_wave 0 0 2.4] [spec 0 0]
} -result {1 {stored value as expected}}

# inputs that cannot be judged

test criteria-5.1 {a missing output node is an error} -body {
    ::epocharc::criteria::capture [edge_wave 0 1.8 2.4] v(q_9) [spec 0 1]
} -returnCodes error -result {capture: the waveform has no node v(q_9)}

test criteria-5.2 {a waveform that ends before the window closes is an error} -body {
    set short [::epocharc::wave::synthetic q {{0 0} {1e-9 0} {2e-9 1.8} {5e-9 1.8}}]
    ::epocharc::criteria::keep $short q [spec 1 0]
} -returnCodes error -match glob -result {keep: the waveform ends at 5e-09, before 9e-09 where the window closes}

test criteria-5.3 {a short waveform is an error for stay and pulse too} -body {
    set short [::epocharc::wave::synthetic q {{0 0} {1e-9 0} {5e-9 0}}]
    list [catch {::epocharc::criteria::stay $short q [spec 0 0]}] \
        [catch {::epocharc::criteria::pulse $short q [spec 0 1]}]
} -result {1 1}

test criteria-5.4 {a garbled level is an error} -body {
    ::epocharc::criteria::stay [edge_wave 0 0 2.4] q [spec 0 x]
} -returnCodes error -result {stay: to 'x' is not 0 or 1}

test criteria-5.5 {a missing cause is an error} -body {
    ::epocharc::criteria::capture [edge_wave 0 1.8 2.4] q [dict remove [spec 0 1] cause]
} -returnCodes error -result {capture: no cause given}

test criteria-5.6 {a garbled undisturbed delay is an error} -body {
    ::epocharc::criteria::capture [edge_wave 0 1.8 2.4] q [spec 0 1 reference -1]
} -returnCodes error -match glob -result {*undisturbed delay '-1' is not a positive number}

# rail bands

test criteria-5.7 {in_band takes the low band edge with its slack and refuses 1.5 uV more} -body {
    set band $::epocharc::criteria::band
    list [::epocharc::criteria::in_band [expr {$band * $vdd + 1e-6}] 0 $vdd] \
        [::epocharc::criteria::in_band [expr {0.1 * $vdd}] 0 $vdd] \
        [::epocharc::criteria::in_band [expr {0.1 * $vdd + 1.5e-6}] 0 $vdd]
} -result {1 1 0}

test criteria-5.8 {in_band takes the high band edge with its slack and refuses 1.5 uV less} -body {
    set band $::epocharc::criteria::band
    list [::epocharc::criteria::in_band [expr {(1.0 - $band) * $vdd - 1e-6}] 1 $vdd] \
        [::epocharc::criteria::in_band [expr {0.9 * $vdd}] 1 $vdd] \
        [::epocharc::criteria::in_band [expr {0.9 * $vdd - 1.5e-6}] 1 $vdd]
} -result {1 1 0}

test criteria-6.1 {each constraint kind has its own criterion} -body {
    lmap type {setup_rising recovery_falling hold_rising removal_rising min_pulse_width} {
        ::epocharc::criteria::for_timing_type $type
    }
} -result {capture capture keep stay pulse}

test criteria-6.2 {a timing type without a criterion is an error} -body {
    ::epocharc::criteria::for_timing_type non_seq_setup_rising
} -returnCodes error -result {no pass criterion for timing type non_seq_setup_rising}

cleanupTests
