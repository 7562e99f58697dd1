namespace eval ::epocharc::fit {
    variable t0 298.15
    variable zero_celsius 273.15

    # parameter order of every vector and covariance matrix
    variable names {ln_k0 km vt0 alpha_t alpha}

    # least squares limits, by count
    variable iterations 100
    variable damping_steps 40
    variable tolerance 1e-12

    # fit quality
    variable min_points 20
    variable min_temperatures 2
    variable start_alpha 1.3
}

proc ::epocharc::fit::kelvin {celsius} {
    variable zero_celsius
    return [expr {$celsius + $zero_celsius}]
}

# Gauss elimination with partial pivoting; a singular system fails
proc ::epocharc::fit::solve {matrix vector} {
    set size [llength $vector]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        lappend rows [lmap value [concat [lindex $matrix $i] [list [lindex $vector $i]]] {expr {double($value)}}]
    }
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-14 * $scale} {
            ::epocharc::fail FIT "the normal equations are singular"
        }
        if {$pivot != $column} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $column]
            lset rows $column $swap
        }
        set head [lindex $rows $column]
        set lead [lindex $head $column]
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set row [lindex $rows $i]
            set factor [expr {[lindex $row $column] / $lead}]
            if {$factor == 0.0} {
                continue
            }
            set updated {}
            foreach value $row top $head {
                lappend updated [expr {$value - $factor * $top}]
            }
            lset rows $i $updated
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $rows $i end] / [lindex $rows $i $i]}]
    }
    return $result
}

proc ::epocharc::fit::invert {matrix} {
    set size [llength $matrix]
    set columns {}
    for {set j 0} {$j < $size} {incr j} {
        set unit [lrepeat $size 0.0]
        lset unit $j 1.0
        lappend columns [solve $matrix $unit]
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [lmap column $columns {lindex $column $i}]
    }
    return $result
}

# the law as a dict of named parameters; K0 in amperes at T0
proc ::epocharc::fit::parameters {vector} {
    lassign $vector ln_k0 km vt0 alpha_t alpha
    return [dict create k0 [expr {exp($ln_k0)}] km $km vt0 $vt0 alpha_t $alpha_t alpha $alpha]
}

proc ::epocharc::fit::threshold {parameters kelvin} {
    variable t0
    return [expr {[dict get $parameters vt0] + [dict get $parameters alpha_t] * ($kelvin - $t0)}]
}

# I = K0 (T/T0)^km (Vgs - V_T0 - alpha_T (T - T0))^alpha, magnitudes
proc ::epocharc::fit::current {parameters vgs kelvin} {
    variable t0
    set overdrive [expr {$vgs - [threshold $parameters $kelvin]}]
    if {$overdrive <= 0} {
        return 0.0
    }
    return [expr {[dict get $parameters k0] * pow($kelvin / $t0, [dict get $parameters km])
        * pow($overdrive, [dict get $parameters alpha])}]
}

# KI of the paper's Eq. (13), the temperature derivative of the fitted law
# without K0, taken from the law itself: the printed expression lacks a
# factor 1/T0 in its first term and alpha in its second.
proc ::epocharc::fit::ki {parameters vgs kelvin} {
    variable t0
    set km [dict get $parameters km]
    set alpha [dict get $parameters alpha]
    set overdrive [expr {$vgs - [threshold $parameters $kelvin]}]
    if {$overdrive <= 0} {
        ::epocharc::fail FIT "KI at [format %.4g $vgs] V and [format %.2f $kelvin] K: the law has no overdrive"
    }
    set mobility [expr {pow($kelvin / $t0, $km)}]
    return [expr {$km / $kelvin * $mobility * pow($overdrive, $alpha)
        - $alpha * [dict get $parameters alpha_t] * $mobility * pow($overdrive, $alpha - 1.0)}]
}

# residuals of ln I and the Jacobian of the law, or "" where a point has
# no overdrive
proc ::epocharc::fit::linearise {points vector} {
    variable t0
    lassign $vector ln_k0 km vt0 alpha_t alpha
    set residuals {}
    set jacobian {}
    foreach point $points {
        lassign $point vgs kelvin measured
        set overdrive [expr {$vgs - $vt0 - $alpha_t * ($kelvin - $t0)}]
        if {$overdrive <= 0} {
            return ""
        }
        set log_ratio [expr {log($kelvin / $t0)}]
        set log_overdrive [expr {log($overdrive)}]
        lappend residuals [expr {log($measured) - ($ln_k0 + $km * $log_ratio + $alpha * $log_overdrive)}]
        lappend jacobian [list 1.0 $log_ratio [expr {-$alpha / $overdrive}] \
            [expr {-$alpha * ($kelvin - $t0) / $overdrive}] $log_overdrive]
    }
    return [list $residuals $jacobian]
}

proc ::epocharc::fit::sum_squares {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value * $value}]
    }
    return $total
}

proc ::epocharc::fit::normal_equations {jacobian residuals} {
    set size [llength [lindex $jacobian 0]]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set total 0.0
            foreach line $jacobian {
                set total [expr {$total + [lindex $line $i] * [lindex $line $j]}]
            }
            lappend row $total
        }
        lappend matrix $row
        set total 0.0
        foreach line $jacobian residual $residuals {
            set total [expr {$total + [lindex $line $i] * $residual}]
        }
        lappend vector $total
    }
    return [list $matrix $vector]
}

