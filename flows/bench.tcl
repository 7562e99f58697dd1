set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home tcl]
cd $home
package require epocharc
source [file join $home flows bench_common.tcl]

set cell sky130_fd_sc_hd__dfrtp_1
set corner tt_025C_1v80
set arcs {Q/CLK/rising_edge D/CLK/setup_rising:rise}
set jobs [expr {[info exists env(EPOCHARC_JOBS)] ? $env(EPOCHARC_JOBS) : [exec nproc]}]
set report build/reports/bench.txt
set work [file normalize build/bench]

# reference points by grid index: delay at the grid's corners and middle,
# setup at its first and last entry
set delay_indices {{0 0} {0 6} {3 3} {6 0} {6 6}}
set setup_entries {{0 0} {2 2}}

namespace eval ::bench {
    variable gap 1e-9
    variable step_ramp 5e-11
    variable settle 1.2e-8
    variable setup_settle 4e-9
    variable after 5e-9
    variable bracket 2e-9
    variable step 1e-12
    variable growth 1.10
    # 16 halvings of the 4 ns bracket end within 0.061 ps, and the value
    # is the middle of the last bracket, as the tables' is
    variable halvings 16
}

proc ::bench::ramp {slew} {
    return [expr {$slew * 1e-9 / 0.6}]
}

# PWL sources from the discovered steps, 1 ns apart, then the events at the
# times given, as an engineer would clock the state in by hand. A delay deck
# settles 12 ns before its edge, because an output that a step switches
# into 175 fF is still 3% short of its rail 4 ns later. A setup deck drives
# 0.5 fF and settles 4 ns.
proc ::bench::sources {stimulus inputs vdd events} {
    variable gap
    variable step_ramp
    set steps [dict get $stimulus steps]
    set levels [lindex $steps 0]
    set corners [dict create]
    foreach pin $inputs {
        dict set corners $pin [list 0 [expr {[dict get $levels $pin] * $vdd}]]
    }
    set time 0.0
    foreach step [lrange $steps 1 end] {
        set time [expr {$time + $gap}]
        lassign $step pin level
        if {[dict get $levels $pin] == $level} {
            continue
        }
        dict lappend corners $pin $time [expr {[dict get $levels $pin] * $vdd}] \
            [expr {$time + $step_ramp}] [expr {$level * $vdd}]
        dict set levels $pin $level
    }
    foreach event $events {
        lassign $event pin start ramp
        set old [dict get $levels $pin]
        dict lappend corners $pin $start [expr {$old * $vdd}] [expr {$start + $ramp}] [expr {(1 - $old) * $vdd}]
        dict set levels $pin [expr {1 - $old}]
    }
    set lines {}
    dict for {pin points} $corners {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 PWL([join [lmap value $points {format %.6g $value}]])"
    }
    return [join $lines \n]
}

proc ::bench::preamble_end {stimulus {settle ""}} {
    variable gap
    variable step_ramp
    if {$settle eq ""} {
        set settle $::bench::settle
    }
    return [expr {([llength [dict get $stimulus steps]] - 1) * $gap + $step_ramp + $settle}]
}

proc ::bench::ports {record} {
    set nodes {}
    foreach port [dict get $record ports] {
        if {[dict exists $record supplies $port]} {
            lappend nodes [expr {[dict get $record supplies $port] in {primary_power nwell} ? "vpwr" : "vgnd"}]
        } else {
            lappend nodes [string tolower $port]
        }
    }
    return [join $nodes]
}

proc ::bench::edge_word {to} {
    return [expr {$to ? "rise" : "fall"}]
}

proc ::bench::write {folder name template map} {
    file mkdir $folder
    set path [file join $folder $name.sp]
    ::epocharc::write_text $path [::epocharc::deck::fill $template $map]
    return $path
}

