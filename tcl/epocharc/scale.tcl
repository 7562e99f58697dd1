namespace eval ::epocharc::scale {
    variable reference 25.0

    # a table entry is characterised directly below this share of its ramp
    variable direct_share 0.15

    # slews run from 20% to 80%, so a ramp lasts slew / 0.6
    variable slew_span 0.6

    # limits, by count
    variable intervals 200
    variable halvings 60

    # calibration terms closer to parallel than this are singular, and
    # closer than this many degrees are fitted along one direction
    variable singular 1e-12
    variable min_angle 5.0
}

# input checks

proc ::epocharc::scale::number {value what} {
    if {![::epocharc::is_number $value]} {
        ::epocharc::fail SCALE "$what is '$value', not a number"
    }
    # scan reads a leading zero as decimal, where expr would take octal
    scan [string trim $value] %g result
    return $result
}

proc ::epocharc::scale::positive {value what} {
    set result [number $value $what]
    if {$result <= 0} {
        ::epocharc::fail SCALE "$what is $value, it must be above zero"
    }
    return $result
}

proc ::epocharc::scale::kelvin {celsius} {
    set kelvin [::epocharc::fit::kelvin [number $celsius "the temperature"]]
    if {$kelvin <= 0} {
        ::epocharc::fail SCALE "the temperature $celsius C is below absolute zero"
    }
    return $kelvin
}

proc ::epocharc::scale::field {record name what} {
    if {[catch {dict exists $record $name} present] || !$present} {
        ::epocharc::fail SCALE "$what has no $name: $record"
    }
    return [number [dict get $record $name] "the $name of $what"]
}

proc ::epocharc::scale::conducting_type {edge} {
    switch -- $edge {
        fall {return n}
        rise {return p}
    }
    ::epocharc::fail SCALE "an edge is rise or fall, not '$edge'"
}

# the fitted law of one device {model width}; widths match as numbers
proc ::epocharc::scale::law {device fits} {
    if {[catch {llength $device} count] || $count != 2} {
        ::epocharc::fail SCALE "a device is not a model and a width: $device"
    }
    lassign $device model width
    set width [positive $width "the width of $model"]
    if {[catch {dict exists $fits $model} present] || !$present} {
        ::epocharc::fail SCALE "$model has no fit"
    }
    set by_width [dict get $fits $model]
    if {[catch {dict size $by_width}]} {
        ::epocharc::fail SCALE "the fits of $model are not listed by width"
    }
    set matches 0
    dict for {key fit} $by_width {
        if {![::epocharc::is_number $key]} {
            continue
        }
        scan [string trim $key] %g key_width
        if {abs($key_width - $width) <= 1e-9 * max(abs($key_width), $width)} {
            incr matches
            set found $fit
        }
    }
    set text [format %g $width]
    if {$matches == 0} {
        ::epocharc::fail SCALE "$model has no fit at $text um"
    }
    if {$matches > 1} {
        ::epocharc::fail SCALE "$model has $matches fits at $text um"
    }
    if {[catch {dict get $found parameters} parameters]} {
        ::epocharc::fail SCALE "the fit of $model at $text um holds no parameters"
    }
    set law [dict create]
    foreach name {k0 km vt0 alpha_t alpha} {
        dict set law $name [field $parameters $name "the fit of $model at $text um"]
    }
    if {[dict get $law k0] <= 0} {
        ::epocharc::fail SCALE "the fit of $model at $text um has a K0 of [dict get $law k0]"
    }
    return $law
}

proc ::epocharc::scale::device_type {model} {
    if {[catch {::epocharc::devices::model_type $model} type]} {
        ::epocharc::fail SCALE "no device type is known for $model"
    }
    return $type
}

# the law

proc ::epocharc::scale::law_k {parameters celsius} {
    set kelvin [kelvin $celsius]
    set k0 [field $parameters k0 "the law"]
    set km [field $parameters km "the law"]
    if {$k0 <= 0} {
        ::epocharc::fail SCALE "the law has a K0 of $k0"
    }
    return [expr {$k0 * pow($kelvin / $::epocharc::fit::t0, $km)}]
}

