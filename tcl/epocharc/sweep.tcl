namespace eval ::epocharc::devices {
    # sweep, in C and volts
    variable first -40
    variable last 150
    variable spacing 5
    variable gate_step 0.01
    variable linear_drain 0.05
    variable length 0.15

    # a width whose current at full gate and drain stays below this (A)
    # carries none
    variable no_current 1e-9

    variable flags {-n -b -D ngbehavior=hsa -D ng_nomodcheck}
}

proc ::epocharc::devices::sweep_temperatures {} {
    variable first
    variable last
    variable spacing
    set result {}
    for {set temperature $first} {$temperature <= $last} {incr temperature $spacing} {
        lappend result $temperature
    }
    return $result
}

proc ::epocharc::devices::deck_text {template model type widths vdd temperatures models section} {
    variable gate_step
    variable linear_drain
    variable length
    set sign [expr {$type eq "p" ? -1.0 : 1.0}]
    set devices {}
    set currents {}
    set index 0
    foreach width $widths {
        incr index
        lappend devices "vi$index d d$index 0" "x$index d$index g 0 0 $model w=$width l=$length"
        lappend currents "i(vi$index)"
    }
    set high [::epocharc::libread::format_number [expr {$sign * $vdd}]]
    set low [::epocharc::libread::format_number [expr {$sign * $linear_drain}]]
    return [::epocharc::deck::fill $template [list \
        TITLE "[short_name $model] at [join $widths {, }] um" \
        MODELS $models SECTION $section DEVICES [join $devices \n] \
        VGS_STOP $high VGS_STEP [::epocharc::libread::format_number [expr {$sign * $gate_step}]] \
        VDS_LOW $low VDS_HIGH $high VDS_STEP [::epocharc::libread::format_number [expr {$high - $low}]] \
        TEMPERATURES [join $temperatures] DATA sweep.data CURRENTS [join $currents]]]
}

# The log must show one analysis at each requested temperature, in order,
# and each data block must carry the same temperature in its v(t) column.
proc ::epocharc::devices::read_sweep {path log_text temperatures widths vdd type} {
    variable gate_step
    variable linear_drain
    variable no_current
    if {![file readable $path]} {
        ::epocharc::fail DEVICES "$path: the sweep wrote no data"
    }
    set logged [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $log_text]
    set ran [lmap {line value} $logged {set value}]
    foreach temperature $temperatures value $ran {
        if {$temperature eq ""} {
            ::epocharc::fail DEVICES "$path: ngspice ran [llength $ran] analyses for [llength $temperatures] temperatures"
        }
        if {$value eq ""} {
            ::epocharc::fail DEVICES "$path: ngspice ran no analysis at $temperature C\
                ([llength $ran] of [llength $temperatures] temperatures)"
        }
        if {![::epocharc::is_number $value] || abs($value - $temperature) > 1e-6} {
            ::epocharc::fail DEVICES "$path: the sweep asked for $temperature C and ngspice ran at $value C"
        }
    }

    set sign [expr {$type eq "p" ? -1.0 : 1.0}]
    set count [expr {int(round($vdd / $gate_step)) + 1}]
    set columns [expr {3 + [llength $widths]}]
    set blocks {}
    set block {}
    set number 0
    foreach line [split [::epocharc::read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[lindex $words 0] eq "v-sweep"} {
            if {[llength $block]} {
                lappend blocks $block
            }
            set block {}
            continue
        }
        if {[llength $words] != $columns} {
            ::epocharc::fail DEVICES "$path:$number: [llength $words] columns, not $columns"
        }
        foreach word $words {
            if {![::epocharc::is_number $word]} {
                ::epocharc::fail DEVICES "$path:$number: '$word' is not a number"
            }
        }
        lappend block $words
    }
    if {[llength $block]} {
        lappend blocks $block
    }

    set sweep [dict create gates {} currents [dict create]]
    for {set k 0} {$k < $count} {incr k} {
        dict lappend sweep gates [expr {$k * $gate_step}]
    }
    foreach temperature $temperatures block $blocks {
        if {$temperature eq ""} {
            ::epocharc::fail DEVICES "$path holds [llength $blocks] temperature blocks, not [llength $temperatures]"
        }
        if {$block eq ""} {
            ::epocharc::fail DEVICES "$path has no data at $temperature C"
        }
        if {[llength $block] != 2 * $count} {
            ::epocharc::fail DEVICES "$path has [llength $block] points at $temperature C, not [expr {2 * $count}]"
        }
        foreach drain {low high} rows [list [lrange $block 0 $count-1] [lrange $block $count end]] {
            set expected_drain [expr {$drain eq "low" ? $linear_drain : $vdd}]
            set columns_of_width [lrepeat [llength $widths] {}]
            set k 0
            foreach row $rows {
                lassign $row gate drain_voltage applied
                if {abs($sign * $gate - $k * $gate_step) > 1e-6 || abs($sign * $drain_voltage - $expected_drain) > 1e-6} {
                    ::epocharc::fail DEVICES "$path: the point at $temperature C, row $k of Vds = $expected_drain V,\
                        is at Vgs = $gate V and Vds = $drain_voltage V"
                }
                if {abs($applied - $temperature) > 1e-6} {
                    ::epocharc::fail DEVICES "$path: the sweep asked for $temperature C and ngspice ran at\
                        [format %g $applied] C"
                }
                set index 0
                foreach value [lrange $row 3 end] {
                    lset columns_of_width $index end+1 [expr {abs($value)}]
                    incr index
                }
                incr k
            }
            foreach width $widths values $columns_of_width {
                dict set sweep currents $temperature $drain $width $values
            }
        }
    }

    foreach width $widths {
        set largest 0.0
        foreach temperature $temperatures {
            set largest [expr {max($largest, [lindex [dict get $sweep currents $temperature high $width] end])}]
        }
        if {$largest < $no_current} {
            ::epocharc::fail DEVICES "$path: width $width um carries no current\
                ([format %.3g $largest] A at full gate and drain)"
        }
    }
    return $sweep
}

