namespace eval ::epocharc::paths {
    variable bound 10.0
    variable count 4
    variable step 5e-12
    variable lead 0.1e-9
    variable side_limit 16
    variable design tests/cases/designs/path_sample.v
    variable synth synth/path_sample.tcl
    variable design_synth synth/paths.tcl
    variable constraints sta/path_sample.sdc
    variable script sta/paths.tcl
}

proc ::epocharc::paths::error_percent {sta spice} {
    if {$spice <= 0} {
        ::epocharc::fail PATHS "ngspice gives a delay of [format %.6g $spice] ns, which cannot be compared"
    }
    return [expr {100.0 * ($sta - $spice) / $spice}]
}

# OpenSTA against ngspice, whole path and stage by stage (ns)
proc ::epocharc::paths::compare {path values} {
    set pins [dict get $path pins]
    set times {}
    for {set position 0} {$position < [llength $pins]} {incr position} {
        if {![dict exists $values pin_$position]} {
            ::epocharc::fail PATHS "no ngspice time for [dict get [lindex $pins $position] pin]"
        }
        lappend times [expr {[dict get $values pin_$position] * 1e9}]
    }
    set sta [expr {[dict get $path arrival] - [dict get [lindex $pins 0] time]}]
    set spice [expr {[lindex $times end] - [lindex $times 0]}]
    set result [dict create sta $sta spice $spice error [error_percent $sta $spice] stages {}]
    set position 0
    foreach stage [stages $path] {
        set delay [expr {[lindex $times $position+1] - [lindex $times $position]}]
        dict set stage spice $delay
        dict set stage error [expr {$delay > 0 ? 100.0 * ([dict get $stage delay] - $delay) / $delay : ""}]
        dict lappend result stages $stage
        incr position 2
    }
    return $result
}

# a finite error, or nothing
proc ::epocharc::paths::size {error} {
    if {![string is double -strict $error] || [catch {expr {abs($error)}} size] || $size == Inf} {
        return ""
    }
    return $size
}

proc ::epocharc::paths::within {error} {
    variable bound
    set size [size $error]
    return [expr {$size ne "" && $size <= $bound}]
}

# index of the result with the largest error, the first of equals; results
# without an error are passed over
proc ::epocharc::paths::worst {results} {
    set found -1
    set largest -1.0
    set index 0
    foreach result $results {
        set size [size [dict get $result error]]
        if {$size ne "" && $size > $largest} {
            set largest $size
            set found $index
        }
        incr index
    }
    return $found
}

# index of the run with the latest ngspice arrival, the first of equals
proc ::epocharc::paths::slowest {runs} {
    set found 0
    set index 0
    foreach run $runs {
        if {[dict get $run spice] > [dict get [lindex $runs $found] spice]} {
            set found $index
        }
        incr index
    }
    return $found
}

proc ::epocharc::paths::side_count {result} {
    set count [expr {[dict exists $result states] ? [dict get $result states] : 1}]
    return [expr {$count == 1 ? "1 side state" : "$count side states"}]
}

proc ::epocharc::paths::report_lines {corner library results} {
    variable bound
    set lines [list "corner $corner, library $library, bound [format %g $bound]% on each whole path"]
    set index 0
    foreach result $results {
        incr index
        set head [format "path %d: %s (%s %s) to %s (%s %s)" $index [dict get $result launch] \
            [dict get $result launch_pin] [dict get $result launch_edge] [dict get $result capture] \
            [dict get $result capture_pin] [dict get $result edge]]
        if {[dict get $result error] eq ""} {
            lappend lines "$head, FAIL: [dict get $result reason]"
            continue
        }
        lappend lines [format "%s, OpenSTA %.4f ns, ngspice %.4f ns (slowest of %s), error %+.2f%%, %s" \
            $head [dict get $result sta] [dict get $result spice] [side_count $result] [dict get $result error] \
            [expr {[dict get $result pass] ? "pass" : "FAIL"}]]
        lappend lines [format "    %-16s %-26s %-14s %9s %9s %8s" instance cell arc "OpenSTA" ngspice error]
        foreach stage [dict get $result stages] {
            set arc "[dict get $stage from] [dict get $stage from_edge] [dict get $stage to]"
            set error [expr {[dict get $stage error] eq "" ? "n/a" : [format %+.2f%% [dict get $stage error]]}]
            lappend lines [format "    %-16s %-26s %-14s %9.4f %9.4f %8s" [dict get $stage instance] \
                [dict get $stage cell] $arc [dict get $stage delay] [dict get $stage spice] $error]
        }
    }
    return $lines
}

