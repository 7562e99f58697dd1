namespace eval ::epocharc::char {
    # timeline, in seconds
    variable timing {step_gap 1e-9 step_ramp 5e-11 settle 4e-9 after 5e-9 ic_settle 1e-10
        brief_gap 2e-10 brief_settle 5e-10}

    # Preamble of each job kind, for the long and the short setting. A delay
    # row sets its state by .ic only where a step moves the output, because
    # .ic leaves floating nodes at their DC values (1.2 ps on dfrtp_1's
    # clock-to-Q rise at 0.5 fF).
    variable preambles {
        long {delay clocked moving clocked search clocked pincap clocked}
        short {delay brief moving ic search settled pincap brief}
    }

    # stop of a row that follows its load: a first guess of this many
    # seconds a picofarad, then a margin over the settling seen in the rows
    # before, doubled on a row that ends short
    variable follow {floor 3e-10 per_pf 2e-8 margin 1.25 tries 3 constraint_after 1e-9}
    variable delay_step 5e-12
    variable constraint_step 5e-12
    variable pincap_step 5e-12
    variable bracket 2e-9

    # Illinois search: a resolution of 0.25 ps, and seeded brackets of plus
    # and minus these widths on the first row and column and inside the
    # table, doubled at most this many times. Fourteen halvings take the
    # first entry's 4 ns bracket, or a seeded bracket widened three times,
    # below that.
    variable resolution 2.5e-13
    variable steps 14
    variable seed_width 1.5e-10
    variable inner_width 5e-11
    variable widenings 3

    # grid refinement: the interpolation share of the 5% or 2 ps bound
    variable midpoint_limit 0.02
    variable rounds 3
    variable constraint_rounds 6

    variable constraint_load 0.0005
    variable pincap_slew 0.1
    variable guard 1e-15

    # node voltages after a played preamble, kept for the worker's later
    # searches of the same cell and steps
    variable settled
    array set settled {}
}

proc ::epocharc::char::side_label {side} {
    return [join [lmap {pin level} $side {string cat $pin = $level}]]
}

proc ::epocharc::char::key {args} {
    return [join [lmap value $args {format %.9g $value}] " "]
}

proc ::epocharc::char::midpoint {low high} {
    return [format %.6g [expr {($low + $high) / 2.0}]]
}

# side-state pick

proc ::epocharc::char::slowest {candidates} {
    if {![llength $candidates]} {
        ::epocharc::fail PICK "no side state to pick from"
    }
    set best ""
    foreach candidate $candidates {
        set value [lindex $candidate 0]
        if {![string is double -strict $value] || $value != $value} {
            ::epocharc::fail PICK "side-state value '$value' is not a number"
        }
        if {$best eq "" || $value > [lindex $best 0]} {
            set best $candidate
        }
    }
    return $best
}

# Delay and transition each take their own slowest side state, because the
# state with the largest delay can switch across a table while the others
# differ in slew by several percent, which leaves steps in a transition table
# taken from the delay's state.
proc ::epocharc::char::slowest_figures {candidates} {
    set delay [slowest [lmap candidate $candidates {list [lindex $candidate 0] [lindex $candidate 2] [lindex $candidate 3]}]]
    set transition [slowest [lmap candidate $candidates {list [lindex $candidate 1] [lindex $candidate 2]}]]
    return [list [lindex $delay 0] [lindex $transition 0] [lindex $delay 1] [lindex $transition 1] [lindex $delay 2]]
}

# worker jobs; each returns {ok 1 ...} or {ok 0 error TEXT} so that one
# stopped table leaves the others standing

proc ::epocharc::char::guarded {script} {
    if {[catch {uplevel 1 $script} result options]} {
        catch {::epocharc::spice::close}
        return [dict create ok 0 error $result]
    }
    return [dict merge [dict create ok 1] $result]
}

# planning and assembly in the calling process

proc ::epocharc::char::arc_class {timing_type} {
    switch -glob -- $timing_type {
        rising_edge - falling_edge - combinational - combinational_rise - combinational_fall -
        clear - preset - three_state_enable - three_state_disable { return delay }
        setup_* - hold_* - recovery_* - removal_* { return constraint }
        min_pulse_width { return pulse }
    }
    ::epocharc::fail CHAR "timing type $timing_type has no characterisation method"
}

