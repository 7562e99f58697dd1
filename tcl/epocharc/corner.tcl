namespace eval ::epocharc::corner {
    # forms in the order the library prefers them
    variable forms {calibrated fits_only}

    # scaled corners by name: their temperature, source corners and, for
    # each cell, arc and table, the values of each form and the direct entries
    variable scaled [dict create]

    # stage factors of the cell being scaled, cleared for each cell
    variable memo
    array set memo {}
}

# the corner that ngspice runs at the scaled corner's conditions
proc ::epocharc::corner::direct_name {corner} {
    set conditions [::epocharc::kit::parse_corner $corner]
    if {![regexp {^(.*)_[A-Za-z0-9]+$} $corner -> base] || [dict get $conditions suffix] eq ""} {
        ::epocharc::fail SCALE "$corner is not a scaled corner (expected a suffix such as _scaled)"
    }
    return $base
}

proc ::epocharc::corner::corner_temperature {corner} {
    return [dict get [::epocharc::kit::parse_corner $corner] temp]
}

# device list {model width} of named devices of a cell record
proc ::epocharc::corner::device_list {record names} {
    set result {}
    foreach name $names {
        set found 0
        foreach device [dict get $record devices] {
            if {[dict get $device name] eq $name} {
                lappend result [list [dict get $device model] [dict get $device w]]
                set found 1
                break
            }
        }
        if {!$found} {
            ::epocharc::fail SCALE "[dict get $record name] has no device $name"
        }
    }
    return $result
}

# Switch-level view of one stimulus: the levels after the related edge,
# the moving nodes with their final levels, and the related pin's edge.
proc ::epocharc::corner::stimulus_view {model stimulus} {
    lassign [::epocharc::char::after_steps $model $stimulus] vector values
    set related ""
    foreach event [dict get $stimulus events] {
        dict set vector [dict get $event pin] [expr {[dict get $event edge] eq "rise" ? 1 : 0}]
        if {[dict get $event role] eq "related"} {
            set related [list [dict get $event pin] [dict get $event edge]]
        }
    }
    if {$related eq ""} {
        ::epocharc::fail SCALE "the stimulus has no related event"
    }
    set after [::epocharc::switch_eval $model $vector -previous $values]
    return [dict create after $after moving [::epocharc::char::switching_nodes $model $stimulus] \
        related $related output [dict get $stimulus output] to [dict get $stimulus to]]
}

# The chain of stages from the related pin to the output at one entry.
# Walking back from the output, each node's predecessor is the gate input
# of its stage that crossed last before it, the related pin at time zero.
# A slow ramp can move a node before the pin's own 50% crossing, so the
# pin is taken whenever it gates the stage, and a share can be negative.
proc ::epocharc::corner::stage_chain {stages view crossings delay} {
    lassign [dict get $view related] pin
    set node [dict get $view output]
    set time $delay
    set edge [expr {[dict get $view to] ? "rise" : "fall"}]
    set chain {}
    for {set count 0} {$count <= [llength $stages]} {incr count} {
        set stage [::epocharc::stage_of_node $stages $node]
        if {![llength $stage]} {
            ::epocharc::fail SCALE "node $node belongs to no stage"
        }
        set best ""
        foreach input [dict get $stage gate_inputs] {
            if {$input eq $pin} {
                set at 0.0
            } elseif {[dict exists $crossings $input]} {
                set at [dict get $crossings $input]
                if {![::epocharc::is_number $at]} {
                    ::epocharc::fail SCALE "the crossing of $input is '$at', not a time"
                }
            } else {
                continue
            }
            if {($at < $time || $input eq $pin) && ($best eq "" || $at > [lindex $best 1])} {
                set best [list $input $at]
            }
        }
        if {$best eq ""} {
            ::epocharc::fail SCALE "no gate input of the stage of $node crossed before it"
        }
        lassign $best input at
        set chain [linsert $chain 0 [dict create node $node edge $edge share [expr {$time - $at}] \
            stage [dict get $stage id]]]
        if {$input eq $pin} {
            return $chain
        }
        set node $input
        set time $at
        set edge [expr {[dict get $view moving $input] ? "rise" : "fall"}]
    }
    ::epocharc::fail SCALE "the stage chain to [dict get $view output] does not reach $pin"
}

