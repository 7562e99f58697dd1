namespace eval ::epocharc::devices {
    # the fitted range of each temperature starts this far above its
    # first threshold estimate
    variable range_offset 0.2

    # prediction judged from this gate voltage to the supply, at full drain
    variable judged_from 1.2
    variable bound 0.05

    variable sensitivity_temperatures {-40 125}

    # flavours the specification names, swept even where no cell uses them
    variable named {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}

    # the paper's stated ranges and Table 1 sensitivities, for comparison
    variable paper_km {-2.0 -1.2}
    variable paper_alpha_t {-3.0 -0.5}
    variable paper_sensitivity {n {0.16 0.31} p {0.07 0.21}}

    # fits of the last fit_devices run, by model and width
    variable fits [dict create]
}

proc ::epocharc::devices::short_name {model} {
    return [regsub {^sky130_fd_pr__} $model ""]
}

proc ::epocharc::devices::model_type {model} {
    if {[dict exists $::epocharc::netlist::models $model]} {
        return [dict get $::epocharc::netlist::models $model]
    }
    ::epocharc::fail DEVICES "no device type is known for $model"
}

proc ::epocharc::devices::width_text {width} {
    return [::epocharc::libread::format_number $width]
}

# flavours and widths at the swept length, from the cells' netlists; a
# device of another length is listed apart
proc ::epocharc::devices::inventory {netlists cell_names} {
    variable length
    variable named
    set flavours [dict create]
    set other {}
    foreach cell_name $cell_names {
        set path [file join $netlists $cell_name.spice]
        if {![file readable $path]} {
            ::epocharc::fail DEVICES "fit_devices: no netlist $path"
        }
        set subckt [::epocharc::read_subckt $path $cell_name]
        foreach device [dict get $subckt devices] {
            set model [dict get $device model]
            set width [width_text [dict get $device w]]
            if {abs([dict get $device l] - $length) > 1e-9} {
                lappend other "$cell_name [dict get $device name] $model w=$width l=[dict get $device l]"
                continue
            }
            if {![dict exists $flavours $model]} {
                dict set flavours $model [dict create type [dict get $device type] widths {} cells {}]
            }
            dict with flavours $model {
                if {$width ni $widths} {
                    lappend widths $width
                }
                if {$cell_name ni $cells} {
                    lappend cells $cell_name
                }
            }
        }
    }
    if {![dict size $flavours]} {
        ::epocharc::fail DEVICES "fit_devices: the cells have no device of length $length um"
    }

    # a named flavour no cell uses takes every width of its type
    foreach model $named {
        if {[dict exists $flavours $model]} {
            continue
        }
        set type [model_type $model]
        set widths {}
        dict for {used record} $flavours {
            if {[dict get $record type] eq $type} {
                lappend widths {*}[dict get $record widths]
            }
        }
        if {[llength $widths]} {
            dict set flavours $model [dict create type $type widths [lsort -unique $widths] cells {}]
        }
    }
    dict for {model record} $flavours {
        dict set flavours $model widths [lsort -real -unique [dict get $record widths]]
    }
    return [list [lsort -stride 2 $flavours] $other]
}

# largest error by size, the first of equals, its sign kept
proc ::epocharc::devices::worst {errors} {
    set found ""
    foreach pair $errors {
        lassign $pair gate error
        if {![::epocharc::is_number $error]} {
            ::epocharc::fail DEVICES "the prediction error at $gate V is '$error'"
        }
        if {$found eq "" || abs($error) > abs([lindex $found 1])} {
            set found $pair
        }
    }
    if {$found eq ""} {
        ::epocharc::fail DEVICES "no prediction was judged"
    }
    return $found
}

# prediction errors of the fitted law against the sweep at full drain
proc ::epocharc::devices::prediction {parameters sweep temperature width vdd} {
    variable judged_from
    set kelvin [::epocharc::fit::kelvin $temperature]
    set errors {}
    foreach gate [dict get $sweep gates] measured [dict get $sweep currents $temperature high $width] {
        if {$gate < $judged_from - 1e-9} {
            continue
        }
        lappend errors [list $gate [expr {[::epocharc::fit::current $parameters $gate $kelvin] / $measured - 1.0}]]
    }
    return [worst $errors]
}