# Verdict of one corner. Every path that was asked for counts, so an edge
# with fewer paths in the report than asked for is a miss for each one
# missing.
proc ::epocharc::paths::summary {corner library results found count} {
    variable bound
    set passed [llength [lsearch -all -exact [lmap result $results {dict get $result pass}] 1]]
    set asked [expr {2 * $count}]
    set lines [report_lines $corner $library $results]
    foreach edge {rise fall} {
        if {[dict get $found $edge] < $count} {
            lappend lines "$edge at the capture D: [dict get $found $edge] of $count paths in the OpenSTA report, FAIL"
        }
    }
    set worst [worst $results]
    if {$worst >= 0} {
        set result [lindex $results $worst]
        lappend lines [format "worst path: path %d, %+.2f%%" [expr {$worst + 1}] [dict get $result error]]
    }
    lappend lines "$corner: $passed of $asked paths within [format %g $bound]% of ngspice"
    return [dict create passed $passed asked $asked pass [expr {$passed == $asked}] lines $lines]
}

::epocharc::define_cmd_args "check_paths" {-corner corner -library path [-netlists folder] [-paths count]\
    [-jobs count] [-design file] [-top module] [-constraints file]}

proc ::epocharc::check_paths {args} {
    parse_key_args "check_paths" args keys {-corner -library -netlists -paths -jobs -design -top -constraints} \
        flags {}
    check_argc "check_paths" $args 0
    foreach key {-corner -library} {
        if {![info exists keys($key)]} {
            cmd_usage_error "check_paths" "$key is required"
        }
    }
    set corner $keys(-corner)
    if {[catch {::epocharc::kit::at_corner "check_paths" $corner} kit]} {
        fail PATHS $kit
    }
    set count $::epocharc::paths::count
    if {[info exists keys(-paths)]} {
        if {![string is integer -strict $keys(-paths)] || $keys(-paths) < 1} {
            cmd_usage_error "check_paths" "-paths must be a positive integer"
        }
        set count $keys(-paths)
    }
    set options {}
    if {[info exists keys(-jobs)]} {
        if {![string is integer -strict $keys(-jobs)] || $keys(-jobs) < 1} {
            cmd_usage_error "check_paths" "-jobs must be a positive integer"
        }
        set options [list -jobs $keys(-jobs)]
    }

    # The path design is mapped by its own script, which places its delay
    # buffer, and any other design by the plain one.
    set design [home_path $::epocharc::paths::design]
    if {[info exists keys(-design)]} {
        set design [file normalize $keys(-design)]
    }
    set synth [home_path [expr {$design eq [home_path $::epocharc::paths::design]
        ? $::epocharc::paths::synth : $::epocharc::paths::design_synth}]]
    set top [expr {[info exists keys(-top)] ? $keys(-top) : [file rootname [file tail $design]]}]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} {
        cmd_usage_error "check_paths" "-top \"$top\" is not a module name"
    }
    set constraints [expr {[info exists keys(-constraints)] ? [file normalize $keys(-constraints)]
        : [home_path $::epocharc::paths::constraints]}]
    set netlists [expr {[info exists keys(-netlists)] ? [file normalize $keys(-netlists)] : [home_path netlists]}]
    set library [file normalize $keys(-library)]
    foreach {what path} [list library $library design $design constraints $constraints] {
        if {![file readable $path]} {
            fail PATHS "check_paths: $what $path is missing"
        }
    }
    foreach tool {yosys sta ngspice} {
        if {[auto_execok $tool] eq ""} {
            fail TOOL "check_paths: $tool is not on PATH"
        }
    }
    set folder [build_path paths $corner]
    file delete -force $folder
    file mkdir $folder

    # mapping
    set netlist [file join $folder $top.v]
    if {[catch {exec yosys -q -l [file join $folder yosys.log] -c $synth -- \
            $library $design $netlist $top 2>@1} message]} {
        fail PATHS "check_paths: Yosys could not map $top on $library: [string trim $message]"
    }

    # timing
    set timing [file join $folder sta]
    set status [catch {exec env EPOCHARC_PATHS_LIBERTY=$library EPOCHARC_PATHS_NETLIST=$netlist \
        EPOCHARC_PATHS_TOP=$top EPOCHARC_PATHS_SDC=$constraints EPOCHARC_PATHS_OUT=$timing \
        EPOCHARC_PATHS_COUNT=$count \
        sta -no_init -no_splash -exit [home_path $::epocharc::paths::script] 2>@1} output]
    write_text [file join $folder sta.log] $output
    if {$status} {
        fail PATHS "check_paths: OpenSTA stopped: [string trim $output]"
    }
    foreach name {checks.txt nets.txt} {
        if {![file exists [file join $timing $name]]} {
            fail PATHS "check_paths: OpenSTA wrote no $name"
        }
    }
    set paths [::epocharc::paths::read_checks [read_text [file join $timing checks.txt]]]
    set nets [::epocharc::paths::read_nets [read_text [file join $timing nets.txt]]]
    set found [::epocharc::paths::edge_counts $paths $count]

    # cells on the paths and on their nets
    set names [dict create]
    foreach path $paths {
        foreach pin [dict get $path pins] {
            dict set names [dict get $pin cell] 1
        }
    }
    dict for {net record} $nets {
        foreach pin [dict get $record loads] {
            if {[dict get $pin kind] eq "instance"} {
                dict set names [dict get $pin cell] 1
            }
        }
    }
    set models [dict create]
    set text ""
    foreach name [lsort [dict keys $names]] {
        set source [file join $netlists $name.spice]
        if {![file readable $source]} {
            fail PATHS "check_paths: no extracted netlist $source"
        }
        define_cell -netlist $source $name
        dict set models $name [::epocharc::paths::cell_model $library $name]
        set blocks [::epocharc::deck::subcircuits [read_text $source]]
        append text [join [dict get $blocks $name] \n] \n\n
    }
    write_text [file join $folder cells.spice] $text

    # decks and runs, one for each combination of side states
    set decks {}
    set jobs {}
    set index 0
    foreach path $paths {
        incr index
        set combinations [::epocharc::paths::side_combinations $path $models]
        set variants {}
        set number 0
        foreach states $combinations {
            incr number
            set name path_${index}_$number
            set deck [::epocharc::paths::write_deck $kit $path $nets $models cells.spice $index $folder \
                $states $name]
            lappend variants $deck
            lappend jobs [dict create id $name folder [build_path work paths $corner $name] \
                command [list ::epocharc::paths::run_deck [dict get $deck deck] [dict get $deck log]]]
        }
        lappend decks $variants
    }
    set runs [::epocharc::pool::run $jobs {*}$options]

    # verdicts on the slowest combination of each path; any run that fails
    # fails its path
    set results {}
    set index 0
    foreach path $paths variants $decks {
        incr index
        set first [lindex [dict get $path pins] 1]
        set last [lindex [dict get $path pins] end]
        set result [dict create launch [dict get $path launch] launch_pin [dict get $first port] \
            launch_edge [dict get $first edge] capture [dict get $path capture] capture_pin [dict get $last port] \
            edge [dict get $last edge] deck "" sta "" spice "" error "" stages {} pass 0 reason "" \
            states [llength $variants]]
        set compared_runs {}
        foreach deck $variants {
            set id [file rootname [file tail [dict get $deck deck]]]
            if {[catch {
                if {[dict get $runs $id status]} {
                    fail PATHS "ngspice exited with an error"
                }
                set values [::epocharc::paths::read_log [read_text [dict get $deck log]] [dict get $deck names] \
                    [dict get $kit temp]]
                ::epocharc::paths::compare $path $values
            } compared caught]} {
                if {[lindex [dict get $caught -errorcode] 0] ne "EPOCHARC"} {
                    return -options $caught $compared
                }
                dict set result reason "[file tail [dict get $deck log]]: $compared"
                set compared_runs {}
                break
            }
            lappend compared_runs $compared
        }
        if {[llength $compared_runs]} {
            set slowest [::epocharc::paths::slowest $compared_runs]
            set result [dict merge $result [lindex $compared_runs $slowest]]
            dict set result deck [dict get [lindex $variants $slowest] deck]
            dict set result pass [::epocharc::paths::within [dict get $result error]]
        }
        lappend results $result
    }
    set summary [::epocharc::paths::summary $corner $keys(-library) $results $found $count]
    foreach line [dict get $summary lines] {
        note "check_paths $line"
    }
    return [dict merge [dict create corner $corner library $keys(-library) results $results found $found] \
        $summary]
}
