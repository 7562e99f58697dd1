package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

# laws to recover, alpha_T in V/K
set n_law {k0 180e-6 km -0.6 vt0 0.78 alpha_t -0.58e-3 alpha 1.11}
set p_law {k0 67e-6 km -0.46 vt0 0.70 alpha_t -1.9e-3 alpha 1.59}
set rising_law {k0 120e-6 km -1.5 vt0 0.45 alpha_t 0.5e-3 alpha 1.3}

# The estimates are put off the true threshold by a few mV, as a real
# first estimate is, so that the fit has to move V_T0 and alpha_T.
set estimate_offsets {-40 0.02 25 -0.01 85 0.015}

# Points from V_T + 0.2 V to 1.8 V on the 10 mV grid, each current times
# 1 + ripple sin(7k + T), and one threshold estimate for each temperature.
proc law_points {law {ripple 0.0} {temperatures {-40 25 85}}} {
    set points {}
    set estimates [dict create]
    foreach temperature $temperatures {
        set kelvin [::epocharc::fit::kelvin $temperature]
        set threshold [::epocharc::fit::threshold $law $kelvin]
        dict set estimates $kelvin [expr {$threshold + [dict get $::estimate_offsets $temperature]}]
        for {set k 0} {$k <= 180} {incr k} {
            set gate [expr {$k * 0.01}]
            if {$gate < $threshold + 0.2} {
                continue
            }
            set current [::epocharc::fit::current $law $gate $kelvin]
            lappend points [list $gate $kelvin [expr {$current * (1.0 + $ripple * sin(7.0 * $k + $temperature))}]]
        }
    }
    return [list $points $estimates]
}

# names of the parameters that miss the law by more than a part in 1e6
proc off_law {law fitted} {
    set off {}
    foreach name {k0 km vt0 alpha_t alpha} {
        set expected [dict get $law $name]
        if {abs([dict get $fitted $name] - $expected) > 1e-6 * abs($expected)} {
            lappend off $name
        }
    }
    return $off
}

proc fitted {law args} {
    lassign [law_points $law {*}$args] points estimates
    ::epocharc::fit::joint $points $estimates
}

# points of one temperature cut to its first count
proc cut_points {points kelvin count} {
    set kept {}
    set seen 0
    foreach point $points {
        if {[lindex $point 1] == $kelvin} {
            if {[incr seen] > $count} {
                continue
            }
        }
        lappend kept $point
    }
    return $kept
}

proc fit_error {points estimates} {
    set status [catch {::epocharc::fit::joint $points $estimates} message options]
    if {!$status} {
        return ok
    }
    return [list [dict get $options -errorcode] $message]
}

proc rounded {matrix} {
    lmap row $matrix {lmap value $row {format %.6f [expr {abs($value) < 1e-9 ? 0.0 : $value}]}}
}

proc product {left right} {
    set result {}
    foreach row $left {
        set line {}
        for {set j 0} {$j < [llength [lindex $right 0]]} {incr j} {
            set total 0.0
            foreach value $row other $right {
                set total [expr {$total + $value * [lindex $other $j]}]
            }
            lappend line $total
        }
        lappend result $line
    }
    return $result
}

# linear algebra

test fit-solve-1.1 {a system that needs pivoting gives its known answer} -body {
    lmap value [::epocharc::fit::solve {{2.0 1.0 -1.0} {-3.0 -1.0 2.0} {-2.0 1.0 2.0}} {8.0 -11.0 -3.0}] {
        format %.9f $value
    }
} -result {2.000000000 3.000000000 -1.000000000}

test fit-solve-1.2 {the same system written in integers gives the same answer} -body {
    lmap value [::epocharc::fit::solve {{2 1 -1} {-3 -1 2} {-2 1 2}} {8 -11 -3}] {format %.9f $value}
} -result {2.000000000 3.000000000 -1.000000000}

test fit-solve-1.3 {a zero on the diagonal is pivoted away} -body {
    lmap value [::epocharc::fit::solve {{0.0 1.0} {1.0 0.0}} {3.0 4.0}] {format %.9f $value}
} -result {4.000000000 3.000000000}

test fit-solve-1.4 {a singular system fails, and one off singular by a part in 1e9 does not} -body {
    list [catch {::epocharc::fit::solve {{1.0 2.0} {2.0 4.0}} {3.0 6.0}} message] $message \
        [lmap value [::epocharc::fit::solve {{1.0 2.0} {2.0 4.000000004}} {3.0 6.000000004}] {format %.6f $value}]
} -result {1 {the normal equations are singular} {1.000000 1.000000}}