# the loop of a node whose keeper is never cut, if any
proc ::epocharc::corner::uncut_loop {loops node} {
    foreach loop $loops {
        if {$node in [dict get $loop nodes] && ![llength [dict get $loop cut]]} {
            return $loop
        }
    }
    return ""
}

# Temperature factor of one stage of a chain by a drive of
# ::epocharc::scale::drive. A node of a loop whose keeper stays enabled is
# written against it, in the appendix form.
proc ::epocharc::corner::stage_factor {context link celsius drive} {
    set key [list [dict get $link node] [dict get $link edge] $celsius [dict get $context label] $drive]
    set memo [dict get $context memo]
    if {[info exists ::epocharc::corner::memo($memo,$key)]} {
        return $::epocharc::corner::memo($memo,$key)
    }
    set model [dict get $context model]
    set record [dict get $context record]
    set after [dict get $context view after]
    set node [dict get $link node]
    set driver [device_list $record [::epocharc::switch_path $model $after $node]]
    if {![llength $driver]} {
        ::epocharc::fail SCALE "[dict get $record name]: no conducting path sets $node"
    }
    set fits [dict get $context fits]
    set vdd [dict get $context vdd]
    set loop [uncut_loop [dict get $context loops] $node]
    if {$loop ne ""} {
        # the keeper as it stands before the write: both loop nodes at
        # their old levels
        set opposite $after
        foreach loop_node [dict get $loop nodes] {
            dict set opposite $loop_node [expr {1 - [dict get $after $loop_node]}]
        }
        set keeper [device_list $record [::epocharc::switch_path $model $opposite $node]]
        if {![llength $keeper]} {
            ::epocharc::fail SCALE "[dict get $record name]: the keeper of $node has no conducting path"
        }
        set factor [::epocharc::scale::keeper_factor $driver $keeper [dict get $link edge] $fits $vdd $celsius $drive]
    } else {
        set factor [::epocharc::scale::stage_factor $driver [dict get $link edge] $fits $vdd $celsius $drive]
    }
    set ::epocharc::corner::memo($memo,$key) $factor
    return $factor
}

# devices of the first stage gated by the related pin
proc ::epocharc::corner::input_devices {record stages chain pin} {
    set stage_id [dict get [lindex $chain 0] stage]
    set names {}
    foreach stage $stages {
        if {[dict get $stage id] eq $stage_id} {
            set names [dict get $stage devices]
        }
    }
    set pull_down {}
    set pull_up {}
    foreach device [dict get $record devices] {
        if {[dict get $device name] ni $names || [dict get $device g] ne $pin} {
            continue
        }
        set item [list [dict get $device model] [dict get $device w]]
        if {[dict get $device type] eq "n"} {
            lappend pull_down $item
        } else {
            lappend pull_up $item
        }
    }
    if {![llength $pull_down] || ![llength $pull_up]} {
        ::epocharc::fail SCALE "[dict get $record name]: the first stage has no complementary pair on $pin"
    }
    return [list $pull_down $pull_up]
}

# The two terms of one entry at one temperature: the ramp term and the
# stage term by one drive, for a delay or a slew.
proc ::epocharc::corner::terms {context chain slew value kind celsius drive} {
    variable memo
    lassign [dict get $context view related] pin input_edge
    set record [dict get $context record]
    lassign [input_devices $record [dict get $context stages] $chain $pin] pull_down pull_up

    # the threshold search is the slow part, and repeats along a row
    set key [list ramp $pin $input_edge $pull_down $pull_up $slew $celsius]
    if {![info exists memo($key)]} {
        set memo($key) [::epocharc::scale::ramp_shift $input_edge $pull_down $pull_up [dict get $context fits] \
            [dict get $context vdd] $slew $celsius]
    }
    set ramp $memo($key)
    if {$kind eq "slew"} {
        set last [stage_factor $context [lindex $chain end] $celsius $drive]
        return [list $ramp [::epocharc::scale::slew_stage_term $value $last]]
    }
    set stage_term 0.0
    foreach link $chain {
        set stage_term [expr {$stage_term + [dict get $link share] * ([stage_factor $context $link $celsius $drive] - 1.0)}]
    }
    return [list $ramp $stage_term]
}

proc ::epocharc::corner::stimulus_of {arc edge label} {
    foreach stimulus [dict get $arc cases $edge] {
        if {[::epocharc::char::side_label [dict get $stimulus side]] eq $label} {
            return $stimulus
        }
    }
    ::epocharc::fail SCALE "[dict get $arc id] $edge has no side state '$label'"
}