proc ::epocharc::char::job_name {args} {
    return [regsub -all {[^A-Za-z0-9]+} [join $args _] _]
}

proc ::epocharc::char::run_jobs {jobs job_count stats_var} {
    upvar 1 $stats_var stats
    if {![llength $jobs]} {
        return [dict create]
    }
    set options {}
    if {$job_count ne ""} {
        set options [list -jobs $job_count]
    }
    set results [::epocharc::pool::run $jobs {*}$options]
    set run_stats [::epocharc::pool::stats]
    dict for {key value} $run_stats {
        if {[string is double -strict $value]} {
            dict set stats $key [expr {([dict exists $stats $key] ? [dict get $stats $key] : 0) + $value}]
        }
    }
    return $results
}

proc ::epocharc::char::pool_jobs {jobs} {
    return [lmap job $jobs {dict create id [dict get $job id] folder [dict get $job folder] \
        command [dict get $job command]}]
}

# arcs whose confirmation passed, and the others with the failing reason
proc ::epocharc::char::confirmed {cell_name found} {
    if {![info exists ::epocharc::confirmations($cell_name)]} {
        ::epocharc::fail CHAR "char_arcs: $cell_name has no confirmation (run confirm_arcs first)"
    }
    set verdicts [dict get $::epocharc::confirmations($cell_name) arcs]
    set kept {}
    set left_out [dict create]
    foreach arc [dict get $found arcs] {
        set arc_id [dict get $arc id]
        if {![dict exists $verdicts $arc_id]} {
            ::epocharc::fail CHAR "char_arcs: $cell_name arc $arc_id has no confirmation (run confirm_arcs again)"
        }
        set verdict [dict get $verdicts $arc_id]
        if {[dict get $verdict pass]} {
            lappend kept $arc
        } else {
            dict set left_out $arc_id "confirmation failed: [dict get $verdict reason]"
        }
    }
    return [list [dict replace $found arcs $kept] $left_out]
}

proc ::epocharc::char::loops {found} {
    return [expr {[dict exists $found loops] ? [dict get $found loops] : {}}]
}

# arcs named as ID or ID:EDGE, the latter with only that edge's tables
proc ::epocharc::char::selected {found names cell_name} {
    set wanted [dict create]
    foreach name $names {
        if {[regexp {^(.*):(rise|fall)$} $name -> arc_id edge]} {
            dict lappend wanted $arc_id $edge
        } else {
            dict set wanted $name {rise fall}
        }
    }
    set kept {}
    foreach arc [dict get $found arcs] {
        set arc_id [dict get $arc id]
        if {![dict exists $wanted $arc_id]} {
            continue
        }
        set edges [dict get $wanted $arc_id]
        dict set arc cases [dict filter [dict get $arc cases] script {edge stimuli} {expr {$edge in $edges}}]
        lappend kept $arc
        dict unset wanted $arc_id
    }
    if {[dict size $wanted]} {
        ::epocharc::fail CHAR "char_arcs: $cell_name has no confirmed arc [join [dict keys $wanted] {, }]"
    }
    return [dict replace $found arcs $kept]
}

# every stimulus of the arcs with the state its steps leave in the loops
proc ::epocharc::char::with_states {found model} {
    set loops [loops $found]
    if {![llength $loops] && [dict get $found group kind] ne "combinational"} {
        ::epocharc::fail CHAR "char_arcs: [dict get $found cell] is a [dict get $found group kind]\
            with no storage loop to set"
    }
    set arcs {}
    foreach arc [dict get $found arcs] {
        set cases [dict create]
        dict for {edge stimuli} [dict get $arc cases] {
            dict set cases $edge [lmap stimulus $stimuli {
                dict set stimulus state [stored_state $model $loops $stimulus "[dict get $arc id] $edge"]
                dict set stimulus output_moves [output_moves $model $stimulus]
            }]
        }
        lappend arcs [dict replace $arc cases $cases]
    }
    return [dict replace $found arcs $arcs]
}

