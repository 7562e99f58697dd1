package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc
if {![llength [info procs ::epocharc::scale::law_k]]} {
    source [file join $repo tcl epocharc scale.tcl]
}

set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_hvt
set low_pfet sky130_fd_pr__pfet_01v8

# laws at a width of 1 um, alpha_T in V/K
set n_law {k0 180e-6 km -0.6 vt0 0.78 alpha_t -0.58e-3 alpha 1.11}
set p_law {k0 120e-6 km -0.5 vt0 0.85 alpha_t -1.7e-3 alpha 1.5}

# the law of a width, K0 in proportion to it, with any parameter replaced
proc sized {law width {changes {}}} {
    dict set law k0 [expr {[dict get $law k0] * $width}]
    dict merge $law $changes
}

proc fit_of {law} {
    dict create parameters $law rms 0.0 points 300
}

set fits [dict create]
foreach width {0.42 1.0 2.0} {
    dict set fits $nfet $width [fit_of [sized $n_law $width]]
    dict set fits $pfet $width [fit_of [sized $p_law $width]]
}
dict set fits $lvt 1.0 [fit_of [sized $n_law 1.0 {vt0 0.45 km -0.9}]]

# both flavours on the n law, so that a pull-up matches its pull-down
set symmetric [dict create $nfet [dict create 1.0 [fit_of $n_law]] $pfet [dict create 1.0 [fit_of $n_law]]]

proc failure {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return ok
    }
    list [dict get $options -errorcode] $message
}