proc ::epocharc::corner::table_value {measured arc_id name i j what} {
    if {![dict exists $measured arcs $arc_id $name values]} {
        ::epocharc::fail SCALE "$what has no $name for $arc_id"
    }
    set value [lindex [dict get $measured arcs $arc_id $name values] $i $j]
    if {![::epocharc::is_number $value]} {
        ::epocharc::fail SCALE "$what: $arc_id $name holds '$value' at row $i, column $j"
    }
    return $value
}

# Both forms of every delay and slew entry of one cell. Returns the
# scaled data of the cell and the entries to be run directly.
proc ::epocharc::corner::scale_cell {cell_name from calibration celsius fits vdd} {
    variable memo
    array unset memo
    set record [::epocharc::require_cell "scale_corner" $cell_name]
    set found $::epocharc::discovery($cell_name)
    set model [::epocharc::switch_model $record]
    set stages [dict get $found stages]
    set source [::epocharc::char::given_tables $from $cell_name]
    set calibrated_tables [lmap corner $calibration {::epocharc::char::given_tables $corner $cell_name}]
    set temperatures [lmap corner $calibration {corner_temperature $corner}]

    set cell_data [dict create]
    set direct_points [dict create]
    set views [dict create]
    foreach arc [dict get $found arcs] {
        set arc_id [dict get $arc id]
        if {[::epocharc::char::arc_class [dict get $arc timing_type]] ne "delay"
                || ![dict exists $source arcs $arc_id]} {
            continue
        }
        dict for {edge stimuli} [dict get $arc cases] {
            set delay_name cell_$edge
            set slew_name ${edge}_transition
            if {![dict exists $source arcs $arc_id $delay_name]} {
                continue
            }
            set table [dict get $source arcs $arc_id $delay_name]
            set slews [dict get $table index_1]
            set loads [dict get $table index_2]
            foreach {name kind} [list $delay_name delay $slew_name slew] {
                foreach form $::epocharc::corner::forms {
                    dict set cell_data $arc_id $name $form {}
                }
                dict set cell_data $arc_id $name direct {}
                dict set cell_data $arc_id $name weights {}
                dict set cell_data $arc_id $name terms {}
            }
            for {set i 0} {$i < [llength $slews]} {incr i} {
                foreach form $::epocharc::corner::forms {
                    set rows($form,delay) {}
                    set rows($form,slew) {}
                }
                set direct_row {}
                set weight_rows(delay) {}
                set weight_rows(slew) {}
                set term_rows(delay) {}
                set term_rows(slew) {}
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set slew [lindex $slews $i]
                    set what "$cell_name $arc_id $edge at $slew ns, [lindex $loads $j] pF"
                    set delay [table_value $source $arc_id $delay_name $i $j "$cell_name at $from"]
                    set transition [table_value $source $arc_id $slew_name $i $j "$cell_name at $from"]
                    set label [lindex [dict get $table side] $i $j]
                    if {![dict exists $views $arc_id $edge $label]} {
                        dict set views $arc_id $edge $label [stimulus_view $model [stimulus_of $arc $edge $label]]
                    }
                    set view [dict get $views $arc_id $edge $label]
                    if {![dict exists $table crossings]} {
                        ::epocharc::fail SCALE "$cell_name $arc_id $delay_name at $from records no node crossings"
                    }
                    set crossings [lindex [dict get $table crossings] $i $j]
                    if {[catch {stage_chain $stages $view $crossings $delay} chain]} {
                        ::epocharc::fail SCALE "$what: $chain"
                    }
                    set context [dict create model $model record $record stages $stages \
                        loops [dict get $found loops] fits $fits vdd $vdd view $view label "$arc_id $edge $label" \
                        memo $cell_name]
                    foreach {kind value name} [list delay $delay $delay_name slew $transition $slew_name] {
                        # the calibrated form weighs the fitted drive's
                        # terms; the form from the fits alone adds the
                        # matched drive's (design review R26)
                        set items {}
                        foreach corner $calibration measured $calibrated_tables temperature $temperatures {
                            lassign [terms $context $chain $slew $value $kind $temperature fitted] ramp stage
                            lappend items [list [table_value $measured $arc_id $name $i $j "$cell_name at $corner"] \
                                $ramp $stage]
                        }
                        lassign [terms $context $chain $slew $value $kind $celsius fitted] ramp stage
                        if {[catch {::epocharc::scale::calibrate $value $items} weights]} {
                            ::epocharc::fail SCALE "$what, $name: $weights"
                        }
                        lappend rows(calibrated,$kind) [format %.6g \
                            [::epocharc::scale::calibrated $value $weights $ramp $stage]]
                        lassign [terms $context $chain $slew $value $kind $celsius matched] ramp stage
                        lappend term_rows($kind) [list $ramp $stage]
                        if {$kind eq "delay"} {
                            set fits_only [expr {$value + $ramp + $stage}]
                        } else {
                            set fits_only [expr {$value + $stage}]
                        }
                        lappend rows(fits_only,$kind) [format %.6g $fits_only]
                        lappend weight_rows($kind) $weights
                    }
                    set is_direct [::epocharc::scale::is_direct $delay $slew]
                    lappend direct_row $is_direct
                    if {$is_direct} {
                        set listed [expr {[dict exists $direct_points $arc_id $edge]
                            ? [dict get $direct_points $arc_id $edge] : {}}]
                        dict set direct_points $arc_id $edge [linsert $listed end [list $slew [lindex $loads $j]]]
                    }
                }
                foreach {name kind} [list $delay_name delay $slew_name slew] {
                    foreach form $::epocharc::corner::forms {
                        dict set cell_data $arc_id $name $form \
                            [linsert [dict get $cell_data $arc_id $name $form] end $rows($form,$kind)]
                    }
                    foreach {field row} [list direct $direct_row weights $weight_rows($kind) terms $term_rows($kind)] {
                        dict set cell_data $arc_id $name $field \
                            [linsert [dict get $cell_data $arc_id $name $field] end $row]
                    }
                }
            }
            foreach name [list $delay_name $slew_name] {
                dict set cell_data $arc_id $name index_1 $slews
                dict set cell_data $arc_id $name index_2 $loads
                dict set cell_data $arc_id $name side [dict get $source arcs $arc_id $name side]
            }
        }
    }
    return [list $cell_data $direct_points]
}