# Series devices add as resistors, and the threshold is the largest of the
# conducting type, or of all devices where that type is missing. The
# device drive is a command that takes a device and its law and returns
# its K and V_T.
proc ::epocharc::scale::series {devices type fits device_drive} {
    if {$type ni {n p}} {
        ::epocharc::fail SCALE "a device type is n or p, not '$type'"
    }
    if {[catch {llength $devices} count] || $count == 0} {
        ::epocharc::fail SCALE "a conducting path has no devices"
    }
    set resistance 0.0
    set own {}
    set every {}
    foreach device $devices {
        lassign [{*}$device_drive $device [law $device $fits]] k threshold
        set resistance [expr {$resistance + 1.0 / $k}]
        lappend every $threshold
        if {[device_type [lindex $device 0]] eq $type} {
            lappend own $threshold
        }
    }
    if {![llength $own]} {
        set own $every
    }
    return [dict create k [expr {1.0 / $resistance}] vt [tcl::mathfunc::max {*}$own]]
}

proc ::epocharc::scale::fitted_device {celsius kelvin device law} {
    list [law_k $law $celsius] [::epocharc::fit::threshold $law $kelvin]
}

# The step-input equations assume a square law, while the fit is an
# alpha-power law, whose threshold carries more of the current's drift
# with temperature than a square law's would. For the form from the fits
# alone each device enters Eqs. (2) and (3) as the square law with the
# fitted law's current and transconductance at full gate drive: a span of
# 2 (VDD - V_T) / alpha below VDD for the threshold, and the fitted current
# at VDD over the span squared for K. The threshold of a device with alpha
# near 1 lies below zero.
proc ::epocharc::scale::matched_device {vdd celsius kelvin device law} {
    set overdrive [expr {$vdd - [::epocharc::fit::threshold $law $kelvin]}]
    if {$overdrive <= 0} {
        ::epocharc::fail SCALE "[lindex $device 0] at [format %g [lindex $device 1]] um has no overdrive at $celsius C"
    }
    set alpha [dict get $law alpha]
    if {$alpha <= 0} {
        ::epocharc::fail SCALE "[lindex $device 0] at [format %g [lindex $device 1]] um has an alpha of $alpha"
    }
    set span [expr {2.0 * $overdrive / $alpha}]
    list [expr {[::epocharc::fit::current $law $vdd $kelvin] / $span ** 2}] [expr {$vdd - $span}]
}

proc ::epocharc::scale::path_drive {devices type fits celsius} {
    set kelvin [kelvin $celsius]
    series $devices $type $fits [list ::epocharc::scale::fitted_device $celsius $kelvin]
}

proc ::epocharc::scale::square_drive {devices type fits vdd celsius} {
    set vdd [positive $vdd "VDD"]
    set kelvin [kelvin $celsius]
    series $devices $type $fits [list ::epocharc::scale::matched_device $vdd $celsius $kelvin]
}

# K and V_T of a conducting path by one of the two drives: fitted, the
# fitted law's own K and V_T, which the calibrated form takes as its
# stage term; or matched, the square law above, for the form from the fits
# alone
proc ::epocharc::scale::drive {name devices type fits vdd celsius} {
    switch -- $name {
        fitted {
            set path [path_drive $devices $type $fits $celsius]
            if {[dict get $path vt] < 0} {
                ::epocharc::fail SCALE "the fitted threshold is a magnitude, not [dict get $path vt] V"
            }
            return $path
        }
        matched {return [square_drive $devices $type $fits $vdd $celsius]}
    }
    ::epocharc::fail SCALE "a drive is fitted or matched, not '$name'"
}

# step-input delay for C_L = 1. Eq. (3) with V_TP = -vt is Eq. (2) with
# V_TN = vt, so the edge only names the equation.
proc ::epocharc::scale::step_delay {edge k vt vdd} {
    conducting_type $edge
    set k [positive $k "the drive K"]
    set vt [number $vt "the threshold"]
    set vdd [positive $vdd "VDD"]
    if {$vdd <= $vt} {
        ::epocharc::fail SCALE "VDD of $vdd V does not exceed the threshold of $vt V"
    }

    set argument [expr {(1.5 * $vdd - 2.0 * $vt) / (0.5 * $vdd)}]
    if {$argument <= 0} {
        ::epocharc::fail SCALE "the step delay has no logarithm at a threshold of $vt V and VDD of $vdd V"
    }
    set overdrive [expr {$vdd - $vt}]
    set delay [expr {2.0 * $vt / ($k * $overdrive ** 2) + log($argument) / ($k * $overdrive)}]

    # the log term goes negative as the threshold nears 0.75 VDD
    if {$delay <= 0} {
        ::epocharc::fail SCALE "the step delay is not positive at a threshold of $vt V and VDD of $vdd V"
    }
    return $delay
}

