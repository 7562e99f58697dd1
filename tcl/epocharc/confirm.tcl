namespace eval ::epocharc::confirm {
    variable slew 0.1
    variable load 0.005
    variable step 5e-12
}

proc ::epocharc::confirm::file_name {arc_id} {
    return [regsub -all {[^A-Za-z0-9]+} $arc_id _]
}

# event times that sit well inside the passing side of every search
proc ::epocharc::confirm::params {stimulus form index class} {
    variable slew
    set entry [dict create slew $slew related_slew $slew constrained_slew $slew]
    switch -- $class {
        delay {
            set rmp [::epocharc::char::ramp $slew]
            set params [dict create]
            set number 0
            set time [expr {[dict get $form base] + $rmp / 2.0}]
            foreach event [dict get $stimulus events] {
                incr number
                dict set params tev_${index}_$number $time
                dict set params rmp_${index}_$number $rmp
                set time [expr {$time + $rmp + 2e-9}]
            }
            return $params
        }
        constraint {
            return [::epocharc::char::search_params $entry $form $index $::epocharc::char::bracket constraint]
        }
        pulse {
            set width [expr {[::epocharc::char::ramp $slew] + $::epocharc::char::bracket}]
            return [::epocharc::char::search_params $entry $form $index $width pulse]
        }
    }
    ::epocharc::fail CONFIRM "no confirmation timing for class $class"
}

# the pins of one instance are driven from the case sources when sel=1 and
# from the opposite ones when sel=0; a lone case drives the pins directly
proc ::epocharc::confirm::instance_lines {cell forms output} {
    variable load
    set lines {}
    set alone [expr {![dict exists $forms 2]}]
    foreach index [dict keys $forms] {
        dict for {pin points} [dict get $forms $index corners] {
            set net [::epocharc::char::node $pin [expr {$alone ? 0 : $index}]]
            lappend lines "v$net $net 0 [::epocharc::char::pwl_text $points]"
        }
    }
    set nodes {}
    set supplies [dict get $cell supplies]
    foreach port [dict get $cell ports] {
        if {[dict exists $supplies $port]} {
            lappend nodes [expr {[dict get $supplies $port] in {primary_power nwell} ? "vpwr" : "vgnd"}]
            continue
        }
        set pin_node [::epocharc::char::node $port 0]
        lappend nodes $pin_node
        if {!$alone && $port in [dict get $cell inputs]} {
            set middle [string tolower $port]_m
            lappend lines \
                "e${pin_node}_case $pin_node $middle [::epocharc::char::node $port 1] 0 {sel}" \
                "e${pin_node}_opposite $middle 0 [::epocharc::char::node $port 2] 0 {1-sel}"
        }
    }
    lappend lines "x0 [join $nodes] [dict get $cell name]" \
        "cl_0 [::epocharc::char::node $output 0] 0 [format %.6g [expr {$load * 1e-12}]]"
    return $lines
}

proc ::epocharc::confirm::write_deck {found cell kit arc folder} {
    variable step
    set arc_id [dict get $arc id]
    set class [::epocharc::char::arc_class [dict get $arc timing_type]]
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set vdd [dict get $kit vdd]

    set case [lindex [dict get $arc cases] 1 0]
    if {$case eq ""} {
        ::epocharc::fail CONFIRM "confirm_arcs: arc $arc_id has no case stimulus"
    }
    # an output that follows the related pin alone has no state that blocks it
    if {[dict exists $arc opposite] && [dict get $arc opposite] ne ""} {
        set opposite [dict get $arc opposite]
        if {[dict get $case output] ne [dict get $opposite output]} {
            ::epocharc::fail CONFIRM "confirm_arcs: arc $arc_id observes [dict get $case output] in its case\
                and [dict get $opposite output] in its opposite"
        }
        set stimuli [list $case $opposite]
        set names {case opposite}
    } elseif {[dict get $arc timing_type] eq "combinational" && ![dict size [dict get $case side]]} {
        set stimuli [list $case]
        set names {case}
    } else {
        ::epocharc::fail CONFIRM "confirm_arcs: arc $arc_id has no opposite stimulus"
    }

    set forms [dict create]
    set params [dict create]
    set stop 0.0
    foreach index {1 2} stimulus $stimuli name $names {
        if {$stimulus eq ""} {
            break
        }
        set form [::epocharc::char::stimulus_pwl $stimulus $index $inputs $outputs $vdd "$arc_id $name"]
        set these [params $stimulus $form $index $class]
        ::epocharc::char::pwl_times [dict get $form corners] $these "$arc_id $name"
        lassign [::epocharc::char::event_window $form $these] start finish related
        dict set forms $index $form
        set params [dict merge $params $these]
        set stop [expr {max($stop, $finish + [dict get $::epocharc::char::timing after])}]
    }

    set name [file_name $arc_id]
    set cell_file [file tail [::epocharc::char::netlist_copy $cell $folder]]
    set output [dict get $case output]
    set nodes [list [::epocharc::char::wave_key [::epocharc::char::node $output 0]]]
    foreach pin $inputs {
        lappend nodes [::epocharc::char::wave_key [::epocharc::char::node $pin 0]]
    }
    set text [::epocharc::deck::fill [expr {[llength $stimuli] == 1 ? "confirm_alone" : "confirm"}] [dict create \
        TITLE "$arc_id of [dict get $cell name]" \
        HEADER [::epocharc::deck::header $kit [dict get $kit temp] $cell_file \
            [::epocharc::models::cell_devices $cell]] \
        VDD $vdd \
        PARAMS [join [::epocharc::char::param_lines $params] \n] \
        INSTANCES [join [instance_lines $cell $forms $output] \n] \
        STEP [format %.6g $step] \
        STOP [format %.6g $stop] \
        CASE_DATA $name.case.txt \
        OPPOSITE_DATA $name.opposite.txt \
        NODES [join $nodes]]]
    set path [file join $folder $name.sp]
    ::epocharc::write_text $path $text
    set data [lmap run $names {file join $folder $name.$run.txt}]
    return [dict create arc $arc_id path $path stop $stop nodes $nodes output $output \
        stimuli $stimuli names $names forms $forms params $params data $data]
}