# the tables of one form, with the direct entries put in
proc ::epocharc::corner::form_table {data form measured arc_id edge} {
    set values [dict get $data $form]
    set slews [dict get $data index_1]
    set loads [dict get $data index_2]
    set kind [expr {[string match cell_* [dict get $data name]] ? 0 : 1}]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            if {![lindex [dict get $data direct] $i $j]} {
                continue
            }
            set key [::epocharc::char::key [lindex $slews $i] [lindex $loads $j]]
            if {![dict exists $measured $arc_id $edge $key]} {
                ::epocharc::fail SCALE "$arc_id $edge has no direct run at [lindex $slews $i] ns, [lindex $loads $j] pF"
            }
            lset values $i $j [format %.6g [lindex [dict get $measured $arc_id $edge $key] $kind]]
        }
    }
    return [dict create index_1 $slews index_2 $loads values $values side [dict get $data side]]
}

::epocharc::define_cmd_args "scale_corner" {-from corner -to corner -calibration {corner corner}\
    [-jobs count] [cell ...]}

proc ::epocharc::scale_corner {args} {
    variable tables
    parse_key_args "scale_corner" args keys {-from -to -calibration -jobs} flags {}
    foreach key {-from -to -calibration} {
        if {![info exists keys($key)]} {
            cmd_usage_error "scale_corner" "$key is required"
        }
    }
    if {[llength $keys(-calibration)] != 2} {
        cmd_usage_error "scale_corner" "-calibration takes two corners"
    }
    set job_count [expr {[info exists keys(-jobs)] ? $keys(-jobs) : ""}]
    set kit [require_kit "scale_corner"]
    set from $keys(-from)
    set to $keys(-to)
    set direct [::epocharc::corner::direct_name $to]
    set celsius [::epocharc::corner::corner_temperature $to]
    set fits $::epocharc::devices::fits
    if {![dict size $fits]} {
        fail SCALE "scale_corner: no device fits (run fit_devices first)"
    }
    set cell_names $args
    if {![llength $cell_names]} {
        foreach name [lsort [array names tables $from,*]] {
            lappend cell_names [lindex [split $name ,] 1]
        }
    }
    if {![llength $cell_names]} {
        fail SCALE "scale_corner: no cell has tables at $from"
    }

    # every source table present before anything runs
    foreach cell_name $cell_names {
        foreach corner [concat [list $from] $keys(-calibration)] {
            ::epocharc::char::given_tables $corner $cell_name
        }
    }

    # constraints and pin capacitance at the corner, seeded from the source
    set options [expr {$job_count eq "" ? {} : [list -jobs $job_count]}]
    char_arcs -corner $direct -kinds {pincap constraint} -seeds $from {*}$options {*}$cell_names

    set scaled [dict create temperature $celsius from $from calibration $keys(-calibration) direct $direct \
        cells [dict create]]
    foreach cell_name $cell_names {
        lassign [::epocharc::corner::scale_cell $cell_name $from $keys(-calibration) $celsius $fits \
            [dict get $kit vdd]] cell_data requests
        set measured {}
        set count 0
        if {[dict size $requests]} {
            lassign [::epocharc::char::delay_points $cell_name $direct $celsius $job_count $requests] measured
            dict for {arc_id edges} $requests {
                dict for {edge points} $edges {
                    incr count [llength $points]
                }
            }
        }

        # every table of each form, and the calibrated form written until
        # the corner is judged
        set source [::epocharc::char::given_tables $from $cell_name]
        set at_corner [::epocharc::char::given_tables $direct $cell_name]
        dict for {arc_id names} $cell_data {
            dict for {name data} $names {
                set edge [regsub {^cell_|_transition$} $name ""]
                dict set data name $name
                foreach form $::epocharc::corner::forms {
                    dict set cell_data $arc_id $name tables $form \
                        [::epocharc::corner::form_table $data $form $measured $arc_id $edge]
                }
            }
        }
        set arcs [dict create]
        dict for {arc_id names} [dict get $at_corner arcs] {
            dict set arcs $arc_id $names
        }
        dict for {arc_id names} $cell_data {
            dict for {name data} $names {
                dict set arcs $arc_id $name [dict get $data tables calibrated]
            }
        }
        set pins [dict get $source pins]
        dict for {pin figures} [dict get $at_corner pins] {
            foreach figure {capacitance rise_capacitance fall_capacitance} {
                if {[dict exists $figures $figure]} {
                    dict set pins $pin $figure [dict get $figures $figure]
                }
            }
        }
        set omitted [dict merge [dict get $source omitted] [dict get $at_corner omitted]]
        set tables($to,$cell_name) [dict create cell $cell_name corner $to arcs $arcs pins $pins \
            omitted $omitted forms [dict create]]
        dict set scaled cells $cell_name [dict create data $cell_data direct $requests measured $measured]
        note "scale_corner $cell_name $to: [dict size $cell_data] delay arcs scaled from $from in both forms,\
            $count entries run directly at $celsius C"
    }
    dict set ::epocharc::corner::scaled $to $scaled
    return $scaled
}