proc ::epocharc::scale::stage_factor {devices edge fits vdd celsius {drive_name fitted}} {
    variable reference
    set type [conducting_type $edge]
    set drive [drive $drive_name $devices $type $fits $vdd $celsius]
    set base [drive $drive_name $devices $type $fits $vdd $reference]
    set delay [step_delay $edge [dict get $drive k] [dict get $drive vt] $vdd]
    set base_delay [step_delay $edge [dict get $base k] [dict get $base vt] $vdd]
    return [expr {$delay / $base_delay}]
}

# loop nodes against a keeper

# I_total2 of Eq. (A4) once the node has swung by swing volts, driver and
# keeper both in the linear region
proc ::epocharc::scale::keeper_current {k vt keeper_k keeper_vt vdd swing} {
    expr {0.5 * $k * (($vdd - $vt) ** 2 - ($swing - $vt) ** 2)
        - 0.5 * $keeper_k * (($vdd - $keeper_vt) ** 2 - ($vdd - $swing - $keeper_vt) ** 2)}
}

# T1 + T2 of Eq. (A6) for C_L = 1, with T1 from Eq. (A3) and T2 the
# integral of 1 / I_total2 by Simpson's rule
proc ::epocharc::scale::keeper_delay {driver keeper driver_type keeper_type fits vdd celsius {drive_name fitted}} {
    variable intervals
    set drive [drive $drive_name $driver $driver_type $fits $vdd $celsius]
    set k [dict get $drive k]
    set vt [dict get $drive vt]

    # an empty keeper list is no keeper
    if {[llength $keeper]} {
        set hold [drive $drive_name $keeper $keeper_type $fits $vdd $celsius]
        set keeper_k [dict get $hold k]
        set keeper_vt [dict get $hold vt]
    } else {
        set keeper_k 0.0
        set keeper_vt 0.0
    }
    # a matched square law's threshold may lie below zero, a fitted one not
    foreach {value what} [list $vt "the driver's threshold" $keeper_vt "the keeper's threshold"] {
        if {$value >= $vdd || ($drive_name eq "fitted" && $value < 0)} {
            ::epocharc::fail SCALE "$what of [format %.4g $value] V at $celsius C lies outside 0 to VDD"
        }
    }

    # first step
    set saturated [expr {$k * ($vdd - $vt) ** 2 - $keeper_k * ($vdd - $keeper_vt) ** 2}]
    if {$saturated <= 0} {
        ::epocharc::fail SCALE "the keeper outdrives the driver's saturation current at $celsius C, so the node is never written"
    }
    set first [expr {2.0 * $vt / $saturated}]

    # The current is a parabola in the swing, so its least value on the
    # way lies at an end or at the vertex.
    set start $vt
    set end [expr {0.5 * $vdd}]
    set checked [list $start $end]
    if {$k != $keeper_k} {
        set vertex [expr {($k * $vt - $keeper_k * ($vdd - $keeper_vt)) / ($k - $keeper_k)}]
        if {$vertex > min($start, $end) && $vertex < max($start, $end)} {
            lappend checked $vertex
        }
    }
    foreach swing $checked {
        if {[keeper_current $k $vt $keeper_k $keeper_vt $vdd $swing] <= 0} {
            ::epocharc::fail SCALE "I_total is not positive at a swing of [format %.4g $swing] V\
                at $celsius C, so the node is never written"
        }
    }

    # A driver threshold above VDD / 2 runs the second step backwards to a
    # negative time, as the log term of Eq. (2) turns negative there.
    set step [expr {($end - $start) / $intervals}]
    set total 0.0
    for {set i 0} {$i <= $intervals} {incr i} {
        set weight [expr {$i == 0 || $i == $intervals ? 1.0 : ($i % 2 ? 4.0 : 2.0)}]
        set swing [expr {$start + $i * $step}]
        set total [expr {$total + $weight / [keeper_current $k $vt $keeper_k $keeper_vt $vdd $swing]}]
    }
    set second [expr {$total * $step / 3.0}]

    set delay [expr {$first + $second}]
    if {$delay <= 0} {
        ::epocharc::fail SCALE "the keeper stage delay is not positive at $celsius C"
    }
    return $delay
}

# A node written high pits the driver's pull-up against the keeper's
# pull-down, and a node written low the reverse.
proc ::epocharc::scale::keeper_factor {driver keeper edge fits vdd celsius {drive_name fitted}} {
    variable reference
    set driver_type [conducting_type $edge]
    set keeper_type [expr {$driver_type eq "n" ? "p" : "n"}]
    set vdd [positive $vdd "VDD"]
    if {[catch {llength $keeper}]} {
        ::epocharc::fail SCALE "the keeper is not a list of devices: $keeper"
    }
    set delay [keeper_delay $driver $keeper $driver_type $keeper_type $fits $vdd $celsius $drive_name]
    set base_delay [keeper_delay $driver $keeper $driver_type $keeper_type $fits $vdd $reference $drive_name]
    return [expr {$delay / $base_delay}]
}