# Starting point: the threshold estimates give V_T0 and alpha_T by a line
# through them, alpha starts at 1.3, and K0 and km then follow from a
# linear fit of ln I.
proc ::epocharc::fit::start {points estimates} {
    variable t0
    variable start_alpha
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    dict for {kelvin vt} $estimates {
        set x [expr {$kelvin - $t0}]
        incr count
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $vt}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $vt}]
    }
    set spread [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$count < 2 || $spread <= 0} {
        ::epocharc::fail FIT "the threshold estimates need two temperatures"
    }
    set alpha_t [expr {($count * $sum_xy - $sum_x * $sum_y) / $spread}]
    set vt0 [expr {($sum_y - $alpha_t * $sum_x) / $count}]

    set rows {}
    set values {}
    foreach point $points {
        lassign $point vgs kelvin measured
        set overdrive [expr {$vgs - $vt0 - $alpha_t * ($kelvin - $t0)}]
        if {$overdrive <= 0} {
            ::epocharc::fail FIT "a fitted point at [format %.4g $vgs] V lies below the estimated threshold"
        }
        lappend rows [list 1.0 [expr {log($kelvin / $t0)}]]
        lappend values [expr {log($measured) - $start_alpha * log($overdrive)}]
    }
    lassign [normal_equations $rows $values] matrix vector
    lassign [solve $matrix $vector] ln_k0 km
    return [list $ln_k0 $km $vt0 $alpha_t $start_alpha]
}

# One joint fit of the law over every point, each point {vgs kelvin
# current}, by damped Gauss-Newton on ln I. The covariance is the
# residual variance times the inverse normal matrix at the solution.
proc ::epocharc::fit::joint {points estimates} {
    variable iterations
    variable damping_steps
    variable tolerance
    variable min_points
    variable min_temperatures
    variable names

    # quality of the data
    set counts [dict create]
    foreach point $points {
        if {[llength $point] != 3} {
            ::epocharc::fail FIT "a fitted point is not a gate voltage, a temperature and a current: $point"
        }
        lassign $point vgs kelvin measured
        foreach value $point {
            if {![::epocharc::is_number $value]} {
                ::epocharc::fail FIT "a fitted point holds '$value', not a number"
            }
        }
        if {$measured <= 0 || $kelvin <= 0} {
            ::epocharc::fail FIT "a fitted point at [format %.4g $vgs] V and [format %.2f $kelvin] K has no current"
        }
        dict incr counts [format %.6f $kelvin]
    }
    if {[dict size $counts] < $min_temperatures} {
        ::epocharc::fail FIT "the fit has [dict size $counts] temperatures, it needs $min_temperatures"
    }
    dict for {kelvin count} $counts {
        if {$count < $min_points} {
            ::epocharc::fail FIT "the fit has $count points at [format %.2f [expr {$kelvin - $::epocharc::fit::zero_celsius}]] C,\
                it needs $min_points"
        }
    }

    set vector [start $points $estimates]
    lassign [linearise $points $vector] residuals jacobian
    set sum [sum_squares $residuals]
    set damping 1e-3
    set converged 0
    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        lassign [normal_equations $jacobian $residuals] matrix gradient
        set accepted 0
        for {set attempt 0} {$attempt < $damping_steps} {incr attempt} {
            set damped $matrix
            for {set i 0} {$i < [llength $vector]} {incr i} {
                lset damped $i $i [expr {[lindex $matrix $i $i] * (1.0 + $damping)}]
            }
            set step [solve $damped $gradient]
            set trial [lmap value $vector change $step {expr {$value + $change}}]
            set trial_linear [linearise $points $trial]
            if {$trial_linear ne ""} {
                set trial_sum [sum_squares [lindex $trial_linear 0]]
                if {$trial_sum <= $sum} {
                    set accepted 1
                    break
                }
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$accepted} {
            # no step lowers the sum: the minimum is reached
            set converged 1
            break
        }
        set drop [expr {$sum - $trial_sum}]
        set vector $trial
        lassign $trial_linear residuals jacobian
        set previous $sum
        set sum $trial_sum
        set damping [expr {max($damping / 10.0, 1e-12)}]
        if {$drop <= $tolerance * max($previous, 1e-300)} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        ::epocharc::fail FIT "the least squares did not settle in $iterations iterations"
    }

    # standard errors from the covariance
    set count [llength $points]
    set free [expr {$count - [llength $vector]}]
    lassign [normal_equations $jacobian $residuals] matrix
    set variance [expr {$sum / $free}]
    set covariance [lmap row [invert $matrix] {lmap value $row {expr {$value * $variance}}}]
    set errors [dict create]
    foreach name $names row $covariance index {0 1 2 3 4} {
        dict set errors $name [expr {sqrt(max([lindex $row $index], 0.0))}]
    }
    set parameters [parameters $vector]
    dict set errors k0 [expr {[dict get $parameters k0] * [dict get $errors ln_k0]}]
    set worst 0.0
    foreach residual $residuals {
        set worst [expr {max($worst, abs($residual))}]
    }
    return [dict create parameters $parameters errors $errors covariance $covariance \
        rms [expr {sqrt($sum / $count)}] worst_residual $worst points $count \
        iterations [expr {min($iteration, $iterations)}]]
}