proc ::epocharc::devices::sensitivity {sweep width} {
    variable sensitivity_temperatures
    lassign $sensitivity_temperatures low high
    set cold [lindex [dict get $sweep currents $low high $width] end]
    set hot [lindex [dict get $sweep currents $high high $width] end]
    return [expr {($cold - $hot) / $cold}]
}

# fit, prediction and sensitivity of one width
proc ::epocharc::devices::analyse {sweep width vdd fitted judged extrapolated} {
    variable range_offset
    variable linear_drain
    set gates [dict get $sweep gates]
    set estimates [dict create]
    set points {}
    set ranges [dict create]
    foreach temperature $fitted {
        set kelvin [::epocharc::fit::kelvin $temperature]
        set estimate [threshold_estimate $gates [dict get $sweep currents $temperature low $width] $linear_drain]
        dict set estimates $kelvin $estimate
        set from [expr {$estimate + $range_offset}]
        dict set ranges $temperature [list $estimate $from]
        foreach gate $gates current [dict get $sweep currents $temperature high $width] {
            if {$gate >= $from - 1e-9 && $gate <= $vdd + 1e-9} {
                lappend points [list $gate $kelvin $current]
            }
        }
    }
    set result [::epocharc::fit::joint $points $estimates]
    set parameters [dict get $result parameters]

    set predictions [dict create]
    foreach temperature [concat $judged $extrapolated] {
        lassign [prediction $parameters $sweep $temperature $width $vdd] gate error
        dict set predictions $temperature [dict create gate $gate error $error]
    }
    return [dict merge $result [dict create width $width ranges $ranges predictions $predictions \
        sensitivity [sensitivity $sweep $width]]]
}

# One flavour in a worker: the sweep, then each width's fit.
proc ::epocharc::devices::flavour_job {spec} {
    dict with spec {}
    if {![info exists template]} {
        set template device_sweep
    }
    lassign [run_sweep [pwd] $template $model $type $widths $vdd $temperatures $models $section] data log cached
    set sweep [read_sweep $data $log $temperatures $widths $vdd $type]
    if {!$cached} {
        set text "[::epocharc::read_text $data]\n@@LOG@@\n$log"
        ::epocharc::cache::store [::epocharc::cache::key [dict create \
            deck [::epocharc::cache::deck_digest [file join [pwd] sweep.sp]] \
            simulator [::epocharc::spice::version] flags $::epocharc::devices::flags]] $text
    }
    set results [dict create]
    foreach width $widths {
        if {[catch {analyse $sweep $width $vdd $fitted $judged $extrapolated} result options]} {
            return -options $options "[short_name $model] at $width um ($data): $result"
        }
        dict set results $width $result
    }
    return [dict create model $model type $type data $data cached $cached widths $results]
}

# fits of one run as JSON, parameters in SI units with alpha_T in V/K
proc ::epocharc::devices::json_text {run} {
    set flavours {}
    dict for {model flavour} [dict get $run flavours] {
        set widths {}
        dict for {width result} [dict get $flavour widths] {
            set predictions {}
            dict for {temperature prediction} [dict get $result predictions] {
                lappend predictions $temperature [::json::write object \
                    gate [dict get $prediction gate] error [dict get $prediction error]]
            }
            set ranges {}
            dict for {temperature range} [dict get $result ranges] {
                lassign $range estimate from
                lappend ranges $temperature [::json::write object threshold_estimate $estimate from $from]
            }
            lappend widths [::json::write object \
                width $width \
                parameters [::epocharc::json_value [dict get $result parameters] {dict number}] \
                errors [::epocharc::json_value [dict get $result errors] {dict number}] \
                covariance [::epocharc::json_value [dict get $result covariance] {list {list number}}] \
                rms [dict get $result rms] worst_residual [dict get $result worst_residual] \
                points [dict get $result points] iterations [dict get $result iterations] \
                ranges [::json::write object {*}$ranges] \
                predictions [::json::write object {*}$predictions] \
                sensitivity [dict get $result sensitivity]]
        }
        lappend flavours [::json::write object model [::json::write string $model] \
            type [::json::write string [dict get $flavour type]] \
            cells [::epocharc::json_value [dict get $flavour cells] {list string}] \
            sweep [::json::write string [dict get $flavour data]] \
            widths [::json::write array {*}$widths]]
    }
    return [::json::write object \
        kit [::json::write string [dict get $run kit]] \
        vdd [dict get $run vdd] length $::epocharc::devices::length t0 $::epocharc::fit::t0 \
        order [::epocharc::json_value $::epocharc::fit::names {list string}] \
        sweep [::epocharc::json_value [dict get $run temperatures] {list number}] \
        fit [::epocharc::json_value [dict get $run fitted] {list number}] \
        judge [::epocharc::json_value [dict get $run judged] {list number}] \
        extrapolate [::epocharc::json_value [dict get $run extrapolated] {list number}] \
        bound $::epocharc::devices::bound \
        flavours [::json::write array {*}$flavours] \
        not_swept [::epocharc::json_value [dict get $run other] {list string}]]
}