# input ramp

proc ::epocharc::scale::chain_current {laws gate kelvin} {
    set resistance 0.0
    foreach law $laws {
        set current [::epocharc::fit::current $law $gate $kelvin]
        if {$current <= 0} {
            return 0.0
        }
        set resistance [expr {$resistance + 1.0 / $current}]
    }
    return [expr {1.0 / $resistance}]
}

# The input voltage at which the pull-down's current meets the pull-up's.
# Where the fitted thresholds add up to more than VDD (at 1.60 V, or with a
# fit gone wrong) both sides are off over a zone of inputs, and the output
# only moves once the side that the input edge turns on conducts. A rising
# input switches at the zone's top, where the pull-down turns on, and a
# falling one at its foot, where the pull-up does. Without an input edge
# such a zone fails.
proc ::epocharc::scale::switching_threshold {pull_down pull_up fits vdd celsius {input_edge ""}} {
    variable halvings
    if {$input_edge ni {"" rise fall}} {
        ::epocharc::fail SCALE "an input edge is rise or fall, not '$input_edge'"
    }
    set vdd [positive $vdd "VDD"]
    set kelvin [kelvin $celsius]
    foreach {devices side} [list $pull_down pull-down $pull_up pull-up] {
        if {[catch {llength $devices} count] || $count == 0} {
            ::epocharc::fail SCALE "the $side has no devices"
        }
    }
    set down_laws [lmap device $pull_down {law $device $fits}]
    set up_laws [lmap device $pull_up {law $device $fits}]

    set low 0.0
    set high $vdd
    if {!([chain_current $down_laws $low $kelvin] < [chain_current $up_laws $vdd $kelvin]
            && [chain_current $down_laws $vdd $kelvin] > [chain_current $up_laws 0.0 $kelvin])} {
        ::epocharc::fail SCALE "the pull-down and pull-up currents do not cross between 0 and $vdd V at $celsius C"
    }
    for {set i 0} {$i < $halvings} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set down [chain_current $down_laws $middle $kelvin]
        set up [chain_current $up_laws [expr {$vdd - $middle}] $kelvin]
        if {$down < $up} {
            set low $middle
        } else {
            set high $middle
        }
    }

    # The upper end always carries at least the pull-up's current, so a
    # pull-down still off there means a zone where both are off, whose foot
    # this is.
    if {[chain_current $down_laws $high $kelvin] > 0} {
        return [expr {0.5 * ($low + $high)}]
    }
    if {$input_edge eq ""} {
        ::epocharc::fail SCALE "the pull-down and pull-up are both off where they meet at $celsius C"
    }
    if {$input_edge eq "fall"} {
        return [expr {0.5 * ($low + $high)}]
    }
    set low $high
    set high $vdd
    for {set i 0} {$i < $halvings} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[chain_current $down_laws $middle $kelvin] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc ::epocharc::scale::ramp_shift {input_edge pull_down pull_up fits vdd slew celsius} {
    variable reference
    variable slew_span
    switch -- $input_edge {
        rise {set sign 1.0}
        fall {set sign -1.0}
        default {
            ::epocharc::fail SCALE "an input edge is rise or fall, not '$input_edge'"
        }
    }
    set vdd [positive $vdd "VDD"]
    set slew [positive $slew "the input slew"]
    set shift [expr {[switching_threshold $pull_down $pull_up $fits $vdd $celsius $input_edge]
        - [switching_threshold $pull_down $pull_up $fits $vdd $reference $input_edge]}]
    return [expr {$sign * $shift / $vdd * $slew / $slew_span}]
}

# predictions

proc ::epocharc::scale::stage_term {stages} {
    if {[catch {llength $stages} count] || $count == 0} {
        ::epocharc::fail SCALE "an entry has no stages"
    }
    set total 0.0
    foreach stage $stages {
        set share [field $stage share "a stage"]
        set factor [field $stage factor "a stage"]
        if {$factor <= 0} {
            ::epocharc::fail SCALE "a stage has a factor of $factor"
        }
        set total [expr {$total + $share * ($factor - 1.0)}]
    }
    return $total
}