proc near {value expected {tolerance 1e-12}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Eq. (2) and Eq. (3) as printed, C_L = 1, V_TP negative
proc equation_2 {k vtn vdd} {
    expr {2.0 * $vtn / ($k * ($vdd - $vtn) ** 2) + log((1.5 * $vdd - 2.0 * $vtn) / (0.5 * $vdd)) / ($k * ($vdd - $vtn))}
}

proc equation_3 {k vtp vdd} {
    expr {-2.0 * $vtp / ($k * ($vdd + $vtp) ** 2) + log((1.5 * $vdd + 2.0 * $vtp) / (0.5 * $vdd)) / ($k * ($vdd + $vtp))}
}

# the square law with the fitted law's current and transconductance at
# 1.8 V and celsius, written out: {K V_T}
proc square {law celsius} {
    set kelvin [expr {$celsius + 273.15}]
    set threshold [expr {[dict get $law vt0] + [dict get $law alpha_t] * ($kelvin - 298.15)}]
    set span [expr {2.0 * (1.8 - $threshold) / [dict get $law alpha]}]
    set current [expr {[dict get $law k0] * pow($kelvin / 298.15, [dict get $law km])
        * pow(1.8 - $threshold, [dict get $law alpha])}]
    list [expr {$current / $span ** 2}] [expr {1.8 - $span}]
}

# the law

test scale-law-1.1 {K is K0 at 25 C and follows (T/T0)^km elsewhere} -body {
    list [::epocharc::scale::law_k $n_law 25] \
        [near [::epocharc::scale::law_k $n_law 125] [expr {180e-6 * pow(398.15 / 298.15, -0.6)}]] \
        [near [::epocharc::scale::law_k $p_law -40] [expr {120e-6 * pow(233.15 / 298.15, -0.5)}]]
} -result {0.00018 1 1}

test scale-law-1.2 {a law without K0 or with a garbled km fails, and so does a garbled temperature} -body {
    list [failure {::epocharc::scale::law_k {km -0.6 vt0 0.78} 25}] \
        [failure {::epocharc::scale::law_k {k0 180e-6 km -0.6x} 25}] \
        [failure {::epocharc::scale::law_k $n_law hot}] \
        [failure {::epocharc::scale::law_k $n_law -274}]
} -result {{{EPOCHARC SCALE} {the law has no k0: km -0.6 vt0 0.78}} {{EPOCHARC SCALE} {the km of the law is '-0.6x', not a number}} {{EPOCHARC SCALE} {the temperature is 'hot', not a number}} {{EPOCHARC SCALE} {the temperature -274 C is below absolute zero}}}

# step-input delay

test scale-step-1.1 {a falling output follows Eq. (2) at K 2e-4, V_TN 0.6 V and 1.8 V} -body {
    set expected [expr {2 * 0.6 / (2e-4 * (1.8 - 0.6) ** 2) + log((1.5 * 1.8 - 2 * 0.6) / (0.5 * 1.8)) / (2e-4 * (1.8 - 0.6))}]
    set delay [::epocharc::scale::step_delay fall 2e-4 0.6 1.8]
    list [format %.6g $expected] [near $delay $expected]
} -result {6295.11 1}

test scale-step-1.2 {a rising output follows Eq. (3) at K 1e-4, V_TP -0.45 V and 1.8 V} -body {
    set expected [expr {-2 * -0.45 / (1e-4 * (1.8 + -0.45) ** 2) + log((1.5 * 1.8 + 2 * -0.45) / (0.5 * 1.8)) / (1e-4 * (1.8 + -0.45))}]
    set delay [::epocharc::scale::step_delay rise 1e-4 0.45 1.8]
    list [format %.6g $expected] [near $delay $expected]
} -result {10072.7 1}

# Eq. (3) with V_TP = -vt is Eq. (2) with V_TN = vt, so the edge can only
# be told apart where it picks the conducting devices (scale-stage-1.4)
# a matched square law's threshold lies below zero for alpha near 1
test scale-step-1.3 {the two equations agree on a threshold magnitude, a threshold below zero follows Eq. (2), and an edge that is neither fails} -body {
    list [expr {[::epocharc::scale::step_delay rise 2e-4 0.6 1.8] == [::epocharc::scale::step_delay fall 2e-4 0.6 1.8]}] \
        [near [equation_3 2e-4 -0.6 1.8] [equation_2 2e-4 0.6 1.8]] \
        [failure {::epocharc::scale::step_delay up 2e-4 0.6 1.8}] \
        [near [::epocharc::scale::step_delay rise 2e-4 -0.45 1.8] [equation_2 2e-4 -0.45 1.8]]
} -result {1 1 {{EPOCHARC SCALE} {an edge is rise or fall, not 'up'}} 1}

test scale-step-1.4 {the logarithm's argument at 1.8 V reaches zero at a threshold of 1.35 V} -body {
    list [failure {::epocharc::scale::step_delay fall 2e-4 1.35 1.8}] \
        [failure {::epocharc::scale::step_delay fall 2e-4 1.36 1.8}] \
        [failure {::epocharc::scale::step_delay rise 2e-4 1.8 1.8}] \
        [failure {::epocharc::scale::step_delay rise 2e-4 1.9 1.8}]
} -result {{{EPOCHARC SCALE} {the step delay has no logarithm at a threshold of 1.35 V and VDD of 1.8 V}} {{EPOCHARC SCALE} {the step delay has no logarithm at a threshold of 1.36 V and VDD of 1.8 V}} {{EPOCHARC SCALE} {VDD of 1.8 V does not exceed the threshold of 1.8 V}} {{EPOCHARC SCALE} {VDD of 1.8 V does not exceed the threshold of 1.9 V}}}

# the log term outweighs the first near 0.7494 VDD
test scale-step-1.5 {the delay stays positive up to a threshold of 1.3488 V at 1.8 V and fails at 1.3490 V} -body {
    list [expr {[::epocharc::scale::step_delay fall 2e-4 1.3488 1.8] > 0}] \
        [failure {::epocharc::scale::step_delay fall 2e-4 1.3490 1.8}]
} -result {1 {{EPOCHARC SCALE} {the step delay is not positive at a threshold of 1.349 V and VDD of 1.8 V}}}

test scale-step-1.6 {a zero or garbled drive, threshold or supply fails} -body {
    list [failure {::epocharc::scale::step_delay fall 0 0.6 1.8}] \
        [failure {::epocharc::scale::step_delay fall 2e-4 {} 1.8}] \
        [failure {::epocharc::scale::step_delay fall 2e-4 0.6 nan}]
} -result {{{EPOCHARC SCALE} {the drive K is 0, it must be above zero}} {{EPOCHARC SCALE} {the threshold is '', not a number}} {{EPOCHARC SCALE} {VDD is 'nan', not a number}}}

# conducting paths

test scale-path-1.1 {series devices of unequal K give the same K_eff in either order} -body {
    set expected [expr {1.0 / (1.0 / (180e-6 * 0.42) + 1.0 / (180e-6 * 2.0))}]
    set forward [::epocharc::scale::path_drive [list [list $nfet 0.42] [list $nfet 2.0]] n $fits 25]
    set backward [::epocharc::scale::path_drive [list [list $nfet 2.0] [list $nfet 0.42]] n $fits 25]
    list [near [dict get $forward k] $expected] [near [dict get $backward k] $expected]
} -result {1 1}

test scale-path-1.2 {V_T_eff is the largest threshold of the conducting type, in either order} -body {
    set vt [expr {0.78 - 0.58e-3 * 100}]
    lmap devices [list [list [list $lvt 1.0] [list $nfet 1.0]] [list [list $nfet 1.0] [list $lvt 1.0]]] {
        near [dict get [::epocharc::scale::path_drive $devices n $fits 125] vt] $vt
    }
} -result {1 1}

test scale-path-1.3 {a larger threshold of the other type is passed over, in either order} -body {
    lmap devices [list [list [list $pfet 1.0] [list $nfet 1.0]] [list [list $nfet 1.0] [list $pfet 1.0]]] {
        list [dict get [::epocharc::scale::path_drive $devices n $fits 25] vt] \
            [dict get [::epocharc::scale::path_drive $devices p $fits 25] vt]
    }
} -result {{0.78 0.85} {0.78 0.85}}

test scale-path-1.4 {without a device of the conducting type the largest of all is taken, in either order} -body {
    lmap devices [list [list [list $lvt 1.0] [list $nfet 1.0]] [list [list $nfet 1.0] [list $lvt 1.0]]] {
        dict get [::epocharc::scale::path_drive $devices p $fits 25] vt
    }
} -result {0.78 0.78}

test scale-path-1.5 {widths match as numbers, not as text} -body {
    lmap width {1 1.00 1e0 0.420} {
        format %.6g [dict get [::epocharc::scale::path_drive [list [list $nfet $width]] n $fits 25] k]
    }
} -result {0.00018 0.00018 0.00018 7.56e-05}

test scale-path-1.6 {a model or width with no fit, an empty path and a garbled device fail} -body {
    list [failure {::epocharc::scale::path_drive [list [list sky130_fd_pr__special_nfet_01v8 1.0]] n $fits 25}] \
        [failure {::epocharc::scale::path_drive [list [list $nfet 0.5]] n $fits 25}] \
        [failure {::epocharc::scale::path_drive {} n $fits 25}] \
        [failure {::epocharc::scale::path_drive [list $nfet] n $fits 25}] \
        [failure {::epocharc::scale::path_drive [list [list $nfet 1.0x]] n $fits 25}] \
        [failure {::epocharc::scale::path_drive [list [list $nfet 0]] n $fits 25}] \
        [failure {::epocharc::scale::path_drive [list [list $nfet 1.0]] x $fits 25}]
} -result {{{EPOCHARC SCALE} {sky130_fd_pr__special_nfet_01v8 has no fit}} {{EPOCHARC SCALE} {sky130_fd_pr__nfet_01v8 has no fit at 0.5 um}} {{EPOCHARC SCALE} {a conducting path has no devices}} {{EPOCHARC SCALE} {a device is not a model and a width: sky130_fd_pr__nfet_01v8}} {{EPOCHARC SCALE} {the width of sky130_fd_pr__nfet_01v8 is '1.0x', not a number}} {{EPOCHARC SCALE} {the width of sky130_fd_pr__nfet_01v8 is 0, it must be above zero}} {{EPOCHARC SCALE} {a device type is n or p, not 'x'}}}

test scale-path-1.7 {a fit without parameters, with a garbled one or twice at one width fails} -body {
    set broken [dict create $nfet [dict create 1.0 {rms 0.0}] $pfet [dict create 1.0 [fit_of {k0 1e-4 km -0.5 vt0 0.8V alpha_t -1e-3 alpha 1.5}]]]
    set doubled [dict create $nfet [dict create 1.0 [fit_of $n_law] 1 [fit_of $n_law]]]
    list [failure {::epocharc::scale::path_drive [list [list $nfet 1.0]] n $broken 25}] \
        [failure {::epocharc::scale::path_drive [list [list $pfet 1.0]] p $broken 25}] \
        [failure {::epocharc::scale::path_drive [list [list $nfet 1.0]] n $doubled 25}]
} -result {{{EPOCHARC SCALE} {the fit of sky130_fd_pr__nfet_01v8 at 1 um holds no parameters}} {{EPOCHARC SCALE} {the vt0 of the fit of sky130_fd_pr__pfet_01v8_hvt at 1 um is '0.8V', not a number}} {{EPOCHARC SCALE} {sky130_fd_pr__nfet_01v8 has 2 fits at 1 um}}}

test scale-path-1.8 {a fitted model of no known type fails} -body {
    set odd [dict create nokit_nfet [dict create 1.0 [fit_of $n_law]]]
    failure {::epocharc::scale::path_drive [list [list nokit_nfet 1.0]] n $odd 25}
} -result {{EPOCHARC SCALE} {no device type is known for nokit_nfet}}

# stage factors

# the matched drive

test scale-square-1.1 {the square law of a device carries the fitted current and transconductance at full drive} -body {
    set drive [::epocharc::scale::square_drive [list [list $nfet 1.0]] n $fits 1.8 125]
    lassign [square $n_law 125] k vt
    set current [expr {[dict get $drive k] * (1.8 - [dict get $drive vt]) ** 2}]
    set law_current [::epocharc::fit::current $n_law 1.8 398.15]
    set slope [expr {2.0 * [dict get $drive k] * (1.8 - [dict get $drive vt])}]
    set law_slope [expr {[dict get $n_law alpha] * $law_current / (1.8 - (0.78 - 0.58e-3 * 100))}]
    list [near [dict get $drive k] $k] [near [dict get $drive vt] $vt] [near $current $law_current] \
        [near $slope $law_slope 1e-9] [expr {[dict get $drive vt] < 0}]
} -result {1 1 1 1 1}

test scale-square-1.2 {two series devices of unequal K give the same drive in either order} -body {
    set forward [::epocharc::scale::square_drive [list [list $nfet 1.0] [list $pfet 1.0]] p $fits 1.8 25]
    set backward [::epocharc::scale::square_drive [list [list $pfet 1.0] [list $nfet 1.0]] p $fits 1.8 25]
    list [near [dict get $forward k] [dict get $backward k]] [near [dict get $forward vt] [lindex [square $p_law 25] 1]]
} -result {1 1}

test scale-square-1.3 {a device without overdrive, a zero alpha and an empty path fail} -body {
    set broken [dict create $nfet [dict create 1.0 [fit_of [sized $n_law 1.0 {vt0 1.8}]] 2.0 [fit_of [sized $n_law 1.0 {alpha 0}]]]]
    list [failure {::epocharc::scale::square_drive [list [list $nfet 1.0]] n $broken 1.8 25}] \
        [failure {::epocharc::scale::square_drive [list [list $nfet 2.0]] n $broken 1.8 25}] \
        [failure {::epocharc::scale::square_drive {} n $fits 1.8 25}]
} -result {{{EPOCHARC SCALE} {sky130_fd_pr__nfet_01v8 at 1 um has no overdrive at 25 C}} {{EPOCHARC SCALE} {sky130_fd_pr__nfet_01v8 at 2 um has an alpha of 0.0}} {{EPOCHARC SCALE} {a conducting path has no devices}}}

test scale-square-1.4 {the factor of an n stage at 125 C by the matched drive is the ratio of Eq. (2) by hand, apart from the fitted drive's} -body {
    set expected [expr {[equation_2 {*}[square $n_law 125] 1.8] / [equation_2 {*}[square $n_law 25] 1.8]}]
    set factor [::epocharc::scale::stage_factor [list [list $nfet 1.0]] fall $fits 1.8 125 matched]
    set fitted [::epocharc::scale::stage_factor [list [list $nfet 1.0]] fall $fits 1.8 125 fitted]
    list [format %.4f $expected] [near $factor $expected] [near $factor $fitted 1e-2]
} -result {1.1466 1 0}

test scale-square-1.5 {a p stage by the matched drive follows Eq. (3), and a swapped edge misses it} -body {
    lassign [square $p_law -40] k vt
    lassign [square $p_law 25] base_k base_vt
    set expected [expr {[equation_3 $k [expr {-$vt}] 1.8] / [equation_3 $base_k [expr {-$base_vt}] 1.8]}]
    set path [list [list $nfet 1.0] [list $pfet 1.0]]
    lassign [square $n_law -40] n_k
    lassign [square $n_law 25] base_n_k
    set series [expr {[equation_3 [expr {1.0 / (1.0 / $k + 1.0 / $n_k)}] [expr {-$vt}] 1.8]
        / [equation_3 [expr {1.0 / (1.0 / $base_k + 1.0 / $base_n_k)}] [expr {-$base_vt}] 1.8]}]
    list [near [::epocharc::scale::stage_factor [list [list $pfet 1.0]] rise $fits 1.8 -40 matched] $expected] \
        [near [::epocharc::scale::stage_factor $path rise $fits 1.8 -40 matched] $series] \
        [near [::epocharc::scale::stage_factor $path fall $fits 1.8 -40 matched] $series 1e-3]
} -result {1 1 0}

test scale-drive-1.1 {a drive that is neither fitted nor matched fails, and so does a fitted threshold below zero} -body {
    set negative [dict create $nfet [dict create 1.0 [fit_of [sized $n_law 1.0 {vt0 -0.1}]]]]
    list [failure {::epocharc::scale::drive square [list [list $nfet 1.0]] n $fits 1.8 25}] \
        [failure {::epocharc::scale::stage_factor [list [list $nfet 1.0]] fall $negative 1.8 25 fitted}] \
        [expr {[::epocharc::scale::stage_factor [list [list $nfet 1.0]] fall $negative 1.8 25 matched] == 1.0}]
} -result {{{EPOCHARC SCALE} {a drive is fitted or matched, not 'square'}} {{EPOCHARC SCALE} {the fitted threshold is a magnitude, not -0.1 V}} 1}

test scale-stage-1.1 {the factor is exactly 1 at 25 C} -body {
    list [::epocharc::scale::stage_factor [list [list $nfet 1.0]] fall $fits 1.8 25] \
        [::epocharc::scale::stage_factor [list [list $pfet 0.42] [list $pfet 2.0]] rise $fits 1.8 25.0]
} -result {1.0 1.0}

test scale-stage-1.2 {an n stage slows at 125 C, the mobility loss outweighing the threshold drop at 1.8 V} -body {
    expr {[::epocharc::scale::stage_factor [list [list $nfet 1.0]] fall $fits 1.8 125] > 1.0}
} -result 1

test scale-stage-1.3 {the factor of an n stage at 125 C is the ratio of Eq. (2) by hand} -body {
    set k [expr {180e-6 * pow(398.15 / 298.15, -0.6)}]
    set expected [expr {[equation_2 $k [expr {0.78 - 0.58e-3 * 100}] 1.8] / [equation_2 180e-6 0.78 1.8]}]
    set factor [::epocharc::scale::stage_factor [list [list $nfet 1.0]] fall $fits 1.8 125]
    list [format %.4f $expected] [near $factor $expected]
} -result {1.0662 1}

test scale-stage-1.4 {on a path of both types the edge picks the threshold, and a swapped edge misses the hand ratio} -body {
    set path [list [list $nfet 1.0] [list $pfet 1.0]]
    set k [expr {1.0 / (1.0 / (180e-6 * pow(398.15 / 298.15, -0.6)) + 1.0 / (120e-6 * pow(398.15 / 298.15, -0.5)))}]
    set base_k [expr {1.0 / (1.0 / 180e-6 + 1.0 / 120e-6)}]
    set expected [expr {[equation_2 $k 0.722 1.8] / [equation_2 $base_k 0.78 1.8]}]
    list [near [::epocharc::scale::stage_factor $path fall $fits 1.8 125] $expected] \
        [near [::epocharc::scale::stage_factor $path rise $fits 1.8 125] $expected 1e-3]
} -result {1 0}

test scale-stage-1.5 {a p stage follows the ratio of Eq. (3) with V_TP negative} -body {
    set k [expr {120e-6 * pow(233.15 / 298.15, -0.5)}]
    set expected [expr {[equation_3 $k [expr {-(0.85 - 1.7e-3 * -65)}] 1.8] / [equation_3 120e-6 -0.85 1.8]}]
    near [::epocharc::scale::stage_factor [list [list $pfet 1.0]] rise $fits 1.8 -40] $expected
} -result 1

test scale-stage-1.6 {a garbled edge, supply or temperature fails} -body {
    list [failure {::epocharc::scale::stage_factor [list [list $nfet 1.0]] falling $fits 1.8 125}] \
        [failure {::epocharc::scale::stage_factor [list [list $nfet 1.0]] fall $fits 1.8V 125}] \
        [failure {::epocharc::scale::stage_factor [list [list $nfet 1.0]] fall $fits 1.8 {}}]
} -result {{{EPOCHARC SCALE} {an edge is rise or fall, not 'falling'}} {{EPOCHARC SCALE} {VDD is '1.8V', not a number}} {{EPOCHARC SCALE} {the temperature is '', not a number}}}

# keepers

# T1 of Eq. (A3) and T2 as the closed-form integral of Eq. (A4), C_L = 1.
# I_total2 = (a^2 - X^2) / 2 with X = sqrt(A) (V - B/A), A = K - K_keeper,
# B = K V_T - K_keeper (VDD - V_T,keeper) and a^2 = K VDD (VDD - 2 V_T)
# + B^2/A, so the integral is ln|(a + X) / (a - X)| / (a sqrt(A)) between
# the two ends.
proc closed_keeper {k vt keeper_k keeper_vt vdd} {
    set first [expr {2.0 * $vt / ($k * ($vdd - $vt) ** 2 - $keeper_k * ($vdd - $keeper_vt) ** 2)}]
    set spread [expr {$k - $keeper_k}]
    set slope [expr {$k * $vt - $keeper_k * ($vdd - $keeper_vt)}]
    set constant [expr {0.5 * $k * $vdd * ($vdd - 2.0 * $vt)}]
    set a [expr {sqrt(2.0 * $constant + $slope ** 2 / $spread)}]
    set root [expr {sqrt($spread)}]
    set second 0.0
    foreach swing [list [expr {0.5 * $vdd}] $vt] sign {1.0 -1.0} {
        set x [expr {$root * ($swing - $slope / $spread)}]
        set second [expr {$second + $sign * log(abs(($a + $x) / ($a - $x))) / ($a * $root)}]
    }
    expr {$first + $second}
}

proc closed_factor {driver keeper driver_type keeper_type celsius} {
    set drive [::epocharc::scale::path_drive $driver $driver_type $::fits $celsius]
    set hold [::epocharc::scale::path_drive $keeper $keeper_type $::fits $celsius]
    set base [::epocharc::scale::path_drive $driver $driver_type $::fits 25]
    set base_hold [::epocharc::scale::path_drive $keeper $keeper_type $::fits 25]
    expr {[closed_keeper [dict get $drive k] [dict get $drive vt] [dict get $hold k] [dict get $hold vt] 1.8]
        / [closed_keeper [dict get $base k] [dict get $base vt] [dict get $base_hold k] [dict get $base_hold vt] 1.8]}
}

test scale-keeper-1.1 {without a keeper the factor is the stage factor, both edges, hot and cold} -body {
    set off {}
    foreach {driver edge} [list [list [list $pfet 1.0]] rise [list [list $nfet 1.0]] fall \
            [list [list $pfet 2.0] [list $pfet 0.42]] rise [list [list $nfet 0.42] [list $lvt 1.0]] fall] {
        foreach celsius {-40 125 150} {
            set keeper [::epocharc::scale::keeper_factor $driver {} $edge $fits 1.8 $celsius]
            set stage [::epocharc::scale::stage_factor $driver $edge $fits 1.8 $celsius]
            if {![near $keeper $stage 1e-9]} {
                lappend off [list $edge $celsius $keeper $stage]
            }
        }
    }
    set off
} -result {}

test scale-keeper-1.2 {a node written high against a keeper matches the closed form of (A3) and (A4)} -body {
    set driver [list [list $pfet 2.0]]
    set keeper [list [list $nfet 0.42]]
    lmap celsius {-40 0 125} {
        near [::epocharc::scale::keeper_factor $driver $keeper rise $fits 1.8 $celsius] \
            [closed_factor $driver $keeper p n $celsius] 1e-9
    }
} -result {1 1 1}

test scale-keeper-1.3 {a node written low mirrors it} -body {
    set driver [list [list $nfet 2.0]]
    set keeper [list [list $pfet 0.42]]
    set factor [::epocharc::scale::keeper_factor $driver $keeper fall $fits 1.8 125]
    list [near $factor [closed_factor $driver $keeper n p 125] 1e-9] \
        [near $factor [::epocharc::scale::stage_factor $driver fall $fits 1.8 125] 1e-3] \
        [::epocharc::scale::keeper_factor $driver $keeper fall $fits 1.8 25]
} -result {1 0 1.0}

# at 25 C the keeper's saturation current of (A3) meets the driver's at
# K0 = 120e-6 x 0.95^2 / 1.02^2
test scale-keeper-1.4 {a keeper a part in 1e6 under the driver's saturation current passes, one over fails} -body {
    set limit [expr {120e-6 * 0.95 ** 2 / 1.02 ** 2}]
    set limited [dict create $pfet [dict create 1.0 [fit_of $p_law]] \
        $nfet [dict create 0.5 [fit_of [sized $n_law 1.0 [list k0 [expr {$limit * (1.0 - 1e-6)}]]]] \
            0.6 [fit_of [sized $n_law 1.0 [list k0 [expr {$limit * (1.0 + 1e-6)}]]]]]]
    list [::epocharc::scale::keeper_factor [list [list $pfet 1.0]] [list [list $nfet 0.5]] rise $limited 1.8 25] \
        [failure {::epocharc::scale::keeper_factor [list [list $pfet 1.0]] [list [list $nfet 0.6]] rise $limited 1.8 25}]
} -result {1.0 {{EPOCHARC SCALE} {the keeper outdrives the driver's saturation current at 25 C, so the node is never written}}}

# A driver with V_TP 0.4 V keeps its saturation margin up to a keeper K0
# of 1.88 times its own but loses the node at VDD / 2 from 200e-6.
test scale-keeper-1.5 {a keeper that wins only late in the swing fails there, a part in 1e6 either side} -body {
    set low_law {k0 120e-6 km -0.5 vt0 0.40 alpha_t -1.7e-3 alpha 1.5}
    set late [dict create $low_pfet [dict create 1.0 [fit_of $low_law]] \
        $nfet [dict create 0.5 [fit_of [sized $n_law 1.0 {k0 199.9998e-6}]] 0.6 [fit_of [sized $n_law 1.0 {k0 200.0002e-6}]]]]
    list [::epocharc::scale::keeper_factor [list [list $low_pfet 1.0]] [list [list $nfet 0.5]] rise $late 1.8 25] \
        [failure {::epocharc::scale::keeper_factor [list [list $low_pfet 1.0]] [list [list $nfet 0.6]] rise $late 1.8 25}]
} -result {1.0 {{EPOCHARC SCALE} {I_total is not positive at a swing of 0.9 V at 25 C, so the node is never written}}}

test scale-keeper-1.6 {a keeper too strong for the pull-down fails, and so do a garbled keeper and an empty driver} -body {
    list [failure {::epocharc::scale::keeper_factor [list [list $nfet 1.0]] [list [list $pfet 2.0]] fall $fits 1.8 125}] \
        [failure {::epocharc::scale::keeper_factor [list [list $nfet 1.0]] [list [list $pfet 0.5]] fall $fits 1.8 125}] \
        [failure {::epocharc::scale::keeper_factor {} [list [list $pfet 0.42]] fall $fits 1.8 125}]
} -result {{{EPOCHARC SCALE} {the keeper outdrives the driver's saturation current at 125 C, so the node is never written}} {{EPOCHARC SCALE} {sky130_fd_pr__pfet_01v8_hvt has no fit at 0.5 um}} {{EPOCHARC SCALE} {a conducting path has no devices}}}

test scale-keeper-1.7 {a keeper that is no list fails} -body {
    set status [catch {::epocharc::scale::keeper_factor [list [list $nfet 1.0]] "\{" fall $fits 1.8 125} message options]
    list $status [dict get $options -errorcode] $message
} -result [list 1 {EPOCHARC SCALE} "the keeper is not a list of devices: \{"]

# without a keeper the current at VDD / 2 runs out at a threshold of
# 0.75 VDD, where Eq. (3) loses its logarithm
test scale-keeper-1.8 {a driver threshold at VDD fails, and one just past 0.75 VDD leaves no current at VDD / 2} -body {
    set high [dict create $pfet [dict create 1.0 [fit_of [sized $p_law 1.0 {vt0 1.8}]] \
        2.0 [fit_of [sized $p_law 1.0 {vt0 1.34}]] 3.0 [fit_of [sized $p_law 1.0 {vt0 1.36}]]]]
    lmap width {1.0 2.0 3.0} {
        failure {::epocharc::scale::keeper_factor [list [list $pfet $width]] {} rise $high 1.8 25}
    }
} -result {{{EPOCHARC SCALE} {the driver's threshold of 1.8 V at 25 C lies outside 0 to VDD}} ok {{EPOCHARC SCALE} {I_total is not positive at a swing of 0.9 V at 25 C, so the node is never written}}}

# switching threshold and input ramp

test scale-threshold-1.1 {a symmetric pair switches at VDD / 2} -body {
    format %.9f [::epocharc::scale::switching_threshold [list [list $nfet 1.0]] [list [list $pfet 1.0]] $symmetric 1.8 25]
} -result 0.900000000

# two equal devices in series carry half the current of one
test scale-threshold-1.2 {a pull-down of two in series meets the hand solution} -body {
    set root [expr {pow(2.0, 1.0 / 1.11)}]
    set expected [expr {(0.78 + $root * (1.8 - 0.78)) / (1.0 + $root)}]
    set found [::epocharc::scale::switching_threshold [list [list $nfet 1.0] [list $nfet 1.0]] [list [list $pfet 1.0]] $symmetric 1.8 25]
    list [format %.4f $expected] [near $found $expected 1e-12]
} -result {0.9363 1}

test scale-threshold-1.3 {a stronger pull-down lowers the threshold and a stronger pull-up raises it} -body {
    set base [::epocharc::scale::switching_threshold [list [list $nfet 1.0]] [list [list $pfet 1.0]] $fits 1.8 25]
    set strong_down [::epocharc::scale::switching_threshold [list [list $nfet 2.0]] [list [list $pfet 1.0]] $fits 1.8 25]
    set strong_up [::epocharc::scale::switching_threshold [list [list $nfet 1.0]] [list [list $pfet 2.0]] $fits 1.8 25]
    list [expr {$strong_down < $base}] [expr {$strong_up > $base}]
} -result {1 1}

test scale-threshold-1.4 {currents that do not cross fail, and so does an empty side} -body {
    set dead [dict create $nfet [dict create 1.0 [fit_of $n_law]] $pfet [dict create 1.0 [fit_of [sized $p_law 1.0 {vt0 1.81}]]]]
    list [failure {::epocharc::scale::switching_threshold [list [list $nfet 1.0]] [list [list $pfet 1.0]] $dead 1.8 25}] \
        [failure {::epocharc::scale::switching_threshold {} [list [list $pfet 1.0]] $fits 1.8 25}] \
        [failure {::epocharc::scale::switching_threshold [list [list $nfet 1.0]] {} $fits 1.8 25}]
} -result {{{EPOCHARC SCALE} {the pull-down and pull-up currents do not cross between 0 and 1.8 V at 25 C}} {{EPOCHARC SCALE} {the pull-down has no devices}} {{EPOCHARC SCALE} {the pull-up has no devices}}}

# the pull-down starts at 0.78 V, so a pull-up threshold over 1.02 V leaves
# both off across the middle
test scale-threshold-1.5 {thresholds that sum a millivolt under VDD cross, a millivolt over leave both off} -body {
    set edge [dict create $nfet [dict create 1.0 [fit_of $n_law]] \
        $pfet [dict create 1.0 [fit_of [sized $p_law 1.0 {vt0 1.019}]] 2.0 [fit_of [sized $p_law 1.0 {vt0 1.021}]]]]
    set found [::epocharc::scale::switching_threshold [list [list $nfet 1.0]] [list [list $pfet 1.0]] $edge 1.8 25]
    list [expr {$found > 0.78 && $found < 0.781}] \
        [failure {::epocharc::scale::switching_threshold [list [list $nfet 1.0]] [list [list $pfet 2.0]] $edge 1.8 25}]
} -result {1 {{EPOCHARC SCALE} {the pull-down and pull-up are both off where they meet at 25 C}}}

# The pull-down turns on at 0.78 V and a pull-up of V_TP 1.05 V turns off
# at 0.75 V, so both are off from 0.75 to 0.78 V at 25 C.
test scale-threshold-1.6 {in a zone where both sides are off a rising input switches at its top and a falling one at its foot} -body {
    set zone [dict create $nfet [dict create 1.0 [fit_of $n_law]] $pfet [dict create 1.0 [fit_of [sized $p_law 1.0 {vt0 1.05}]]]]
    set down [list [list $nfet 1.0]]
    set up [list [list $pfet 1.0]]
    list [near [::epocharc::scale::switching_threshold $down $up $zone 1.8 25 rise] 0.78 1e-9] \
        [near [::epocharc::scale::switching_threshold $down $up $zone 1.8 25 fall] 0.75 1e-9] \
        [failure {::epocharc::scale::switching_threshold $down $up $zone 1.8 25}] \
        [failure {::epocharc::scale::switching_threshold $down $up $zone 1.8 25 up}]
} -result {1 1 {{EPOCHARC SCALE} {the pull-down and pull-up are both off where they meet at 25 C}} {{EPOCHARC SCALE} {an input edge is rise or fall, not 'up'}}}

test scale-threshold-1.7 {outside a zone both input edges give the same threshold} -body {
    set down [list [list $nfet 1.0]]
    set up [list [list $pfet 1.0]]
    set plain [::epocharc::scale::switching_threshold $down $up $fits 1.8 125]
    list [expr {[::epocharc::scale::switching_threshold $down $up $fits 1.8 125 rise] == $plain}] \
        [expr {[::epocharc::scale::switching_threshold $down $up $fits 1.8 125 fall] == $plain}]
} -result {1 1}

# With V_TP 0.95 V and alpha_T +1.7 mV/K the pull-up turns off at
# 1.8 - 1.12 = 0.68 V at 125 C, under the pull-down's 0.78 - 0.058 =
# 0.722 V, while at 25 C the two still overlap.
test scale-ramp-1.3 {a ramp term into a zone takes the edge's side of it} -body {
    set flipped [dict create $nfet [dict create 1.0 [fit_of $n_law]] \
        $pfet [dict create 1.0 [fit_of [sized $p_law 1.0 {vt0 0.95 alpha_t 1.7e-3}]]]]
    set down [list [list $nfet 1.0]]
    set up [list [list $pfet 1.0]]
    set rising [::epocharc::scale::ramp_shift rise $down $up $flipped 1.8 0.3 125]
    set falling [::epocharc::scale::ramp_shift fall $down $up $flipped 1.8 0.3 125]
    set base [::epocharc::scale::switching_threshold $down $up $flipped 1.8 25]
    list [near $rising [expr {(0.722 - $base) / 1.8 * 0.3 / 0.6}] 1e-9] \
        [near $falling [expr {-(0.68 - $base) / 1.8 * 0.3 / 0.6}] 1e-9] \
        [failure {::epocharc::scale::switching_threshold $down $up $flipped 1.8 125}]
} -result {1 1 {{EPOCHARC SCALE} {the pull-down and pull-up are both off where they meet at 125 C}}}

test scale-ramp-1.1 {the ramp term is the threshold shift over VDD times the ramp, its sign set by the input edge} -body {
    set down [list [list $nfet 1.0]]
    set up [list [list $pfet 1.0]]
    set shift [expr {[::epocharc::scale::switching_threshold $down $up $fits 1.8 125]
        - [::epocharc::scale::switching_threshold $down $up $fits 1.8 25]}]
    set rising [::epocharc::scale::ramp_shift rise $down $up $fits 1.8 0.3 125]
    set falling [::epocharc::scale::ramp_shift fall $down $up $fits 1.8 0.3 125]
    list [expr {$shift != 0}] [near $rising [expr {$shift / 1.8 * 0.3 / 0.6}]] [expr {$falling == -$rising}] \
        [::epocharc::scale::ramp_shift rise $down $up $fits 1.8 0.3 25]
} -result {1 1 1 0.0}

test scale-ramp-1.2 {a zero, negative or garbled slew and a garbled edge fail} -body {
    set down [list [list $nfet 1.0]]
    set up [list [list $pfet 1.0]]
    list [failure {::epocharc::scale::ramp_shift rise $down $up $fits 1.8 0 125}] \
        [failure {::epocharc::scale::ramp_shift rise $down $up $fits 1.8 -0.1 125}] \
        [failure {::epocharc::scale::ramp_shift rise $down $up $fits 1.8 0.3ns 125}] \
        [failure {::epocharc::scale::ramp_shift up $down $up $fits 1.8 0.3 125}] \
        [expr {[::epocharc::scale::ramp_shift rise $down $up $fits 1.8 1e-6 125] != 0}]
} -result {{{EPOCHARC SCALE} {the input slew is 0, it must be above zero}} {{EPOCHARC SCALE} {the input slew is -0.1, it must be above zero}} {{EPOCHARC SCALE} {the input slew is '0.3ns', not a number}} {{EPOCHARC SCALE} {an input edge is rise or fall, not 'up'}} 1}

# predictions

set arc {delay 0.120 ramp 0.004 stages {{share 0.05 factor 1.1} {share 0.07 factor 0.95}}}

test scale-predict-1.1 {a two-stage arc takes its ramp and each stage's share of the change} -body {
    format %.6f [::epocharc::scale::fits_only $arc 125]
} -result [format %.6f [expr {0.120 + 0.004 + 0.05 * 0.1 + 0.07 * -0.05}]]

test scale-predict-1.2 {an entry without stages, with a garbled factor or without a delay fails} -body {
    list [failure {::epocharc::scale::fits_only {delay 0.12 ramp 0.004} 125}] \
        [failure {::epocharc::scale::fits_only {delay 0.12 ramp 0.004 stages {}} 125}] \
        [failure {::epocharc::scale::fits_only {delay 0.12 ramp 0.004 stages {{share 0.05 factor x}}} 125}] \
        [failure {::epocharc::scale::fits_only {delay 0.12 ramp 0.004 stages {{share 0.05 factor 0}}} 125}] \
        [failure {::epocharc::scale::fits_only {ramp 0.004 stages {{share 0.05 factor 1.1}}} 125}] \
        [failure {::epocharc::scale::fits_only $arc warm}]
} -result {{{EPOCHARC SCALE} {the entry has no stages: delay 0.12 ramp 0.004}} {{EPOCHARC SCALE} {an entry has no stages}} {{EPOCHARC SCALE} {the factor of a stage is 'x', not a number}} {{EPOCHARC SCALE} {a stage has a factor of 0.0}} {{EPOCHARC SCALE} {the entry has no delay: ramp 0.004 stages {{share 0.05 factor 1.1}}}} {{EPOCHARC SCALE} {the temperature is 'warm', not a number}}}

test scale-predict-1.3 {a slew takes the last stage's factor over its whole 25 C value} -body {
    list [format %.6f [::epocharc::scale::slew_stage_term 0.05 1.17]] \
        [failure {::epocharc::scale::slew_stage_term 0.05 0}] \
        [failure {::epocharc::scale::slew_stage_term {} 1.1}]
} -result {0.008500 {{EPOCHARC SCALE} {the last stage's factor is 0, it must be above zero}} {{EPOCHARC SCALE} {the 25 C slew is '', not a number}}}

# calibration

proc calibration_items {d25 a b ramps stages} {
    lmap ramp $ramps stage $stages {
        list [expr {$d25 + $a * $ramp + $b * $stage}] $ramp $stage
    }
}

test scale-calibrate-1.1 {known weights come back from values computed with them} -body {
    set weights [::epocharc::scale::calibrate 0.12 [calibration_items 0.12 0.8 1.3 {-0.010 0.006} {-0.004 0.009}]]
    list [near [dict get $weights a] 0.8 1e-9] [near [dict get $weights b] 1.3 1e-9] \
        [format %.6f [::epocharc::scale::calibrated 0.12 $weights 0.003 0.005]]
} -result [list 1 1 [format %.6f [expr {0.12 + 0.8 * 0.003 + 1.3 * 0.005}]]]

test scale-calibrate-1.2 {terms 6 degrees apart still give the weights back and report the angle} -body {
    set turn [expr {6.0 * acos(-1.0) / 180.0}]
    set ramps {0.010 0.004}
    set base [expr {atan2(0.004, 0.010)}]
    set stages [list [expr {0.03 * cos($base + $turn)}] [expr {0.03 * sin($base + $turn)}]]
    set weights [::epocharc::scale::calibrate 0.2 [calibration_items 0.2 -1.0 64.0 $ramps $stages]]
    list [near [dict get $weights a] -1.0 1e-9] [near [dict get $weights b] 64.0 1e-9] [format %.6f [dict get $weights angle]]
} -result {1 1 6.000000}

test scale-calibrate-1.3 {unequal weights come back the same with the temperatures in either order} -body {
    set one [::epocharc::scale::calibrate 0 {{1 1 0} {2 0 1}}]
    set other [::epocharc::scale::calibrate 0 {{2 0 1} {1 1 0}}]
    lmap weights [list $one $other] {
        lmap name {a b angle} {format %.3f [dict get $weights $name]}
    }
} -result {{1.000 2.000 90.000} {1.000 2.000 90.000}}

test scale-calibrate-1.4 {exactly parallel terms are fitted along their common direction, and a zero term fails} -body {
    set same [::epocharc::scale::calibrate 0.12 [calibration_items 0.12 1.0 1.0 {0.01 0.02} {0.03 0.06}]]
    set opposite [::epocharc::scale::calibrate 0.12 [calibration_items 0.12 1.0 1.0 {-0.01 -0.02} {0.03 0.06}]]
    list [dict get $same truncated] [format %.6f [::epocharc::scale::calibrated 0.12 $same 0.01 0.03]] \
        [format %.6f [::epocharc::scale::calibrated 0.12 $same 0.02 0.06]] \
        [dict get $opposite truncated] [format %.6f [::epocharc::scale::calibrated 0.12 $opposite -0.02 0.06]] \
        [failure {::epocharc::scale::calibrate 0.12 [calibration_items 0.12 1.0 1.0 {0 0} {0.03 0.06}]}]
} -result {1 0.160000 0.200000 1 0.160000 {{EPOCHARC SCALE} {the ramp or the stage term is zero at both calibration temperatures}}}

# the ramp term is (1, 0) and the stage term (cos t, sin t) over the two
# temperatures: an exact solve from 5 degrees apart, one direction below it
test scale-calibrate-1.5 {terms 5.01 degrees apart are solved exactly, 4.99 degrees apart along one direction} -body {
    lmap degrees {5.01 4.99} {
        set turn [expr {$degrees * acos(-1.0) / 180.0}]
        set weights [::epocharc::scale::calibrate 0 [list [list [expr {1 + cos($turn)}] 1 [expr {cos($turn)}]] \
            [list [expr {sin($turn)}] 0 [expr {sin($turn)}]]]]
        list [dict get $weights truncated] [format %.4f [dict get $weights a]] [format %.4f [dict get $weights b]]
    }
} -result {{0 1.0000 1.0000} {1 1.0000 1.0000}}

test scale-calibrate-1.7 {a fit along one direction keeps weights small where an exact solve takes thousands} -body {
    set turn [expr {0.5 * acos(-1.0) / 180.0}]
    set weights [::epocharc::scale::calibrate 0 [list [list 0.001 1 [expr {cos($turn)}]] [list -0.001 0 [expr {sin($turn)}]]]]
    list [dict get $weights truncated] [expr {abs([dict get $weights a]) < 1.0 && abs([dict get $weights b]) < 1.0}]
} -result {1 1}

test scale-calibrate-1.6 {a missing item, a short item and a garbled number fail} -body {
    list [failure {::epocharc::scale::calibrate 0.12 {{0.13 0.01 0.004}}}] \
        [failure {::epocharc::scale::calibrate 0.12 {{0.13 0.01 0.004} {0.11 -0.01}}}] \
        [failure {::epocharc::scale::calibrate 0.12 {{0.13 0.01 0.004} {0.11 -0.01 0.00x}}}] \
        [failure {::epocharc::scale::calibrate 0.12 {{0.13 0.01 0.004} {0.11 -0.01 0.002} {0.1 0 0}}}] \
        [failure {::epocharc::scale::calibrate n/a {{0.13 0.01 0.004} {0.11 -0.01 0.002}}}] \
        [failure {::epocharc::scale::calibrated 0.12 {a 0.8} 0.003 0.005}]
} -result {{{EPOCHARC SCALE} {a calibration needs one item at each of two temperatures: {0.13 0.01 0.004}}} {{EPOCHARC SCALE} {a calibration item is not a value, a ramp term and a stage term: 0.11 -0.01}} {{EPOCHARC SCALE} {a calibration stage term is '0.00x', not a number}} {{EPOCHARC SCALE} {a calibration needs one item at each of two temperatures: {0.13 0.01 0.004} {0.11 -0.01 0.002} {0.1 0 0}}} {{EPOCHARC SCALE} {the 25 C value is 'n/a', not a number}} {{EPOCHARC SCALE} {the weight dict has no b: a 0.8}}}

# direct entries

test scale-direct-1.1 {a delay just under 15% of a 1 ns ramp is direct, one just over is not} -body {
    lmap delay {0.1499 0.1501 0.15} {
        ::epocharc::scale::is_direct $delay 0.6
    }
} -result {1 0 0}

test scale-direct-1.2 {a zero slew or a garbled delay fails} -body {
    list [failure {::epocharc::scale::is_direct 0.1 0}] [failure {::epocharc::scale::is_direct 0.1ns 0.6}]
} -result {{{EPOCHARC SCALE} {the input slew is 0, it must be above zero}} {{EPOCHARC SCALE} {the 25 C delay is '0.1ns', not a number}}}

cleanupTests