test fit-solve-1.5 {a zero matrix fails} -body {
    ::epocharc::fit::solve {{0.0 0.0} {0.0 0.0}} {1.0 1.0}
} -returnCodes error -result {the normal equations are singular}

test fit-solve-1.6 {a singular system written in integers fails with the same message} -body {
    ::epocharc::fit::solve {{1 2} {2 4}} {3 6}
} -returnCodes error -result {the normal equations are singular}

set spread_matrix {{4.0 1.0 0.5 0.0 0.0} {1.0 3.0 0.2 0.1 0.0} {0.5 0.2 5.0 1.0 0.3} {0.0 0.1 1.0 2.0 0.4} {0.0 0.0 0.3 0.4 1.0}}
set identity [lmap i {0 1 2 3 4} {lmap j {0 1 2 3 4} {format %.6f [expr {$i == $j}]}}]

test fit-invert-1.1 {the inverse times the matrix is the identity, on either side} -body {
    set inverse [::epocharc::fit::invert $spread_matrix]
    list [rounded [product $inverse $spread_matrix]] [rounded [product $spread_matrix $inverse]]
} -result [list $identity $identity]

set skewed_matrix {{2 1 -1 0 3} {-3 -1 2 1 0} {-2 1 2 0 1} {1 0 0 4 -2} {0 2 1 -1 5}}

test fit-invert-1.2 {a matrix that is not symmetric} -body {
    set matrix [lmap row $skewed_matrix {lmap value $row {expr {double($value)}}}]
    set inverse [::epocharc::fit::invert $matrix]
    list [rounded [product $inverse $matrix]] [rounded [product $matrix $inverse]]
} -result [list $identity $identity]

test fit-invert-1.3 {the same matrix written in integers} -body {
    set inverse [::epocharc::fit::invert $skewed_matrix]
    list [rounded [product $inverse $skewed_matrix]] [rounded [product $skewed_matrix $inverse]]
} -result [list $identity $identity]

test fit-invert-1.4 {a singular matrix has no inverse} -body {
    ::epocharc::fit::invert {{1.0 2.0 3.0} {2.0 4.0 6.0} {1.0 0.0 1.0}}
} -returnCodes error -result {the normal equations are singular}

# the law

test fit-law-1.1 {the law at T0 is K0 times the overdrive to the alpha, and no current without overdrive} -body {
    set kelvin $::epocharc::fit::t0
    list [format %.6e [::epocharc::fit::current $n_law 1.78 $kelvin]] \
        [format %.6e [::epocharc::fit::current $n_law 1.28 $kelvin]] [::epocharc::fit::current $n_law 0.78 $kelvin] [::epocharc::fit::current $n_law 0.5 $kelvin]
} -result [list 1.800000e-04 [format %.6e [expr {180e-6 * pow(0.5, 1.11)}]] 0.0 0.0]

test fit-law-1.2 {the threshold moves by alpha_T for each kelvin, in either sign} -body {
    list [format %.5f [::epocharc::fit::threshold $n_law [::epocharc::fit::kelvin 125]]] \
        [format %.5f [::epocharc::fit::threshold $rising_law [::epocharc::fit::kelvin -40]]]
} -result {0.72200 0.41750}

test fit-law-1.3 {parameters take K0 from its logarithm} -body {
    dict map {name value} [::epocharc::fit::parameters [list [expr {log(2e-4)}] -1.2 0.5 -1e-3 1.4]] {
        format %.6g $value
    }
} -result {k0 0.0002 km -1.2 vt0 0.5 alpha_t -0.001 alpha 1.4}

# KI against a central difference of the law, without K0
proc difference {law gate kelvin} {
    set step 0.01
    expr {([::epocharc::fit::current $law $gate [expr {$kelvin + $step}]]
        - [::epocharc::fit::current $law $gate [expr {$kelvin - $step}]]) / (2.0 * $step) / [dict get $law k0]}
}

test fit-ki-1.1 {KI is the temperature derivative of the law without K0, at two temperatures and both signs of alpha_T} -body {
    set off {}
    foreach law [list $n_law $rising_law] {
        foreach kelvin {233.15 398.15} {
            set ki [::epocharc::fit::ki $law 1.2 $kelvin]
            set expected [difference $law 1.2 $kelvin]
            if {abs($ki - $expected) > 1e-6 * abs($expected)} {
                lappend off [list $kelvin $ki $expected]
            }
        }
    }
    set off
} -result {}