# Every deck in parallel, a job each, and the measures each one printed. A
# deck that ngspice stops with "Timestep too small" at a source corner is
# run once more with a step 0.1% shorter. A deck that ends without its
# final value stops the benchmark.
proc ::bench::run {paths jobs} {
    set waiting $paths
    set running [dict create]
    set results [dict create]
    set retried {}
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $jobs} {
            set waiting [lassign $waiting path]
            set channel [open "|env OMP_NUM_THREADS=1 ngspice -n -b -D ngbehavior=hsa -D ng_nomodcheck [list $path] 2>@1" r]
            dict set running $path $channel
        }
        set path [lindex [dict keys $running] 0]
        set channel [dict get $running $path]
        set text [read $channel]
        if {[catch {close $channel} message]} {
            append text "\n$message"
        }
        dict unset running $path
        ::epocharc::write_text [file rootname $path].out $text
        if {[string match -nocase "*timestep too small*" $text] && $path ni $retried} {
            lappend retried $path
            set deck [::epocharc::read_text $path]
            if {![regsub -line {^\.tran (\S+) } $deck ".tran [expr {0.999 * $::bench::step}] " deck]} {
                ::epocharc::fail BENCH "reference deck $path has no .tran line"
            }
            ::epocharc::write_text $path $deck
            lappend waiting $path
            continue
        }
        set measures [dict create]
        foreach line [split $text \n] {
            if {[regexp {^\s*(delay|slew|final)\s*=\s*([-+0-9.eE]+)} $line -> name value]} {
                dict set measures $name $value
            }
        }
        if {![dict exists $measures final]} {
            ::epocharc::fail BENCH "reference deck $path did not run to its end (see [file rootname $path].out)"
        }
        dict set results $path $measures
    }
    return $results
}

proc ::bench::common_map {kit record cell_file temp} {
    return [dict create MODELS [dict get $kit models] SECTION [dict get $kit model_section] \
        CELL_FILE $cell_file TEMP $temp VDD [dict get $kit vdd] PORTS [ports $record] \
        CELL [dict get $record name] STEP $::bench::step HALF [expr {[dict get $kit vdd] / 2.0}]]
}

# one reference deck for each delay point and edge
proc ::bench::delay_decks {kit record found folder points} {
    variable after
    set vdd [dict get $kit vdd]
    set thresholds [dict get $kit thresholds]
    set cell_file [file tail [::epocharc::deck::cell_copy [dict get $record name] $folder]]
    set decks {}
    foreach arc [dict get $found arcs] {
        if {[dict get $arc id] ne "Q/CLK/rising_edge"} {
            continue
        }
        dict for {edge stimuli} [dict get $arc cases] {
            set stimulus [lindex $stimuli 0]
            set to [dict get $stimulus to]
            set event [lindex [dict get $stimulus events] 0]
            foreach point $points {
                lassign $point slew load
                set ramp [ramp $slew]
                set start [preamble_end $stimulus]
                set stop [expr {$start + $ramp + $after}]
                set lower [expr {[dict get $thresholds slew_lower_$edge] / 100.0 * $vdd}]
                set upper [expr {[dict get $thresholds slew_upper_$edge] / 100.0 * $vdd}]
                set map [dict merge [common_map $kit $record $cell_file [dict get $kit temp]] [dict create \
                    TITLE "[dict get $arc id] $edge at $slew ns, $load pF" \
                    SOURCES [sources $stimulus [dict get $record inputs] $vdd \
                        [list [list [dict get $event pin] $start $ramp]]] \
                    OUTPUT [string tolower [dict get $stimulus output]] LOAD ${load}p \
                    STOP [format %.6g $stop] LAST [format %.6g [expr {$stop - 1e-12}]] \
                    RELATED [string tolower [dict get $event pin]] RELATED_EDGE [dict get $event edge] \
                    OUTPUT_EDGE [edge_word $to] EVENT_START [format %.6g $start] \
                    SLEW_FROM [expr {$to ? $lower : $upper}] SLEW_TO [expr {$to ? $upper : $lower}]]]
                lappend decks [list $edge $slew $load [write $folder delay_${edge}_${slew}_$load reference_delay $map]]
            }
        }
    }
    return $decks
}

