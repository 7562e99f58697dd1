namespace eval ::epocharc::criteria {
    variable band 0.10
    variable growth 1.10
    variable crossing 0.5
}

# checks shared by every criterion; a criterion that cannot judge is an
# error, never a verdict
proc ::epocharc::criteria::window {what wave node spec keys} {
    foreach key [concat {vdd from to start end} $keys] {
        if {![dict exists $spec $key]} {
            ::epocharc::fail CRITERION "$what: no $key given"
        }
    }
    foreach key {vdd start end} {
        if {![string is double -strict [dict get $spec $key]]} {
            ::epocharc::fail CRITERION "$what: $key '[dict get $spec $key]' is not a number"
        }
    }
    foreach key {from to} {
        if {[dict get $spec $key] ni {0 1}} {
            ::epocharc::fail CRITERION "$what: $key '[dict get $spec $key]' is not 0 or 1"
        }
    }
    if {![dict exists $wave time] || ![dict exists $wave $node]} {
        ::epocharc::fail CRITERION "$what: the waveform has no node $node"
    }
    set times [dict get $wave time]
    if {[llength $times] < 2 || [llength [dict get $wave $node]] != [llength $times]} {
        ::epocharc::fail CRITERION "$what: node $node has [llength [dict get $wave $node]] points\
            for [llength $times] times"
    }
    set last [lindex $times end]
    if {![string is double -strict $last]} {
        ::epocharc::fail CRITERION "$what: the waveform's last time '$last' is not a number"
    }
    if {$last < [dict get $spec end]} {
        ::epocharc::fail CRITERION [format "%s: the waveform ends at %.4g, before %.4g where the window closes" \
            $what $last [dict get $spec end]]
    }
    if {[dict get $spec start] >= [dict get $spec end]} {
        ::epocharc::fail CRITERION "$what: the window opens at [dict get $spec start], after it closes"
    }
}

proc ::epocharc::criteria::verdict {passed reason {delay ""}} {
    return [dict create pass $passed reason $reason delay $delay]
}

# a microvolt of slack, so that the point where the output enters the
# band (found by interpolation) counts as inside it
proc ::epocharc::criteria::in_band {value level vdd} {
    variable band
    if {$level} {
        return [expr {$value >= (1.0 - $band) * $vdd - 1e-6}]
    }
    return [expr {$value <= $band * $vdd + 1e-6}]
}

# first 50% crossing towards `to`, or none
proc ::epocharc::criteria::first_crossing {wave node spec} {
    variable crossing
    set vdd [dict get $spec vdd]
    set level [expr {$crossing * $vdd}]
    set start [dict get $spec start]
    set end [dict get $spec end]
    set initial [::epocharc::wave::value $wave $node $start]
    lassign [::epocharc::wave::extremes $wave $node $start $end] low high
    if {[dict get $spec to]} {
        if {$initial >= $level || $high < $level} {
            return ""
        }
        return [::epocharc::wave::cross $wave $node $level rise -after $start]
    }
    if {$initial <= $level || $low > $level} {
        return ""
    }
    return [::epocharc::wave::cross $wave $node $level fall -after $start]
}

proc ::epocharc::criteria::delay_check {delay spec} {
    variable growth
    if {![dict exists $spec reference] || [dict get $spec reference] eq ""} {
        return ""
    }
    set reference [dict get $spec reference]
    if {![string is double -strict $reference] || $reference <= 0} {
        ::epocharc::fail CRITERION "undisturbed delay '$reference' is not a positive number"
    }
    if {$delay > $growth * $reference} {
        return [format "delay %.4g ns is %.4f times the undisturbed %.4g ns" \
            [expr {$delay * 1e9}] [expr {$delay / $reference}] [expr {$reference * 1e9}]]
    }
    return ""
}

proc ::epocharc::criteria::rail_name {level} {
    return [expr {$level ? "high" : "low"}]
}

proc ::epocharc::criteria::band_from {wave node spec level from} {
    set vdd [dict get $spec vdd]
    lassign [::epocharc::wave::extremes $wave $node $from [dict get $spec end]] low high
    set worst [expr {$level ? $low : $high}]
    if {![in_band $worst $level $vdd]} {
        return [format "output leaves the %s rail band, reaching %.4g V" [rail_name $level] $worst]
    }
    return ""
}