# first threshold estimate, by the linear extrapolation of the low-drain
# curve at its greatest transconductance
proc ::epocharc::devices::threshold_estimate {gates currents drain} {
    set best ""
    for {set k 1} {$k < [llength $gates] - 1} {incr k} {
        set slope [expr {([lindex $currents $k+1] - [lindex $currents $k-1])
            / ([lindex $gates $k+1] - [lindex $gates $k-1])}]
        if {$best eq "" || $slope > [lindex $best 1]} {
            set best [list $k $slope]
        }
    }
    if {$best eq "" || [lindex $best 1] <= 0} {
        ::epocharc::fail DEVICES "the low-drain curve has no rising transconductance"
    }
    lassign $best k slope
    return [expr {[lindex $gates $k] - [lindex $currents $k] / $slope - $drain / 2.0}]
}

# the sweep of one flavour, from the cache or from ngspice
proc ::epocharc::devices::run_sweep {folder template model type widths vdd temperatures models section} {
    variable flags
    file mkdir $folder
    set deck [file join $folder sweep.sp]
    set data [file join $folder sweep.data]
    set log [file join $folder sweep.log]
    ::epocharc::write_text $deck [deck_text $template $model $type $widths $vdd $temperatures $models $section]
    set key [::epocharc::cache::key [dict create deck [::epocharc::cache::deck_digest $deck] \
        simulator [::epocharc::spice::version] flags $flags]]
    if {[::epocharc::cache::fetch $key text]} {
        set split [string first "\n@@LOG@@\n" $text]
        if {$split < 0} {
            ::epocharc::fail CACHE "$deck: cache entry [::epocharc::cache::entry_path $key] holds no log, remove it and run again"
        }
        ::epocharc::write_text $data [string range $text 0 $split-1]
        ::epocharc::write_text $log [string range $text $split+9 end]
        return [list $data [::epocharc::read_text $log] 1]
    }

    file delete -force $data $log
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env OMP_NUM_THREADS=1 ngspice {*}$flags sweep.sp 2>@1} output]
    } finally {
        cd $here
    }
    ::epocharc::write_text $log $output
    if {$status && ![file exists $data]} {
        ::epocharc::fail DEVICES "$deck did not run: [::epocharc::report::one_line [string range $output end-400 end]]"
    }
    if {[llength [::epocharc::spice::error_lines [split $output \n]]]} {
        ::epocharc::fail DEVICES "$deck: ngspice reported an error, see $log"
    }
    return [list $data $output 0]
}