proc ::epocharc::char::cell {cell_name corner kit temp job_count method} {
    variable rounds
    variable constraint_rounds
    set discovered $::epocharc::discovery($cell_name)
    set record [::epocharc::require_cell "char_arcs" $cell_name]
    set model [::epocharc::switch_model $record]
    lassign [confirmed $cell_name [with_states $discovered $model]] found left_out
    if {[dict exists $method arcs] && [llength [dict get $method arcs]]} {
        set found [selected $found [dict get $method arcs] $cell_name]
    }
    set base_spec [dict merge [dict create kit $kit temp $temp cell $record] \
        [dict remove $method preamble kinds grids seeds]]
    set preambles [dict get $::epocharc::char::preambles [dict get $method preamble]]

    # the model wrapper is made here once, not by each worker
    ::epocharc::models::wrapper $kit [::epocharc::models::cell_devices $record]
    set work [::epocharc::build_path work $corner $cell_name]
    file delete -force $work
    set stats [dict create]

    # pin capacitance needs only a reachable state, so any discovered
    # stimulus serves, confirmed or not
    set kinds [dict get $method kinds]
    set groups [expr {"delay" in $kinds ? [delay_groups $found $cell_name] : {}}]
    set searches [expr {"constraint" in $kinds ? [search_tables $found $cell_name] : {}}]
    set pins [dict create]
    foreach pin [dict get $found inputs] {
        dict set pins $pin [pincap_stimulus $discovered $pin]
    }

    # another corner's grids, kept as they are, and its constraint values
    # as seeds
    set rounds_here $rounds
    if {[dict get $method grids] ne ""} {
        set groups [given_grids $groups [dict get $method grids] $cell_name]
        set rounds_here 1
    }
    if {[dict get $method seeds] ne ""} {
        set searches [seed_grids $searches [dict get $method seeds] $cell_name]
    }

    # first round: pin caps, every constraint and pulse search, delay grids
    set jobs {}
    if {"pincap" in $kinds} {
        set id [job_name pincap]
        lappend jobs [dict create id $id folder [file join $work $id] \
            command [list ::epocharc::char::pincap_job [dict merge $base_spec \
                [dict create pins $pins title "$cell_name input pins" preamble [dict get $preambles pincap]]]]]
    }
    set index 0
    foreach search $searches {
        set id [job_name [dict get $search kind] [dict get $search arc] [dict get $search edge]]
        set title "[dict get $search arc] [dict get $search table]"
        set spec [dict merge $base_spec [dict create kind [dict get $search kind] \
            criterion [dict get $search criterion] entries [dict get $search entries] title $title \
            preamble [dict get $preambles search] index_1 [dict get $search index_1] \
            index_2 [dict get $search index_2] stimuli [dict get $search stimuli] rounds $constraint_rounds]]
        if {[dict get $method seeds] ne ""} {
            dict set spec seeds [search_seeds $search [dict get $method seeds] $cell_name]
        }
        lappend jobs [dict create id $id folder [file join $work $id] \
            command [list ::epocharc::char::constraint_job $spec] search $index \
            size [dict size [dict get $search entries]]]
        incr index
    }

    # the largest tables first, so that the last job to end is a short one
    set jobs [lsort -decreasing -command {apply {{one two} {
        expr {([dict exists $one size] ? [dict get $one size] : 0) - ([dict exists $two size] ? [dict get $two size] : 0)}
    }}} $jobs]

    set stopped [dict create]
    for {set round 1} {$round <= $rounds_here} {incr round} {
        set index 0
        foreach group $groups {
            if {![dict get $group done] && [dict get $group failed] eq ""} {
                lappend jobs {*}[delay_jobs $group $index $round \
                    [dict merge $base_spec [dict create preamble [dict get $preambles delay] \
                        moving_preamble [dict get $preambles moving]]] $work]
            }
            incr index
        }
        if {![llength $jobs]} {
            break
        }
        set results [run_jobs [pool_jobs $jobs] $job_count stats]

        foreach job $jobs {
            set result [dict get $results [dict get $job id]]
            set failed [expr {![dict get $result ok]}]
            if {[dict get $job id] eq "pincap"} {
                if {$failed} {
                    dict lappend stopped "pin capacitance" [dict get $result error]
                } else {
                    set pin_caps [dict get $result pins]
                }
            } elseif {[dict exists $job search]} {
                set k [dict get $job search]
                set search [lindex $searches $k]
                if {$failed} {
                    dict set search failed [dict get $result error]
                } else {
                    dict set search values [dict get $result values]
                    dict set search floors [dict get $result floors]
                    dict set search index_1 [dict get $result index_1]
                    dict set search index_2 [dict get $result index_2]
                    dict set search grid [dict get $result grid]
                    if {[dict exists $result preamble]} {
                        ::epocharc::note "char_arcs $cell_name: [dict get $search arc]\
                            [dict get $search table] searched again with the steps 1 ns apart,\
                            because its first entry failed at both ends after the brief steps"
                    }
                }
                lset searches $k $search
            } else {
                set k [dict get $job group]
                set group [lindex $groups $k]
                if {$failed} {
                    dict set group failed [dict get $result error]
                } else {
                    foreach point [dict get $result points] {
                        lassign $point slew load delay transition crossings
                        dict set group points [dict get $job side] [key $slew $load] [list $delay $transition $crossings]
                    }
                }
                lset groups $k $group
            }
        }
        set jobs {}

        # midpoint check of every delay grid
        set index 0
        foreach group $groups {
            if {![dict get $group done] && [dict get $group failed] eq "" && [dict exists $group fixed]} {
                dict set group rounds $round
                dict set group done 1
                lset groups $index $group
            } elseif {![dict get $group done] && [dict get $group failed] eq ""} {
                dict set group rounds $round
                set check [midpoint_check [dict get $group slews] [dict get $group loads] \
                    [lmap_points [merged_points $group]]]
                set misses [dict get $check misses]
                dict set group worst [dict get $check worst]
                if {![llength $misses]} {
                    dict set group done 1
                } elseif {$round < $rounds_here} {
                    lassign [refined [dict get $group slews] [dict get $group loads] $misses] slews loads
                    dict set group slews $slews
                    dict set group loads $loads
                } else {
                    dict set group done 1
                    dict set group misses $misses
                }
                lset groups $index $group
            }
            incr index
        }
    }

    # assembly
    set arcs [dict create]
    set grid [dict create]
    set constraint_grid [dict create]
    foreach group $groups {
        set arc_id [dict get $group arc]
        if {[dict get $group failed] ne ""} {
            dict lappend stopped $arc_id "[dict get $group edge] delay: [dict get $group failed]"
            continue
        }
        dict for {table value} [delay_tables $group] {
            dict set arcs $arc_id $table $value
        }
        dict set grid $arc_id [dict get $group edge] [dict create rounds [dict get $group rounds] \
            slews [llength [dict get $group slews]] loads [llength [dict get $group loads]] \
            worst [format %.4f [dict get $group worst]] \
            misses [lmap miss [dict get $group misses] {
                list [dict get $miss slew] [dict get $miss load] [format %.4f [dict get $miss error]]
            }]]
    }
    foreach search $searches {
        set arc_id [dict get $search arc]
        if {[dict exists $search failed]} {
            dict lappend stopped $arc_id "[dict get $search table]: [dict get $search failed]"
            continue
        }
        dict set arcs $arc_id [dict get $search table] [search_table $search [dict get $search values] \
            [dict get $search floors]]
        dict set constraint_grid $arc_id [dict get $search table] [dict merge [dict get $search grid] \
            [dict create related [llength [dict get $search index_1]] \
                constrained [llength [dict get $search index_2]]]]
    }
    set omitted $left_out
    dict for {arc_id reasons} $stopped {
        if {$arc_id eq "pin capacitance"} {
            continue
        }
        dict unset arcs $arc_id
        dict set omitted $arc_id [join $reasons "; "]
    }
    set pins [expr {"pincap" in $kinds ? [grid_limits $found $arcs [expr {[info exists pin_caps] ? $pin_caps : {}}]] : {}}]
    set result [dict create cell $cell_name corner $corner arcs $arcs \
        pins $pins \
        stats [dict create transients [stat $stats transients] cached [stat $stats cached] \
            sessions [stat $stats sessions] core_seconds [format %.1f [stat $stats core_seconds]]] \
        grid $grid constraint_grid $constraint_grid omitted $omitted]
    return [list $result $stopped]
}