# a, b and c
proc ::epocharc::devices::spoken {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc ::epocharc::devices::percent {value} {
    return [format %+.1f%% [expr {100.0 * $value}]]
}

# value and standard error at the digits of the error
proc ::epocharc::devices::with_error {value error {scale 1.0}} {
    set value [expr {$value * $scale}]
    set error [expr {$error * $scale}]
    set digits [expr {$error > 0 ? max(0, min(6, 1 - int(floor(log10($error))))) : 4}]
    return [format "%.${digits}f +- %.${digits}f" $value $error]
}

proc ::epocharc::devices::misses {run} {
    variable bound
    set misses {}
    dict for {model flavour} [dict get $run flavours] {
        dict for {width result} [dict get $flavour widths] {
            set missed {}
            foreach temperature [dict get $run judged] {
                set error [dict get $result predictions $temperature error]
                if {abs($error) > $bound} {
                    lappend missed "[percent $error] at $temperature C"
                }
            }
            if {[llength $missed]} {
                lappend misses [list "[short_name $model]/$width" \
                    "the fitted law misses the sweep by [spoken $missed], bound [format %g [expr {100 * $bound}]]%"]
            }
        }
    }
    return $misses
}

proc ::epocharc::devices::report_lines {run flow} {
    variable bound
    variable judged_from
    variable range_offset
    variable paper_km
    variable paper_alpha_t
    variable paper_sensitivity
    variable sensitivity_temperatures
    variable length
    set vdd [::epocharc::libread::format_number [dict get $run vdd]]
    set judged [dict get $run judged]
    set extrapolated [dict get $run extrapolated]
    lassign $sensitivity_temperatures cold hot
    set lines [list \
        "# device fits made by $flow from the committed netlists of [llength [dict get $run cells]] cells" \
        "# law: I = K0 (T/T0)^km (Vgs - V_T0 - alpha_T (T - T0))^alpha, T0 = $::epocharc::fit::t0 K, one least-squares fit of ln I" \
        "#   for each flavour and width at L = $length um and Vds = $vdd V over [spoken [dict get $run fitted]] C," \
        "#   from $range_offset V above a first threshold estimate to $vdd V; errors are standard errors of the fit" \
        "# prediction: worst error of the law against the sweep from $judged_from V to $vdd V at Vds = $vdd V," \
        "#   bound [format %g [expr {100 * $bound}]]% at [spoken $judged] C; [spoken $extrapolated] C (marked *) is extrapolation and bounds nothing" \
        "# sensitivity: (I at $cold C - I at $hot C) / I at $cold C at Vgs = Vds = $vdd V, from the sweep" \
        "# the paper's stated ranges (km [join $paper_km { to }], alpha_T [join $paper_alpha_t { to }] mV/C) and its Table 1" \
        "#   sensitivities (NMOS [join [lmap v [dict get $paper_sensitivity n] {expr {round(100 * $v)}}] { to }]%, PMOS\
            [join [lmap v [dict get $paper_sensitivity p] {expr {round(100 * $v)}}] { to }]%) are a comparison and bound nothing"]
    set header [format "  %-5s %-16s %-17s %-19s %-17s %-17s %-5s" \
        "W um" "K0 uA/V^alpha" km "V_T0 V" "alpha_T mV/C" alpha rms]
    foreach temperature [concat $judged $extrapolated] {
        append header [format " %7s" "$temperature C[expr {$temperature in $extrapolated ? {*} : {}}]"]
    }
    append header "  sensitivity"

    set outside [dict create]
    set negative [dict create]
    dict for {model flavour} [dict get $run flavours] {
        set type [dict get $flavour type]
        set used [expr {[llength [dict get $flavour cells]] ? "used by [llength [dict get $flavour cells]] cells" \
            : "used by no cell, swept at the widths of its type"}]
        lappend lines "" "[short_name $model] ($type-channel, $used)" $header
        dict for {width result} [dict get $flavour widths] {
            set parameters [dict get $result parameters]
            set errors [dict get $result errors]
            set line [format "  %-5s %-16s %-17s %-19s %-17s %-17s %-5s" $width \
                [with_error [dict get $parameters k0] [dict get $errors k0] 1e6] \
                [with_error [dict get $parameters km] [dict get $errors km]] \
                [with_error [dict get $parameters vt0] [dict get $errors vt0]] \
                [with_error [dict get $parameters alpha_t] [dict get $errors alpha_t] 1e3] \
                [with_error [dict get $parameters alpha] [dict get $errors alpha]] \
                [format %.1f%% [expr {100.0 * [dict get $result rms]}]]]
            foreach temperature [concat $judged $extrapolated] {
                set error [dict get $result predictions $temperature error]
                set mark [expr {$temperature in $judged && abs($error) > $bound ? "!" : " "}]
                append line [format " %7s" "[percent $error]$mark"]
            }
            set sensitivity [dict get $result sensitivity]
            append line [format "  %+.3f" $sensitivity]
            dict lappend negative $model [expr {$sensitivity < 0}]
            lappend lines $line

            set km [dict get $parameters km]
            if {$km < [lindex $paper_km 0] || $km > [lindex $paper_km 1]} {
                dict lappend outside "$model\tkm" $width
            }
            set alpha_t [expr {1e3 * [dict get $parameters alpha_t]}]
            if {$alpha_t < [lindex $paper_alpha_t 0] || $alpha_t > [lindex $paper_alpha_t 1]} {
                dict lappend outside "$model\talpha_T" $width
            }
            lassign [dict get $paper_sensitivity $type] low high
            if {$sensitivity < $low || $sensitivity > $high} {
                dict lappend outside "$model\tsensitivity" $width
            }
        }
    }

    lappend lines "" "outside the paper's ranges (a comparison, not a miss):"
    if {![dict size $outside]} {
        lappend lines "  none"
    }
    dict for {what widths} $outside {
        lassign [split $what \t] model quantity
        set range [dict get [dict create km "the paper's range of [join $paper_km { to }]" \
            alpha_T "the paper's range of [join $paper_alpha_t { to }] mV/C" \
            sensitivity "the range of the paper's Table 1"] $quantity]
        set count [dict size [dict get $run flavours $model widths]]
        set where [expr {[llength $widths] == $count ? "at every width" : "at [spoken $widths] um"}]
        set line "  [short_name $model]: $quantity lies outside $range $where"
        if {$quantity eq "sensitivity" && [lsearch -exact [dict get $negative $model] 0] < 0} {
            append line ", because it is negative: the current rises from [lindex $sensitivity_temperatures 0] to\
                [lindex $sensitivity_temperatures 1] C"
        }
        lappend lines $line
    }
    if {[llength [dict get $run other]]} {
        lappend lines "" "not swept, of another length than $length um:"
        foreach device [dict get $run other] {
            lappend lines "  $device"
        }
    }

    set total 0
    dict for {model flavour} [dict get $run flavours] {
        incr total [dict size [dict get $flavour widths]]
    }
    set misses [misses $run]
    lappend lines ""
    if {[llength $misses]} {
        foreach miss $misses {
            lappend lines "miss [lindex $miss 0]: [lindex $miss 1]"
        }
    }
    lappend lines "fits: [expr {$total - [llength $misses]}] of $total flavour and width pairs within\
        [format %g [expr {100 * $bound}]]% at [spoken $judged] C"
    return $lines
}

::epocharc::define_cmd_args "fit_devices" {-cells cells [-fit temperatures] [-judge temperatures]\
    [-extrapolate temperatures] [-netlists folder] [-jobs count] [-json path] [-report path] [-misses path]}

proc ::epocharc::fit_devices {args} {
    parse_key_args "fit_devices" args keys {-cells -fit -judge -extrapolate -netlists -jobs -json -report -misses} flags {}
    check_argc "fit_devices" $args 0
    if {![info exists keys(-cells)] || ![llength $keys(-cells)]} {
        cmd_usage_error "fit_devices" "-cells is required"
    }
    set kit [require_kit "fit_devices"]
    set fitted [expr {[info exists keys(-fit)] ? $keys(-fit) : {-40 25 85}}]
    set judged [expr {[info exists keys(-judge)] ? $keys(-judge) : {0 50 125}}]
    set extrapolated [expr {[info exists keys(-extrapolate)] ? $keys(-extrapolate) : {150}}]
    set temperatures [::epocharc::devices::sweep_temperatures]
    foreach {option values} [list -fit $fitted -judge $judged -extrapolate $extrapolated \
            sensitivity $::epocharc::devices::sensitivity_temperatures] {
        foreach value $values {
            if {![string is integer -strict $value] || $value ni $temperatures} {
                cmd_usage_error "fit_devices" "$option temperature '$value' is not on the sweep's\
                    [lindex $temperatures 0] to [lindex $temperatures end] C grid"
            }
        }
    }
    if {[llength $fitted] < $::epocharc::fit::min_temperatures} {
        cmd_usage_error "fit_devices" "-fit needs $::epocharc::fit::min_temperatures temperatures"
    }
    set jobs [::epocharc::pool::cores]
    if {[info exists keys(-jobs)]} {
        if {![string is integer -strict $keys(-jobs)] || $keys(-jobs) < 1} {
            cmd_usage_error "fit_devices" "-jobs must be a positive integer"
        }
        set jobs $keys(-jobs)
    }
    if {[auto_execok ngspice] eq ""} {
        fail TOOL "fit_devices: ngspice is not on PATH"
    }
    set netlists [expr {[info exists keys(-netlists)] ? [file normalize $keys(-netlists)] : [home_path netlists]}]
    set json_path [expr {[info exists keys(-json)] ? $keys(-json) : [build_path devices fits.json]}]
    lassign [::epocharc::devices::inventory $netlists $keys(-cells)] flavours other

    # one model wrapper for every flavour
    set wanted {}
    dict for {model record} $flavours {
        lappend wanted $model [list [dict get $record type] [lindex [dict get $record widths] 0] \
            $::epocharc::devices::length]
    }
    set models [::epocharc::models::wrapper $kit $wanted]

    set work [build_path work devices]
    set jobs_list {}
    dict for {model record} $flavours {
        set spec [dict create model $model type [dict get $record type] widths [dict get $record widths] \
            vdd [dict get $kit vdd] temperatures $temperatures models $models section [dict get $kit model_section] \
            fitted $fitted judged $judged extrapolated $extrapolated]
        lappend jobs_list [dict create id $model folder [file join $work $model] \
            command [list ::epocharc::devices::flavour_job $spec]]
    }
    set results [::epocharc::pool::run $jobs_list -jobs $jobs]

    set run [dict create kit [dict get $kit pdk] vdd [dict get $kit vdd] cells $keys(-cells) other $other \
        temperatures $temperatures fitted $fitted judged $judged extrapolated $extrapolated flavours {}]
    dict for {model record} $flavours {
        set result [dict get $results $model]
        dict set run flavours $model [dict create type [dict get $record type] cells [dict get $record cells] \
            data [dict get $result data] widths [dict get $result widths]]
        dict for {width fit} [dict get $result widths] {
            dict set ::epocharc::devices::fits $model $width $fit
        }
    }
    write_text $json_path "[::epocharc::devices::json_text $run]\n"
    set flow [flow_name]
    if {[info exists ::argv0] && [file dirname [file normalize $::argv0]] eq [home_path flows]} {
        set flow flows/$flow
    }
    set lines [::epocharc::devices::report_lines $run $flow]
    if {[info exists keys(-report)]} {
        write_text $keys(-report) "[join $lines \n]\n"
    }
    set misses [::epocharc::devices::misses $run]
    if {[info exists keys(-misses)]} {
        ::epocharc::report::write fit_devices $keys(-misses) \
            [lmap miss $misses {join [list epocharc:fits:[lindex $miss 0] [lindex $miss 1]] "  "}] \
            "flavours and widths whose fitted law misses the sweep"
    }
    note "fit_devices: [lindex $lines end] (json $json_path)"
    dict set run lines $lines
    dict set run misses $misses
    return $run
}