# one batch run
proc ::epocharc::confirm::run_deck {path data} {
    foreach file $data {
        file delete -force $file
    }
    lassign [::epocharc::spice::run_batch $path [file rootname $path].log] status output
    if {$status} {
        return [dict create ok 0 error "ngspice stopped on $path: [lindex [split [string trim $output] \n] end]"]
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp -nocase {simulation interrupted|aborted} $line]} {
            return [dict create ok 0 error "ngspice reported on $path: [string trim $line]"]
        }
    }
    foreach file $data {
        if {![file exists $file] || [file size $file] == 0} {
            return [dict create ok 0 error "ngspice wrote no $file for $path"]
        }
    }
    return [dict create ok 1]
}

# verdict of one transient
proc ::epocharc::confirm::judge {wave node stimulus form params stop vdd} {
    lassign [::epocharc::char::event_window $form $params] start finish related
    set events [dict get $form events]
    set anchor [lindex $events 0]
    foreach event $events {
        if {[dict get $event role] eq "related"} {
            set anchor $event
        }
    }
    set cause [dict get $params [dict get $anchor time]]
    set spec [dict create vdd $vdd from [dict get $stimulus from] to [dict get $stimulus to] \
        start $start end [expr {$stop - 1e-12}] cause $cause reference ""]
    set output [dict get $stimulus output]
    if {[dict get $stimulus from] == [dict get $stimulus to]} {
        set verdict [::epocharc::criteria::stay $wave $node $spec]
        lassign [::epocharc::wave::extremes $wave $node $start [dict get $spec end]] low high
        set worst [expr {[dict get $stimulus from] ? $vdd - $low : $high}]
        set figures [format "%s moves %.3f V at most from its %s rail" $output $worst \
            [::epocharc::criteria::rail_name [dict get $stimulus from]]]
        return [dict create pass [dict get $verdict pass] figures $figures reason [dict get $verdict reason]]
    }
    set verdict [::epocharc::criteria::capture $wave $node $spec]
    set final [::epocharc::wave::value $wave $node [dict get $spec end]]
    if {[dict get $verdict delay] ne ""} {
        set figures [format "%s crosses 50%% %s %.4f ns after the %s %s edge, ends at %.3f V" $output \
            [expr {[dict get $stimulus to] ? "rising" : "falling"}] [expr {[dict get $verdict delay] * 1e9}] \
            [dict get $anchor pin] [dict get $anchor edge] $final]
    } else {
        set figures [format "%s ends at %.3f V" $output $final]
    }
    return [dict create pass [dict get $verdict pass] figures $figures reason [dict get $verdict reason]]
}

proc ::epocharc::confirm::check {deck run vdd} {
    set arc_id [dict get $deck arc]
    if {![dict get $run ok]} {
        return [dict create pass 0 case "" opposite "" reason [dict get $run error]]
    }
    set result [dict create pass 1 reason "" opposite ""]
    foreach index {1 2} name [dict get $deck names] file [dict get $deck data] stimulus [dict get $deck stimuli] {
        if {$name eq ""} {
            break
        }
        if {[catch {
            set wave [::epocharc::wave::read_file $file [dict get $deck nodes]]
            judge $wave [lindex [dict get $deck nodes] 0] $stimulus [dict get $deck forms $index] \
                [dict get $deck params] [dict get $deck stop] $vdd
        } verdict]} {
            return [dict create pass 0 case "" opposite "" reason "$name: $verdict"]
        }
        dict set result $name [dict get $verdict figures]
        if {![dict get $verdict pass]} {
            dict set result pass 0
            dict append result reason "$name: [dict get $verdict reason]. "
        }
    }

    # exactly one run of the pair must move the output
    set moving [lmap stimulus [dict get $deck stimuli] {
        expr {[dict get $stimulus from] != [dict get $stimulus to]}
    }]
    if {$moving eq {0}} {
        dict set result pass 0
        dict append result reason "the case does not switch [dict get $deck output], so it shows no arc."
    } elseif {$moving eq {0 0}} {
        dict set result pass 0
        dict append result reason "neither run switches [dict get $deck output], so the pair shows no arc."
    } elseif {$moving eq {1 1}} {
        dict set result pass 0
        dict append result reason "both runs switch [dict get $deck output], so the pair shows no blocked state."
    }
    dict set result reason [string trim [dict get $result reason]]
    return $result
}