# A setup entry by its own halvings: the output must take the new value,
# end at its rail and be no more than 1.10 times the undisturbed delay.
proc ::bench::setup_searches {kit record found folder entries jobs} {
    variable after
    variable bracket
    variable growth
    set vdd [dict get $kit vdd]
    set cell_file [file tail [::epocharc::deck::cell_copy [dict get $record name] $folder]]
    set grid [::epocharc::kit::cell_grid [dict get $record name] D CLK setup_rising rise_constraint]
    foreach arc [dict get $found arcs] {
        if {[dict get $arc id] eq "D/CLK/setup_rising"} {
            set stimulus [lindex [dict get $arc cases rise] 0]
        }
    }
    set to [dict get $stimulus to]
    set values [dict create]
    set undisturbed [dict create]
    set ends [dict create]
    foreach entry $entries {
        dict set ends $entry [dict create pass $bracket fail [expr {-$bracket}]]
    }
    set judge [list apply {{kit record stimulus folder cell_file grid phase values state} {
        set vdd [dict get $kit vdd]
        set paths [dict create]
        dict for {entry value} $values {
            lassign $entry i j
            set related [::bench::ramp [lindex [dict get $grid index_1] $i]]
            set constrained [::bench::ramp [lindex [dict get $grid index_2] $j]]
            set start [::bench::preamble_end $stimulus $::bench::setup_settle]
            set clock [expr {$start + $::bench::bracket + ($related + $constrained) / 2.0}]
            set data [expr {$clock - $value}]
            set events {}
            foreach event [dict get $stimulus events] {
                if {[dict get $event role] eq "related"} {
                    lappend events [list [dict get $event pin] [expr {$clock - $related / 2.0}] $related]
                } else {
                    lappend events [list [dict get $event pin] [expr {$data - $constrained / 2.0}] $constrained]
                }
            }
            set stop [expr {$clock + $related / 2.0 + $::bench::after}]
            set to [dict get $stimulus to]
            set map [dict merge [::bench::common_map $kit $record $cell_file [dict get $kit temp]] [dict create \
                TITLE "setup entry $entry at [format %.4f [expr {$value * 1e9}]] ns" \
                SOURCES [::bench::sources $stimulus [dict get $record inputs] $vdd $events] \
                OUTPUT [string tolower [dict get $stimulus output]] LOAD 0.0005p \
                STOP [format %.6g $stop] LAST [format %.6g [expr {$stop - 1e-12}]] \
                RELATED clk RELATED_EDGE rise OUTPUT_EDGE [::bench::edge_word $to] \
                EVENT_START [format %.6g [expr {$clock - $related / 2.0}]]]]
            dict set paths $entry [::bench::write $folder "setup_[join $entry _]_[dict get $state calls]" \
                reference_setup $map]
        }
        set measured [::bench::run [dict values $paths] $::bench::jobs]
        set verdicts [dict create]
        dict for {entry path} $paths {
            set measures [dict get $measured $path]
            set pass 0
            if {[dict exists $measures delay] && [dict exists $measures final] &&
                    abs([dict get $measures final] - $to * $vdd) <= 0.1 * $vdd} {
                set delay [dict get $measures delay]
                if {$phase eq "pass_end"} {
                    dict set state undisturbed $entry $delay
                }
                set pass [expr {$delay <= $::bench::growth * [dict get $state undisturbed $entry]}]
            }
            dict set verdicts $entry [dict create pass $pass score ""]
        }
        dict incr state calls
        return [dict create verdicts $verdicts state $state]
    }} $kit $record $stimulus $folder $cell_file $grid]
    set found [::epocharc::bisect::search $ends $judge "bench setup" -method halving -steps $::bench::halvings \
        -resolution 0 -state [dict create undisturbed {} calls 0]]
    return [dict map {entry value} [dict get $found values] {
        expr {($value + [dict get $found fails $entry]) / 2.0 * 1e9}
    }]
}

# characterisation with one set of settings, in a build of its own
proc ::bench::characterise {name method} {
    global cell corner arcs jobs work
    set ::env(EPOCHARC_CACHE) [file join $work $name cache]
    file delete -force $::env(EPOCHARC_CACHE)
    set result [dict get [char_arcs -corner $corner -jobs $jobs -arcs $arcs {*}$method $cell] $cell]
    return $result
}

proc ::bench::table_value {result arc table slew load} {
    set grid [dict get $result arcs $arc $table]
    set i [lsearch -real [dict get $grid index_1] $slew]
    set j [lsearch -real [dict get $grid index_2] $load]
    if {$i < 0 || $j < 0} {
        ::epocharc::fail BENCH "$arc $table has no point at $slew ns, $load pF"
    }
    return [lindex [dict get $grid values] $i $j]
}

# worst difference in ps and as a share, against the 0.5% or 1 ps limit
proc ::bench::worst {pairs} {
    set worst_ps 0.0
    set worst_share 0.0
    set where ""
    set misses {}
    foreach pair $pairs {
        lassign $pair value reference label
        set ps [expr {abs($value - $reference) * 1e3}]
        set share [expr {abs($value - $reference) / abs($reference)}]
        if {$ps > $worst_ps} {
            set where $label
        }
        set worst_ps [expr {max($worst_ps, $ps)}]
        set worst_share [expr {max($worst_share, $share)}]
        if {$ps > 1.0 && $share > 0.005} {
            lappend misses $label
        }
    }
    return [list $worst_ps [expr {100.0 * $worst_share}] $where $misses]
}