test fit-ki-1.2 {KI changes sign across the zero-temperature-coefficient point} -body {
    list [expr {[::epocharc::fit::ki $n_law 0.9 298.15] > 0}] [expr {[::epocharc::fit::ki $n_law 1.8 298.15] < 0}]
} -result {1 1}

test fit-ki-1.3 {KI fails without overdrive, at and below the threshold} -body {
    list [catch {::epocharc::fit::ki $n_law 0.78 298.15} one] $one \
        [catch {::epocharc::fit::ki $n_law 0.5 398.15} two] $two
} -result {1 {KI at 0.78 V and 298.15 K: the law has no overdrive} 1 {KI at 0.5 V and 398.15 K: the law has no overdrive}}

# the joint fit recovers known laws

test fit-joint-1.1 {an n-like law with a negative alpha_T is recovered} -body {
    set parameters [dict get [fitted $n_law] parameters]
    list [off_law $n_law $parameters] [expr {[dict get $parameters alpha_t] < 0}]
} -result {{} 1}

test fit-joint-1.2 {a p-like law with a steeper negative alpha_T is recovered} -body {
    set parameters [dict get [fitted $p_law] parameters]
    list [off_law $p_law $parameters] [expr {[dict get $parameters alpha_t] < 0}]
} -result {{} 1}

test fit-joint-1.3 {a positive alpha_T is recovered as positive} -body {
    set parameters [dict get [fitted $rising_law] parameters]
    list [off_law $rising_law $parameters] [expr {[dict get $parameters alpha_t] > 0}]
} -result {{} 1}

test fit-joint-1.4 {an exact law leaves no residual, and every point is counted} -body {
    lassign [law_points $n_law] points estimates
    set result [::epocharc::fit::joint $points $estimates]
    list [expr {[dict get $result rms] < 1e-12}] [expr {[dict get $result worst_residual] < 1e-12}] \
        [expr {[dict get $result points] == [llength $points]}] [llength [dict get $result covariance]]
} -result {1 1 1 5}

test fit-joint-1.5 {the standard errors shrink with the ripple on the currents} -body {
    set rough [dict get [fitted $n_law 1e-2] errors]
    set fine [dict get [fitted $n_law 1e-3] errors]
    set grown {}
    foreach name {ln_k0 km vt0 alpha_t alpha k0} {
        if {!([dict get $fine $name] > 0 && [dict get $fine $name] < 0.2 * [dict get $rough $name])} {
            lappend grown $name
        }
    }
    set grown
} -result {}

test fit-joint-1.6 {the same for the p-like law} -body {
    set rough [dict get [fitted $p_law 1e-2] errors]
    set fine [dict get [fitted $p_law 1e-3] errors]
    lmap name {ln_k0 km vt0 alpha_t alpha k0} {
        expr {[dict get $fine $name] < 0.2 * [dict get $rough $name]}
    }
} -result {1 1 1 1 1 1}

test fit-joint-1.7 {the points may come in any order} -body {
    lassign [law_points $p_law 1e-3] points estimates
    set forward [dict get [::epocharc::fit::joint $points $estimates] parameters]
    set backward [dict get [::epocharc::fit::joint [lreverse $points] $estimates] parameters]
    off_law $forward $backward
} -result {}

# fit-quality limits

test fit-limits-1.1 {19 points at one temperature fail, 20 pass} -body {
    lassign [law_points $n_law] points estimates
    set kelvin [::epocharc::fit::kelvin -40]
    list [fit_error [cut_points $points $kelvin 19] $estimates] [fit_error [cut_points $points $kelvin 20] $estimates]
} -result {{{EPOCHARC FIT} {the fit has 19 points at -40.00 C, it needs 20}} ok}

test fit-limits-1.2 {the same at the last temperature} -body {
    lassign [law_points $n_law] points estimates
    set kelvin [::epocharc::fit::kelvin 85]
    list [fit_error [cut_points $points $kelvin 19] $estimates] [fit_error [cut_points $points $kelvin 20] $estimates]
} -result {{{EPOCHARC FIT} {the fit has 19 points at 85.00 C, it needs 20}} ok}