# R and the factors come already evaluated at the temperature, which is
# only checked here
proc ::epocharc::scale::fits_only {entry celsius} {
    kelvin $celsius
    set delay [field $entry delay "the entry"]
    set ramp [field $entry ramp "the entry"]
    if {[catch {dict get $entry stages} stages]} {
        ::epocharc::fail SCALE "the entry has no stages: $entry"
    }
    return [expr {$delay + $ramp + [stage_term $stages]}]
}

proc ::epocharc::scale::calibrate {d25 calibration} {
    variable singular
    variable min_angle
    set d25 [number $d25 "the 25 C value"]
    if {[catch {llength $calibration} count] || $count != 2} {
        ::epocharc::fail SCALE "a calibration needs one item at each of two temperatures: $calibration"
    }
    set targets {}
    set ramps {}
    set stages {}
    foreach item $calibration {
        if {[catch {llength $item} size] || $size != 3} {
            ::epocharc::fail SCALE "a calibration item is not a value, a ramp term and a stage term: $item"
        }
        lassign $item value ramp stage
        lappend targets [expr {[number $value "a calibration value"] - $d25}]
        lappend ramps [number $ramp "a calibration ramp term"]
        lappend stages [number $stage "a calibration stage term"]
    }
    lassign $targets first_target second_target
    lassign $ramps first_ramp second_ramp
    lassign $stages first_stage second_stage

    set determinant [expr {$first_ramp * $second_stage - $second_ramp * $first_stage}]
    set lengths [expr {hypot($first_ramp, $second_ramp) * hypot($first_stage, $second_stage)}]
    if {$lengths == 0} {
        ::epocharc::fail SCALE "the ramp or the stage term is zero at both calibration temperatures"
    }
    set angle [expr {atan2(abs($determinant), $first_ramp * $first_stage + $second_ramp * $second_stage) * 180.0 / acos(-1.0)}]

    # Terms closer than min_angle to parallel leave one combination of the
    # weights unset by two temperatures, and an exact solve then takes
    # weights of thousands that swing the extrapolation. The weights are
    # instead fitted along the terms' common direction only, as the
    # pseudo-inverse with the small singular value dropped.
    if {min($angle, 180.0 - $angle) < $min_angle || abs($determinant) < $singular * $lengths} {
        set ramp_length [expr {hypot($first_ramp, $second_ramp)}]
        set stage_length [expr {hypot($first_stage, $second_stage)}]
        if {$ramp_length == 0 || $stage_length == 0} {
            ::epocharc::fail SCALE "the ramp or the stage term is zero at both calibration temperatures"
        }
        set cosine [expr {($first_ramp * $first_stage + $second_ramp * $second_stage) / $lengths}]
        set sign [expr {$cosine < 0 ? -1.0 : 1.0}]
        set sigma [expr {sqrt(1.0 + abs($cosine))}]
        set first_u [expr {($first_ramp / $ramp_length + $sign * $first_stage / $stage_length) / sqrt(2.0) / $sigma}]
        set second_u [expr {($second_ramp / $ramp_length + $sign * $second_stage / $stage_length) / sqrt(2.0) / $sigma}]
        set along [expr {($first_u * $first_target + $second_u * $second_target) / $sigma / sqrt(2.0)}]
        return [dict create a [expr {$along / $ramp_length}] b [expr {$sign * $along / $stage_length}] \
            angle $angle truncated 1]
    }
    set a [expr {($first_target * $second_stage - $second_target * $first_stage) / $determinant}]
    set b [expr {($first_ramp * $second_target - $second_ramp * $first_target) / $determinant}]
    return [dict create a $a b $b angle $angle truncated 0]
}

proc ::epocharc::scale::calibrated {d25 weights ramp_term stage_term} {
    set d25 [number $d25 "the 25 C value"]
    set a [field $weights a "the weight dict"]
    set b [field $weights b "the weight dict"]
    set ramp_term [number $ramp_term "the ramp term"]
    set stage_term [number $stage_term "the stage term"]
    return [expr {$d25 + $a * $ramp_term + $b * $stage_term}]
}

# a slew scales by the last stage's factor over its whole 25 C value
proc ::epocharc::scale::slew_stage_term {s25 f_last} {
    set s25 [number $s25 "the 25 C slew"]
    set f_last [positive $f_last "the last stage's factor"]
    return [expr {$s25 * ($f_last - 1.0)}]
}

proc ::epocharc::scale::is_direct {delay slew} {
    variable direct_share
    variable slew_span
    set delay [number $delay "the 25 C delay"]
    set slew [positive $slew "the input slew"]
    return [expr {$delay < $direct_share * ($slew / $slew_span)}]
}