# setup and recovery: the new value is taken, in time
proc ::epocharc::criteria::capture {wave node spec} {
    window capture $wave $node $spec {cause}
    set to [dict get $spec to]
    if {$to == [dict get $spec from]} {
        ::epocharc::fail CRITERION "capture: the output must change, but from and to are both $to"
    }
    set crossed [first_crossing $wave $node $spec]
    if {$crossed eq ""} {
        return [verdict 0 "output does not cross 50% towards the [rail_name $to] rail"]
    }
    set delay [expr {$crossed - [dict get $spec cause]}]
    set final [::epocharc::wave::value $wave $node [dict get $spec end]]
    if {![in_band $final $to [dict get $spec vdd]]} {
        return [verdict 0 [format "output ends at %.4g V, outside the %s rail band" $final [rail_name $to]] $delay]
    }
    set slow [delay_check $delay $spec]
    if {$slow ne ""} {
        return [verdict 0 $slow $delay]
    }
    return [verdict 1 "new value taken" $delay]
}

# hold: the value captured before the data change is kept, in time
proc ::epocharc::criteria::keep {wave node spec} {
    window keep $wave $node $spec {cause}
    set vdd [dict get $spec vdd]
    set to [dict get $spec to]
    if {$to == [dict get $spec from]} {
        set moved [band_from $wave $node $spec $to [dict get $spec start]]
        if {$moved ne ""} {
            return [verdict 0 $moved]
        }
        return [verdict 1 "earlier value kept"]
    }
    set crossed [first_crossing $wave $node $spec]
    if {$crossed eq ""} {
        return [verdict 0 "output does not cross 50% towards the [rail_name $to] rail"]
    }
    set delay [expr {$crossed - [dict get $spec cause]}]
    variable band
    set level [expr {$to ? (1.0 - $band) * $vdd : $band * $vdd}]
    lassign [::epocharc::wave::extremes $wave $node $crossed [dict get $spec end]] low high
    if {($to && $high < $level) || (!$to && $low > $level)} {
        return [verdict 0 "output never reaches the [rail_name $to] rail band" $delay]
    }
    set arrived [::epocharc::wave::cross $wave $node $level [expr {$to ? "rise" : "fall"}] -after $crossed]
    set moved [band_from $wave $node $spec $to $arrived]
    if {$moved ne ""} {
        return [verdict 0 $moved $delay]
    }
    set slow [delay_check $delay $spec]
    if {$slow ne ""} {
        return [verdict 0 $slow $delay]
    }
    return [verdict 1 "earlier value kept" $delay]
}

# removal: the cleared or preset rail holds through the clock edge
proc ::epocharc::criteria::stay {wave node spec} {
    window stay $wave $node $spec {}
    set from [dict get $spec from]
    if {$from != [dict get $spec to]} {
        ::epocharc::fail CRITERION "stay: the output must hold, but from is $from and to [dict get $spec to]"
    }
    set moved [band_from $wave $node $spec $from [dict get $spec start]]
    if {$moved ne ""} {
        return [verdict 0 $moved]
    }
    return [verdict 1 "rail held"]
}

# min_pulse_width: the stored value changes as the function says, and
# where the output switches it does so in time
proc ::epocharc::criteria::pulse {wave node spec} {
    window pulse $wave $node $spec {cause}
    set to [dict get $spec to]
    set final [::epocharc::wave::value $wave $node [dict get $spec end]]
    if {![in_band $final $to [dict get $spec vdd]]} {
        return [verdict 0 [format "output ends at %.4g V, outside the %s rail band" $final [rail_name $to]]]
    }
    if {$to == [dict get $spec from]} {
        return [verdict 1 "stored value as expected"]
    }
    set crossed [first_crossing $wave $node $spec]
    if {$crossed eq ""} {
        return [verdict 0 "output does not cross 50% towards the [rail_name $to] rail"]
    }
    set delay [expr {$crossed - [dict get $spec cause]}]
    set slow [delay_check $delay $spec]
    if {$slow ne ""} {
        return [verdict 0 $slow $delay]
    }
    return [verdict 1 "stored value changed" $delay]
}

proc ::epocharc::criteria::for_timing_type {timing_type} {
    switch -glob -- $timing_type {
        setup_* - recovery_* { return capture }
        hold_* { return keep }
        removal_* { return stay }
        min_pulse_width { return pulse }
    }
    ::epocharc::fail CRITERION "no pass criterion for timing type $timing_type"
}