::epocharc::define_cmd_args "confirm_arcs" {[-jobs count] cell}

proc ::epocharc::confirm_arcs {args} {
    variable discovery
    variable confirmations
    parse_key_args "confirm_arcs" args keys {-jobs} flags {}
    check_argc "confirm_arcs" $args 1
    set cell_name [lindex $args 0]
    set kit [require_kit "confirm_arcs"]
    set cell [require_cell "confirm_arcs" $cell_name]
    if {![info exists discovery($cell_name)]} {
        fail CONFIRM "confirm_arcs: $cell_name has no discovery (run discover_arcs first)"
    }
    set found $discovery($cell_name)
    set folder [build_path confirm $cell_name]
    file delete -force $folder
    file mkdir $folder

    # decks; an arc that gets none is a failed confirmation, not a stop
    set decks {}
    set refused [dict create]
    foreach arc [dict get $found arcs] {
        if {[catch {::epocharc::confirm::write_deck $found $cell $kit $arc $folder} deck caught]} {
            if {[lindex [dict get $caught -errorcode] 0] ne "EPOCHARC"} {
                return -options $caught $deck
            }
            dict set refused [dict get $arc id] $deck
            continue
        }
        lappend decks $deck
    }
    if {![llength [dict get $found arcs]]} {
        fail CONFIRM "confirm_arcs: $cell_name has no arcs to confirm"
    }

    # runs, in parallel where asked
    set jobs {}
    foreach deck $decks {
        set id [::epocharc::confirm::file_name [dict get $deck arc]]
        lappend jobs [dict create id $id folder [build_path work confirm $cell_name $id] \
            command [list ::epocharc::confirm::run_deck [dict get $deck path] [dict get $deck data]]]
    }
    set options {}
    if {[info exists keys(-jobs)]} {
        if {![string is integer -strict $keys(-jobs)] || $keys(-jobs) < 1} {
            cmd_usage_error "confirm_arcs" "-jobs must be a positive integer"
        }
        set options [list -jobs $keys(-jobs)]
    }
    set runs [expr {[llength $jobs] ? [::epocharc::pool::run $jobs {*}$options] : {}}]

    # verdicts
    set arcs [dict create]
    set lines {}
    set passed 0
    dict for {arc_id reason} $refused {
        dict set arcs $arc_id [dict create pass 0 case "" opposite "" reason "no deck: $reason" deck ""]
        lappend lines "$arc_id FAIL: no deck: $reason"
    }
    foreach deck $decks job $jobs {
        set result [::epocharc::confirm::check $deck [dict get $runs [dict get $job id]] [dict get $kit vdd]]
        dict set result deck [dict get $deck path]
        dict set arcs [dict get $deck arc] $result
        if {[dict get $result opposite] eq ""} {
            dict set result opposite "none, [dict get $deck output] follows the related pin alone"
        }
        if {[dict get $result pass]} {
            incr passed
            lappend lines "[dict get $deck arc] pass: case [dict get $result case]; opposite [dict get $result opposite]"
        } else {
            set line "[dict get $deck arc] FAIL: [dict get $result reason]"
            if {[dict get $result case] ne ""} {
                append line " Case [dict get $result case]; opposite [dict get $result opposite]"
            }
            lappend lines $line
        }
    }
    set total [dict size $arcs]
    set failed [expr {$total - $passed}]
    set report [build_path reports confirm $cell_name.txt]
    write_text $report "[join $lines \n]\n$cell_name: $passed of $total arcs confirmed, $failed failed\n"
    set confirmations($cell_name) [dict create cell $cell_name arcs $arcs passed $passed failed $failed \
        report $report]
    write_text [build_path confirm $cell_name.json] "[json_value $confirmations($cell_name) \
        {object {cell string passed number failed number report string
            arcs {dict {object {pass bool case string opposite string reason string deck string}}}}}]\n"
    foreach line $lines {
        note "confirm_arcs $cell_name $line"
    }

    # a cell with no confirmed arc is refused, so that the flow leaves it out
    if {!$passed} {
        set first [lindex [dict keys $arcs] 0]
        fail REFUSE "confirm_arcs: $cell_name: all $total arcs failed their confirmation,\
            $first first: [dict get $arcs $first reason]"
    }
    return $confirmations($cell_name)
}