set ::bench::jobs $jobs
file delete -force $work $report
file mkdir $work
set ::env(EPOCHARC_BUILD) [file join $work build]

read_kit sky130_fd_sc_hd -corner $corner
define_cell $cell
extract_cell $cell
discover_arcs $cell
confirm_arcs $cell
set record [::epocharc::require_cell bench $cell]
set found $::epocharc::discovery($cell)

# both settings, one after the other
set methods {
    new {-preamble short -stop follow -search illinois}
    previous {-preamble long -stop fixed -search halving}
}
set results [dict create]
foreach {name method} $methods {
    dict set results $name [::bench::characterise $name $method]
}

# reference decks
set folder [file join $work reference]
set grid [::epocharc::kit::cell_grid $cell Q CLK rising_edge cell_rise]
set delay_points [lmap index $delay_indices {
    lassign $index i j
    list [lindex [dict get $grid index_1] $i] [lindex [dict get $grid index_2] $j]
}]
set delay_decks [::bench::delay_decks $::epocharc::kit $record $found $folder $delay_points]
set measured [::bench::run [lmap deck $delay_decks {lindex $deck 3}] $jobs]
set setup_reference [::bench::setup_searches $::epocharc::kit $record $found $folder $setup_entries $jobs]

# report
set commit [bench_commit $home]
set lines [list "epoch-arc cost benchmark, written by flows/bench.tcl" \
    "run of commit $commit, cell $cell at $corner, arcs [join $arcs {, }], $jobs jobs" ""]
lappend lines {*}[bench_cost_lines settings $methods $results]
set ratio [expr {[dict get $results new stats core_seconds] / [dict get $results previous stats core_seconds]}]
lappend lines "" [format "core-seconds, new over previous: %.3f" $ratio] ""
lappend lines "against the reference decks (one instance a point, clocked preamble, 1 ps step):"
lappend lines [format "%-9s %-7s %9s %8s  %-22s %s" settings figure worst_ps worst_% "at (slew/load)" \
    "past 0.5% and 1 ps"]
foreach {name method} $methods {
    set result [dict get $results $name]
    set delays {}
    set slews {}
    foreach deck $delay_decks {
        lassign $deck edge slew load path
        set measures [dict get $measured $path]
        foreach key {delay slew} {
            if {![dict exists $measures $key]} {
                ::epocharc::fail BENCH "reference deck $path measured no $key"
            }
        }
        lappend delays [list [::bench::table_value $result Q/CLK/rising_edge cell_$edge $slew $load] \
            [expr {[dict get $measures delay] * 1e9}] "$edge $slew/$load"]
        lappend slews [list [::bench::table_value $result Q/CLK/rising_edge ${edge}_transition $slew $load] \
            [expr {[dict get $measures slew] * 1e9}] "$edge $slew/$load"]
    }
    set setups {}
    set kit_grid [::epocharc::kit::cell_grid $cell D CLK setup_rising rise_constraint]
    dict for {entry reference} $setup_reference {
        lassign $entry i j
        set related [lindex [dict get $kit_grid index_1] $i]
        set constrained [lindex [dict get $kit_grid index_2] $j]
        lappend setups [list [::bench::table_value $result D/CLK/setup_rising rise_constraint $related $constrained] \
            $reference "$related/$constrained"]
    }
    foreach figure {delay slew setup} pairs [list $delays $slews $setups] {
        lassign [::bench::worst $pairs] worst_ps worst_share where misses
        lappend lines [format "%-9s %-7s %9.2f %8.2f  %-22s %d of %d%s" $name $figure $worst_ps $worst_share \
            $where [llength $misses] [llength $pairs] [expr {[llength $misses] ? " ([join $misses {, }])" : ""}]]
    }
}
lappend lines "" "reference setup values (ns): [join [lmap {entry value} $setup_reference {format "%s %.4f" [join $entry ,] $value}] {, }]"
set text "[join $lines \n]\n"
::epocharc::write_text [file join $home $report] $text
puts -nonewline $text