test fit-limits-1.3 {one temperature fails, two pass} -body {
    lassign [law_points $n_law 0.0 {25}] one_points one_estimates
    lassign [law_points $n_law 0.0 {-40 85}] two_points two_estimates
    list [fit_error $one_points $one_estimates] [fit_error $two_points $two_estimates]
} -result {{{EPOCHARC FIT} {the fit has 1 temperatures, it needs 2}} ok}

test fit-limits-1.4 {two temperatures recover the law} -body {
    lassign [law_points $p_law 0.0 {-40 85}] points estimates
    off_law $p_law [dict get [::epocharc::fit::joint $points $estimates] parameters]
} -result {}

test fit-limits-1.5 {a point of zero or negative current fails} -body {
    lassign [law_points $n_law] points estimates
    lmap current {0.0 -1e-6 -0.0} {
        fit_error [lreplace $points 3 3 [list [lindex $points 3 0] [lindex $points 3 1] $current]] $estimates
    }
} -match glob -result [lrepeat 3 {{EPOCHARC FIT} {a fitted point at 1.05 V and 233.1* K has no current}}]

test fit-limits-1.6 {a garbled point fails} -body {
    lassign [law_points $n_law] points estimates
    list [fit_error [lreplace $points 3 3 {1.03 233.15 1.2e-4x}] $estimates] \
        [fit_error [lreplace $points 3 3 {1.03 {} 1.2e-4}] $estimates] \
        [fit_error [lreplace $points 3 3 {1.03 233.15}] $estimates] \
        [fit_error [lreplace $points 3 3 {1.03 233.15 1.2e-4 0}] $estimates]
} -result {{{EPOCHARC FIT} {a fitted point holds '1.2e-4x', not a number}} {{EPOCHARC FIT} {a fitted point holds '', not a number}} {{EPOCHARC FIT} {a fitted point is not a gate voltage, a temperature and a current: 1.03 233.15}} {{EPOCHARC FIT} {a fitted point is not a gate voltage, a temperature and a current: 1.03 233.15 1.2e-4 0}}}

# ngspice writes nan for a point that did not converge
test fit-limits-1.7 {a current of nan fails as a garbled point} -body {
    lassign [law_points $n_law] points estimates
    fit_error [lreplace $points 3 3 [list [lindex $points 3 0] [lindex $points 3 1] nan]] $estimates
} -result {{EPOCHARC FIT} {a fitted point holds 'nan', not a number}}

test fit-limits-1.8 {too few iterations fail with their count, enough pass} -body {
    lassign [law_points $n_law 1e-3] points estimates
    set needed [dict get [::epocharc::fit::joint $points $estimates] iterations]
    set ::epocharc::fit::iterations [expr {$needed - 1}]
    set short [fit_error $points $estimates]
    set ::epocharc::fit::iterations $needed
    set enough [fit_error $points $estimates]
    list [expr {$needed > 2}] [string map [list " [expr {$needed - 1}] iterations" " N iterations"] $short] $enough
} -cleanup {
    set ::epocharc::fit::iterations 100
} -result {1 {{EPOCHARC FIT} {the least squares did not settle in N iterations}} ok}

test fit-limits-1.9 {one iteration is too few for the p-like law} -body {
    set ::epocharc::fit::iterations 1
    lassign [law_points $p_law] points estimates
    fit_error $points $estimates
} -cleanup {
    set ::epocharc::fit::iterations 100
} -result {{EPOCHARC FIT} {the least squares did not settle in 1 iterations}}

test fit-limits-1.10 {a starting law 1 mV under the lowest point at 25 C passes, 1 mV over it fails} -body {
    lassign [law_points $n_law] points estimates
    lmap delta {0.199 0.201} {
        set shifted [dict map {kelvin vt} $estimates {
            expr {[::epocharc::fit::threshold $n_law $kelvin] + $delta}
        }]
        set result [fit_error $points $shifted]
        if {$result eq "ok"} {
            set result [off_law $n_law [dict get [::epocharc::fit::joint $points $shifted] parameters]]
        }
        set result
    }
} -result {{} {{EPOCHARC FIT} {a fitted point at 0.98 V lies below the estimated threshold}}}

test fit-limits-1.11 {one threshold estimate gives no starting law} -body {
    lassign [law_points $n_law] points estimates
    fit_error $points [dict create 298.15 0.78]
} -result {{EPOCHARC FIT} {the threshold estimates need two temperatures}}

cleanupTests