# every constraint table searched on the grid of the same table at the
# seeding corner
proc ::epocharc::char::seed_grids {searches corner cell_name} {
    set measured [given_tables $corner $cell_name]
    lmap search $searches {
        set arc_id [dict get $search arc]
        set name [dict get $search table]
        if {![dict exists $measured arcs $arc_id $name]} {
            ::epocharc::fail CHAR "char_arcs: $cell_name $arc_id has no $name at $corner to seed from"
        }
        set table [dict get $measured arcs $arc_id $name]
        on_grid $search [dict get $table index_1] [dict get $table index_2]
    }
}

# delay grids of another corner's tables, which must hold every group
proc ::epocharc::char::given_grids {groups corner cell_name} {
    set measured [given_tables $corner $cell_name]
    set result {}
    foreach group $groups {
        set arc_id [dict get $group arc]
        set table [lindex [dict get $group tables] 0]
        if {![dict exists $measured arcs $arc_id $table]} {
            ::epocharc::fail CHAR "char_arcs: $cell_name $arc_id has no $table at $corner to take the grid from"
        }
        dict set group slews [dict get $measured arcs $arc_id $table index_1]
        dict set group loads [dict get $measured arcs $arc_id $table index_2]
        dict set group fixed 1
        lappend result $group
    }
    return $result
}

