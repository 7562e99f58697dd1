# pin capacitance
proc ::epocharc::char::inactive_levels {found} {
    set levels [dict create]
    set group [dict get $found group]
    if {![dict exists $group attributes]} {
        return $levels
    }
    foreach name {clear preset} {
        if {![dict exists $group attributes $name]} {
            continue
        }
        set text [string trim [dict get $group attributes $name]]
        if {[regexp {^!\s*([A-Za-z_][A-Za-z0-9_]*)$} $text -> pin] ||
            [regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*'$} $text -> pin]} {
            dict set levels $pin 1
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)$} $text -> pin]} {
            dict set levels $pin 0
        } else {
            ::epocharc::fail STIMULUS "$name '$text' is not a single pin, so its inactive level is unknown"
        }
    }
    return $levels
}

# other inputs low, asynchronous pins inactive, or the side state of a
# combinational arc from the pin
proc ::epocharc::char::pincap_stimulus {found pin} {
    set inputs [dict get $found inputs]
    set start ""
    foreach arc [dict get $found arcs] {
        dict for {edge stimuli} [dict get $arc cases] {
            if {[llength $stimuli]} {
                set start [lindex $stimuli 0]
                break
            }
        }
        if {$start ne ""} {
            break
        }
    }
    if {$start eq ""} {
        ::epocharc::fail STIMULUS "[dict get $found cell] has no stimulus to start from"
    }
    set steps [dict get $start steps]
    set levels [dict create]
    foreach step $steps {
        set levels [dict merge $levels $step]
    }
    set inactive [inactive_levels $found]
    set side [dict create]
    foreach other $inputs {
        if {$other eq $pin} {
            continue
        }
        dict set side $other [expr {[dict exists $inactive $other] ? [dict get $inactive $other] : 0}]
    }

    # A pin that passes its edge straight to an output is measured in the
    # side state of that arc, where the load it sees includes the Miller
    # charge of the stage it drives. With the other inputs low, nand2_1's A
    # sees its series device cut off and draws 1.81 fF against 2.32 fF in
    # the kit's table.
    foreach arc [dict get $found arcs] {
        if {[dict get $arc related_pin] eq $pin && [dict get $arc timing_type] eq "combinational"} {
            set side [dict merge $side [dict get [lindex [dict values [dict get $arc cases]] 0 0] side]]
            break
        }
    }
    foreach {name level} [concat $side [list $pin 0]] {
        if {[dict get $levels $name] != $level} {
            lappend steps [list $name $level]
            dict set levels $name $level
        }
    }
    set output [lindex [dict get $found outputs] 0]
    return [dict create side $side steps $steps \
        events [list [list pin $pin edge rise role related] [list pin $pin edge fall role related]] \
        output $output from 0 to 0]
}

proc ::epocharc::char::pincap_job {spec} {
    guarded {
        variable pincap_slew
        variable pincap_step
        variable timing
        set kit [dict get $spec kit]
        set cell [dict get $spec cell]
        set vdd [dict get $kit vdd]
        set pins [dict get $spec pins]
        set rmp [ramp $pincap_slew]
        set gap [expr {$rmp + 3e-9}]

        set params [dict create]
        set instances {}
        set index 0
        set stop 0.0
        dict for {pin stimulus} $pins {
            incr index
            lappend instances [dict create stimulus $stimulus]
            set form [stimulus_pwl $stimulus $index [dict get $cell inputs] [dict get $cell outputs] $vdd \
                "$pin capacitance" [preamble $spec]]
            set first [expr {[dict get $form base] + $rmp / 2.0}]
            set params [dict merge $params [dict create tev_${index}_1 $first rmp_${index}_1 $rmp \
                tev_${index}_2 [expr {$first + $gap}] rmp_${index}_2 $rmp]]
            set stop [expr {max($stop, $first + 2.0 * $gap)}]
        }
        set deck [write_deck pincap [dict get $spec title] $spec $instances $params \
            [dict create STEP [format %.6g $pincap_step]]]
        set path [dict get $deck path]
        set nodes {}
        set index 0
        foreach pin [dict keys $pins] {
            incr index
            lappend nodes "i(v[node $pin $index])"
        }

        set session [::epocharc::spice::open $path]
        set wave [::epocharc::spice::tran $session -params $params -stop $stop -step $pincap_step -nodes $nodes]
        ::epocharc::spice::close $session

        set result [dict create]
        set index 0
        foreach pin [dict keys $pins] node $nodes {
            incr index
            # Charge is taken only while the pin ramps, so that each edge keeps its
            # own Miller share. Over a settled edge rise and fall would be equal.
            set rise_start [expr {[dict get $params tev_${index}_1] - $rmp / 2.0}]
            set fall_start [expr {[dict get $params tev_${index}_2] - $rmp / 2.0}]
            set rise [expr {abs([::epocharc::wave::integral $wave $node $rise_start \
                [expr {$rise_start + $rmp}]]) / $vdd * 1e12}]
            set fall [expr {abs([::epocharc::wave::integral $wave $node $fall_start \
                [expr {$fall_start + $rmp}]]) / $vdd * 1e12}]
            dict set result $pin [dict create rise_capacitance $rise fall_capacitance $fall \
                capacitance [expr {($rise + $fall) / 2.0}]]
        }
        dict create pins $result
    }
}