# header comment of a scaled corner's library: how it was made, the form
# of each arc and the entries run directly
proc ::epocharc::corner::comment {corner} {
    if {![dict exists $::epocharc::corner::scaled $corner]} {
        ::epocharc::fail SCALE "$corner is not scaled"
    }
    set scaled [dict get $::epocharc::corner::scaled $corner]
    set forms {}
    set direct {}
    dict for {cell_name cell} [dict get $scaled cells] {
        if {![info exists ::epocharc::tables($corner,$cell_name)]} {
            continue
        }
        set measured $::epocharc::tables($corner,$cell_name)
        dict for {arc_id form} [dict get $measured forms] {
            lappend forms "$cell_name $arc_id $form"
        }
        dict for {arc_id edges} [dict get $cell direct] {
            dict for {edge points} $edges {
                lappend direct "$cell_name $arc_id $edge at [llength $points]\
                    [expr {[llength $points] == 1 ? "point" : "points"}]"
            }
        }
    }
    set text "Delay and slew tables are scaled from [dict get $scaled from] to [dict get $scaled temperature] C\
        by scale_corner with the device fits of fit_devices, with weights fitted to\
        [join [dict get $scaled calibration] { and }], and judged at [dict get $scaled temperature] C by judge_corner.\
        Forms: [join $forms {, }]."
    if {[llength $direct]} {
        append text " Entries whose 25 C delay is below 15% of the input ramp are run at\
            [dict get $scaled temperature] C: [join $direct {, }]."
    }
    append text " Constraint, pulse-width and pin capacitance tables are characterised at\
        [dict get $scaled temperature] C, seeded from [dict get $scaled from]."
    return $text
}