proc ::epocharc::char::given_tables {corner cell_name} {
    if {![info exists ::epocharc::tables($corner,$cell_name)]} {
        ::epocharc::fail CHAR "$cell_name has no tables at $corner"
    }
    return $::epocharc::tables($corner,$cell_name)
}

# Seeds of a constraint search, in seconds, from the same table of another
# corner; every side state starts from the slowest state's value there.
proc ::epocharc::char::search_seeds {search corner cell_name} {
    set measured [given_tables $corner $cell_name]
    set arc_id [dict get $search arc]
    set name [dict get $search table]
    if {![dict exists $measured arcs $arc_id $name]} {
        ::epocharc::fail CHAR "char_arcs: $cell_name $arc_id has no $name at $corner to seed from"
    }
    set table [dict get $measured arcs $arc_id $name]
    if {[dict get $table index_1] ne [dict get $search index_1]
            || [dict get $table index_2] ne [dict get $search index_2]} {
        ::epocharc::fail CHAR "char_arcs: $cell_name $arc_id $name at $corner has another grid"
    }
    set pulse [expr {[dict get $search kind] eq "pulse"}]
    set seeds [dict create]
    dict for {key entry} [dict get $search entries] {
        if {$pulse} {
            lassign $key i
            set value [lindex [dict get $table values] 0 $i]
        } else {
            lassign $key i j
            set value [lindex [dict get $table values] $i $j]
        }
        if {![::epocharc::is_number $value]} {
            ::epocharc::fail CHAR "char_arcs: $cell_name $arc_id $name at $corner holds '$value'"
        }
        dict set seeds $key [expr {$value * 1e-9}]
    }
    return $seeds
}

# STA extrapolates past the last index, so each output is limited to the
# largest load and each input to the largest slew that was simulated
proc ::epocharc::char::grid_limits {found arcs pins} {
    foreach arc [dict get $found arcs] {
        set arc_id [dict get $arc id]
        if {![dict exists $arcs $arc_id]} {
            continue
        }
        dict for {table grid} [dict get $arcs $arc_id] {
            set slew [::tcl::mathfunc::max {*}[dict get $grid index_1]]
            if {$table in {cell_rise cell_fall rise_transition fall_transition}} {
                set load [::tcl::mathfunc::max {*}[dict get $grid index_2]]
                set output [dict get $arc pin]
                if {![info exists largest_load($output)] || $load > $largest_load($output)} {
                    set largest_load($output) $load
                }
            } elseif {[llength [dict get $grid index_2]]} {
                set constrained [::tcl::mathfunc::max {*}[dict get $grid index_2]]
                set pin [dict get $arc pin]
                if {![info exists largest_slew($pin)] || $constrained > $largest_slew($pin)} {
                    set largest_slew($pin) $constrained
                }
            }
            set related [dict get $arc related_pin]
            if {![info exists largest_slew($related)] || $slew > $largest_slew($related)} {
                set largest_slew($related) $slew
            }
        }
    }
    foreach pin [array names largest_load] {
        dict set pins $pin max_capacitance $largest_load($pin)
    }
    foreach pin [array names largest_slew] {
        if {$pin in [dict get $found inputs]} {
            dict set pins $pin max_transition $largest_slew($pin)
        }
    }
    return $pins
}

proc ::epocharc::char::stat {stats key} {
    return [expr {[dict exists $stats $key] ? [dict get $stats $key] : 0}]
}

proc ::epocharc::char::lmap_points {merged} {
    set figures [dict create]
    dict for {where values} $merged {
        dict set figures $where [lrange $values 0 1]
    }
    return $figures
}

proc ::epocharc::char::json {result} {
    set table {object {index_1 {list number} index_2 {list number} values {list {list number}}
        side {list {list string}} floor {list {list bool}} crossings {list {list {dict number}}}}}
    set type [list object [list cell string corner string \
        arcs [list dict [list dict $table]] \
        pins {dict {object {rise_capacitance number fall_capacitance number capacitance number
            max_capacitance number max_transition number}}} \
        stats {object {transients number cached number sessions number core_seconds number}} \
        grid {dict {dict {object {rounds number slews number loads number worst number
            misses {list {list number}}}}}} \
        constraint_grid {dict {dict {object {rounds number related number constrained number
            misses {list string}}}}} \
        omitted {dict string}]]
    return [::epocharc::json_value $result $type]
}

::epocharc::define_cmd_args "char_arcs" {-corner corner [-jobs count] [-preamble long|short]\
    [-stop fixed|follow] [-search halving|illinois] [-loads row|point] [-arcs arc_ids]\
    [-kinds {pincap delay constraint}] [-grids corner] [-seeds corner] [cell ...]}

proc ::epocharc::char_arcs {args} {
    variable discovery
    variable tables
    parse_key_args "char_arcs" args keys {-corner -jobs -preamble -stop -search -loads -arcs -kinds -grids -seeds} \
        flags {}
    if {![info exists keys(-corner)]} {
        cmd_usage_error "char_arcs" "-corner is required"
    }
    set corner $keys(-corner)
    set job_count ""
    if {[info exists keys(-jobs)]} {
        set job_count $keys(-jobs)
        if {![string is integer -strict $job_count] || $job_count < 1} {
            cmd_usage_error "char_arcs" "-jobs must be a positive integer"
        }
    }
    set method [dict create preamble short stop follow search illinois loads row]
    foreach {key choices} {preamble {long short} stop {fixed follow} search {halving illinois} loads {row point}} {
        if {[info exists keys(-$key)]} {
            if {$keys(-$key) ni $choices} {
                cmd_usage_error "char_arcs" "-$key must be [join $choices { or }]"
            }
            dict set method $key $keys(-$key)
        }
    }
    if {[info exists keys(-arcs)]} {
        dict set method arcs $keys(-arcs)
    }
    dict set method kinds {pincap delay constraint}
    if {[info exists keys(-kinds)]} {
        if {![llength $keys(-kinds)]} {
            cmd_usage_error "char_arcs" "-kinds is empty"
        }
        foreach kind $keys(-kinds) {
            if {$kind ni {pincap delay constraint}} {
                cmd_usage_error "char_arcs" "-kinds takes pincap, delay and constraint, not $kind"
            }
        }
        dict set method kinds $keys(-kinds)
    }
    foreach key {grids seeds} {
        dict set method $key [expr {[info exists keys(-$key)] ? $keys(-$key) : ""}]
    }
    if {[dict get $method seeds] ne "" && [dict get $method search] ne "illinois"} {
        cmd_usage_error "char_arcs" "-seeds needs the illinois search"
    }
    set kit [require_kit "char_arcs"]
    set conditions [::epocharc::kit::parse_corner $corner]
    if {[dict get $conditions suffix] ne ""} {
        fail CHAR "char_arcs: $corner is not a corner that ngspice runs directly"
    }
    if {[dict get $conditions vdd] != [dict get $kit vdd]} {
        fail CHAR "char_arcs: corner $corner is at [dict get $conditions vdd] V, the kit read at [dict get $kit vdd] V"
    }
    if {[dict get $conditions process] ne [dict get $kit model_section]} {
        fail CHAR "char_arcs: corner $corner needs model section [dict get $conditions process],\
            the kit read uses [dict get $kit model_section]"
    }
    set cell_names $args
    if {![llength $cell_names]} {
        set cell_names [lsort [array names discovery]]
    }
    if {![llength $cell_names]} {
        fail CHAR "char_arcs: no cell has a discovery (run discover_arcs first)"
    }
    foreach cell_name $cell_names {
        if {![info exists discovery($cell_name)]} {
            fail CHAR "char_arcs: $cell_name has no discovery (run discover_arcs first)"
        }
        require_cell "char_arcs" $cell_name
    }

    set results [dict create]
    set failures {}
    foreach cell_name $cell_names {
        lassign [::epocharc::char::cell $cell_name $corner $kit [dict get $conditions temp] $job_count \
            $method] \
            result stopped
        set tables($corner,$cell_name) $result
        write_text [build_path char $corner $cell_name.json] "[::epocharc::char::json $result]\n"
        dict set results $cell_name $result
        set stats [dict get $result stats]
        set misses 0
        dict for {arc_id edges} [dict get $result grid] {
            dict for {edge grid} $edges {
                incr misses [llength [dict get $grid misses]]
            }
        }
        note "char_arcs $cell_name $corner: [dict get $stats transients] transients\
            ([dict get $stats cached] from the cache), [dict get $stats sessions] ngspice sessions,\
            [dict get $stats core_seconds] core-seconds, $misses grid centres above the midpoint limit,\
            [dict size $stopped] stopped, [dict size [dict get $result omitted]] arcs left out"
        dict for {arc_id edges} [dict get $result grid] {
            dict for {edge grid} $edges {
                foreach miss [dict get $grid misses] {
                    lassign $miss slew load error
                    note [format "char_arcs %s: %s %s centre at %s ns, %s pF misses bilinear interpolation by %.1f%%" \
                        $cell_name $arc_id $edge $slew $load [expr {$error * 100.0}]]
                }
            }
        }
        dict for {what reasons} $stopped {
            note "char_arcs $cell_name: $what stopped: [join $reasons {; }]"
            lappend failures "$cell_name $what"
        }
    }
    if {[llength $failures]} {
        fail CHAR "char_arcs: stopped tables, none written: [join $failures {, }]"
    }
    return $results
}

# Delay and transition at given points of given arcs, each the slowest side
# state, as the tables take them: requests is a dict of arc and edge to a
# list of {slew load}. Returns the same keys to a dict of points.
proc ::epocharc::char::delay_points {cell_name corner temp job_count requests} {
    set kit [::epocharc::require_kit "delay_points"]
    set discovered $::epocharc::discovery($cell_name)
    set record [::epocharc::require_cell "delay_points" $cell_name]
    set model [::epocharc::switch_model $record]
    lassign [confirmed $cell_name [with_states $discovered $model]] found
    set preambles [dict get $::epocharc::char::preambles short]
    set base_spec [dict create kit $kit temp $temp cell $record stop follow search illinois loads row \
        preamble [dict get $preambles delay] moving_preamble [dict get $preambles moving]]
    ::epocharc::models::wrapper $kit [::epocharc::models::cell_devices $record]

    set groups {}
    set present {}
    foreach group [delay_groups $found $cell_name] {
        set arc_id [dict get $group arc]
        set edge [dict get $group edge]
        if {[dict exists $requests $arc_id $edge]} {
            dict set group wanted [dict get $requests $arc_id $edge]
            lappend groups $group
            lappend present [list $arc_id $edge]
        }
    }
    dict for {arc_id edges} $requests {
        dict for {edge points} $edges {
            if {[list $arc_id $edge] ni $present} {
                ::epocharc::fail CHAR "delay_points: $cell_name has no confirmed delay arc $arc_id $edge"
            }
        }
    }

    set work [::epocharc::build_path work $corner $cell_name]
    file delete -force $work
    set jobs {}
    set index 0
    foreach group $groups {
        lappend jobs {*}[delay_jobs $group $index 1 $base_spec $work]
        incr index
    }
    set stats [dict create]
    set results [run_jobs [pool_jobs $jobs] $job_count stats]
    set failures {}
    foreach job $jobs {
        set result [dict get $results [dict get $job id]]
        set k [dict get $job group]
        if {![dict get $result ok]} {
            lappend failures "[dict get [lindex $groups $k] arc] [dict get [lindex $groups $k] edge]: [dict get $result error]"
            continue
        }
        set group [lindex $groups $k]
        foreach point [dict get $result points] {
            lassign $point slew load delay transition crossings
            dict set group points [dict get $job side] [key $slew $load] [list $delay $transition $crossings]
        }
        lset groups $k $group
    }
    if {[llength $failures]} {
        ::epocharc::fail CHAR "delay_points: $cell_name at $corner stopped: [join $failures {; }]"
    }

    set measured [dict create]
    foreach group $groups {
        set merged [merged_points $group]
        foreach point [dict get $group wanted] {
            lassign $point slew load
            dict set measured [dict get $group arc] [dict get $group edge] [key $slew $load] \
                [point $merged $slew $load]
        }
    }
    return [list $measured $stats]
}
