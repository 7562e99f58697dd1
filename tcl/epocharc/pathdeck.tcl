# pins, functions and the flip-flop of one library cell
proc ::epocharc::paths::cell_model {library cell_name} {
    set group [::epocharc::libread::read_cell $library $cell_name]
    set inputs {}
    set functions [dict create]
    foreach pin [::epocharc::libread::groups $group pin] {
        set name [::epocharc::libread::name $pin]
        switch -- [::epocharc::libread::attribute $pin direction ""] {
            input { lappend inputs $name }
            output {
                set function [::epocharc::libread::attribute $pin function ""]
                if {$function ne ""} {
                    dict set functions $name [::epocharc::logic::parse $function]
                }
            }
        }
    }
    set model [dict create name $cell_name inputs $inputs functions $functions ff {}]
    set flops [::epocharc::libread::groups $group ff]
    if {[llength $flops] > 1} {
        ::epocharc::fail PATHS "$cell_name has [llength $flops] ff groups"
    }
    if {[llength $flops]} {
        set flop [lindex $flops 0]
        lassign [dict get $flop args] state inverse
        set ff [dict create state $state inverse $inverse]
        foreach key {clocked_on next_state} {
            dict set ff $key [::epocharc::logic::parse [::epocharc::libread::attribute $flop $key]]
        }
        foreach key {clear preset} {
            set text [::epocharc::libread::attribute $flop $key ""]
            dict set ff $key [expr {$text eq "" ? "" : [::epocharc::logic::parse $text]}]
        }
        dict set model ff $ff
    }
    return $model
}

proc ::epocharc::paths::clock_pins {model} {
    if {![dict size [dict get $model ff]]} {
        return {}
    }
    return [::epocharc::logic::variables [dict get $model ff clocked_on]]
}

# clear and preset are inactive whatever the given pins hold
proc ::epocharc::paths::inactive {model values free} {
    set ff [dict get $model ff]
    if {![dict size $ff]} {
        return 1
    }
    foreach key {clear preset} {
        set tree [dict get $ff $key]
        if {$tree eq ""} {
            continue
        }
        foreach level {0 1} {
            set trial $values
            foreach pin $free {
                dict set trial $pin $level
            }
            foreach pin [dict get $model inputs] {
                if {![dict exists $trial $pin]} {
                    dict set trial $pin 0
                }
            }
            if {[::epocharc::logic::evaluate $tree $trial]} {
                return 0
            }
        }
    }
    return 1
}

# side inputs of a cell stage that make the output follow the path input
# in the reported directions, in counting order
proc ::epocharc::paths::side_states {model input output input_edge output_edge} {
    set cell [dict get $model name]
    if {![dict exists $model functions $output]} {
        ::epocharc::fail PATHS "$cell has no function on $output"
    }
    set function [dict get $model functions $output]
    set sides [lsearch -all -inline -exact -not [dict get $model inputs] $input]
    set before [start_level $input_edge]
    set wanted [start_level $output_edge]
    set states {}
    for {set row 0} {$row < (1 << [llength $sides])} {incr row} {
        set values [::epocharc::logic::row_values $sides $row]
        dict set values $input $before
        set first [::epocharc::logic::evaluate $function $values]
        dict set values $input [expr {!$before}]
        set second [::epocharc::logic::evaluate $function $values]
        if {$first == $wanted && $second != $wanted} {
            dict unset values $input
            lappend states $values
        }
    }
    if {![llength $states]} {
        ::epocharc::fail PATHS "no side state of $cell makes $output $output_edge after $input $input_edge"
    }
    return $states
}

proc ::epocharc::paths::side_values {model input output input_edge output_edge} {
    return [lindex [side_states $model $input $output $input_edge $output_edge] 0]
}

# Every combination of the stages' side states, because the library holds
# the slowest side state at each entry and the path is compared with the
# slowest combination. More than the limit fails rather than sampling.
proc ::epocharc::paths::side_combinations {path models} {
    variable side_limit
    set pins [dict get $path pins]
    set combinations [list {}]
    for {set position 2} {$position + 1 < [llength $pins]} {incr position 2} {
        set input [lindex $pins $position]
        set output [lindex $pins $position+1]
        set states [side_states [dict get $models [dict get $input cell]] [dict get $input port] \
            [dict get $output port] [dict get $input edge] [dict get $output edge]]
        set grown {}
        foreach combination $combinations {
            foreach state $states {
                lappend grown [concat $combination [list $state]]
            }
        }
        set combinations $grown
        if {[llength $combinations] > $side_limit} {
            ::epocharc::fail PATHS "the path from [dict get $path launch] has more than $side_limit\
                combinations of side states"
        }
    }
    return $combinations
}

# the data pin that the launch register toggles, its levels before and
# after the launch edge, and the other inputs held
proc ::epocharc::paths::launch_values {model clock output output_edge} {
    set cell [dict get $model name]
    set ff [dict get $model ff]
    if {![dict size $ff]} {
        ::epocharc::fail PATHS "$cell launches a path but is not a flip-flop"
    }
    if {[dict get $ff clocked_on] ne [list var $clock]} {
        ::epocharc::fail PATHS "$cell is not clocked on the rising edge of $clock"
    }
    if {![dict exists $model functions $output]} {
        ::epocharc::fail PATHS "$cell has no function on $output"
    }
    set function [dict get $model functions $output]
    set target [expr {![start_level $output_edge]}]
    set others [lsearch -all -inline -exact -not [dict get $model inputs] $clock]
    foreach toggle [lsort [::epocharc::logic::variables [dict get $ff next_state]]] {
        if {$toggle ni $others} {
            continue
        }
        set sides [lsearch -all -inline -exact -not $others $toggle]
        for {set row 0} {$row < (1 << [llength $sides])} {incr row} {
            set values [::epocharc::logic::row_values $sides $row]
            if {![inactive $model $values [list $toggle]]} {
                continue
            }
            set levels {}
            foreach level {0 1} {
                dict set values $toggle $level
                set next [::epocharc::logic::evaluate [dict get $ff next_state] $values]
                lappend levels [::epocharc::logic::evaluate $function \
                    [dict create [dict get $ff state] $next [dict get $ff inverse] [expr {!$next}]]]
            }
            dict unset values $toggle
            if {[lindex $levels 0] != [lindex $levels 1]} {
                set after [expr {[lindex $levels 1] == $target}]
                return [dict create pin $toggle before [expr {!$after}] after $after sides $values]
            }
        }
    }
    ::epocharc::fail PATHS "no data pin of $cell moves $output"
}

# inputs of a load copy other than its loading pin and its clock
proc ::epocharc::paths::quiet_values {model pin} {
    set others {}
    foreach name [dict get $model inputs] {
        if {$name ne $pin && $name ni [clock_pins $model]} {
            lappend others $name
        }
    }
    set free [expr {$pin in [dict get $model inputs] ? [list $pin] : {}}]
    for {set row 0} {$row < (1 << [llength $others])} {incr row} {
        set values [::epocharc::logic::row_values $others $row]
        if {[inactive $model $values $free]} {
            return $values
        }
    }
    ::epocharc::fail PATHS "no input state of [dict get $model name] keeps its clear and preset off"
}

# full ramp of a library slew, by the slew thresholds and derate
proc ::epocharc::paths::ramp {kit slew edge} {
    set thresholds [dict get $kit thresholds]
    set span [expr {([dict get $thresholds slew_upper_$edge] - [dict get $thresholds slew_lower_$edge]) / 100.0}]
    return [expr {$slew * 1e-9 * [dict get $thresholds slew_derate] / $span}]
}

proc ::epocharc::paths::level {kit kind edge} {
    return [expr {[dict get $kit vdd] * [dict get $kit thresholds ${kind}_$edge] / 100.0}]
}

proc ::epocharc::paths::node_name {net} {
    return "n_[regsub -all {[^A-Za-z0-9_]} $net _]"
}

proc ::epocharc::paths::instance_line {name cell connections} {
    set nodes {}
    set supplies [dict get $cell supplies]
    foreach port [dict get $cell ports] {
        if {[dict exists $supplies $port]} {
            lappend nodes [expr {[dict get $supplies $port] in {primary_power nwell} ? "vpwr" : "vgnd"}]
        } elseif {[dict exists $connections $port]} {
            lappend nodes [dict get $connections $port]
        } else {
            ::epocharc::fail PATHS "instance $name of [dict get $cell name] leaves $port unconnected"
        }
    }
    return "x$name [join $nodes] [dict get $cell name]"
}

proc ::epocharc::paths::tie {values} {
    set result [dict create]
    dict for {pin level} $values {
        dict set result $pin [expr {$level ? "vpwr" : "vgnd"}]
    }
    return $result
}

# outputs that the deck leaves open get nodes of their own
proc ::epocharc::paths::open_outputs {cell connections prefix} {
    foreach port [dict get $cell outputs] {
        if {![dict exists $connections $port]} {
            dict set connections $port ${prefix}_[string tolower $port]
        }
    }
    return $connections
}

# The launch register is clocked twice, and its data pin is driven by a
# source of its own that changes between the edges, because the state that
# the operating point finds is unknown. The first edge sets the register and
# the second moves the path the reported way. A copy of the register loads
# the net that feeds its data pin in the design.
proc ::epocharc::paths::write_deck {kit path nets models cell_file index folder {states {}} {deck_name ""}} {
    variable step
    variable lead
    set pins [dict get $path pins]
    set pin_net [pin_nets $nets]
    set where "path $index"

    # nodes of the path's nets
    set nodes [dict create]
    set owners [dict create]
    foreach pin $pins {
        set name [dict get $pin pin]
        if {![dict exists $pin_net $name]} {
            ::epocharc::fail PATHS "$where: no net report holds $name"
        }
        set net [dict get $pin_net $name]
        set node [node_name $net]
        if {[dict exists $owners $node] && [dict get $owners $node] ne $net} {
            ::epocharc::fail PATHS "$where: nets $net and [dict get $owners $node] give the same node $node"
        }
        dict set owners $node $net
        dict set nodes $name $node
    }
    set clock_pin [lindex $pins 0]
    set clock_node [dict get $nodes [dict get $clock_pin pin]]

    # timing
    set vdd [dict get $kit vdd]
    set period [expr {([dict get $path capture_time] - [dict get $path launch_time]) * 1e-9}]
    if {$period <= 0} {
        ::epocharc::fail PATHS "$where: the capture edge does not follow the launch edge"
    }
    set rise [ramp $kit [dict get $clock_pin slew] rise]
    set fall [ramp $kit [dict get $clock_pin slew] fall]
    set first $lead
    set second [expr {$first + $period}]
    set stop [expr {$second + $period}]
    set clock_points {}
    lappend clock_points [list 0 0] [list $first 0] [list [expr {$first + $rise}] $vdd] \
        [list [expr {$first + $period / 2}] $vdd] [list [expr {$first + $period / 2 + $fall}] 0] \
        [list $second 0] [list [expr {$second + $rise}] $vdd] \
        [list [expr {$second + $period / 2}] $vdd] [list [expr {$second + $period / 2 + $fall}] 0]

    # launch register
    set cells_used [dict create]
    set launch [dict get $path launch]
    set launch_cell [::epocharc::require_cell check_paths [dict get $clock_pin cell]]
    dict set cells_used [dict get $clock_pin cell] 1
    set launch_model [dict get $models [dict get $clock_pin cell]]
    set q_pin [lindex $pins 1]
    set launch_state [launch_values $launch_model [dict get $clock_pin port] [dict get $q_pin port] \
        [dict get $q_pin edge]]
    set data_time [expr {$first + $period / 4}]
    set data_points [list [list 0 [expr {[dict get $launch_state before] * $vdd}]] \
        [list $data_time [expr {[dict get $launch_state before] * $vdd}]] \
        [list [expr {$data_time + $rise}] [expr {[dict get $launch_state after] * $vdd}]]]
    set sources [list \
        "vclock $clock_node 0 [::epocharc::char::pwl_text $clock_points]" \
        "vlaunch_data launch_data 0 [::epocharc::char::pwl_text $data_points]"]
    set connections [tie [dict get $launch_state sides]]
    dict set connections [dict get $clock_pin port] $clock_node
    dict set connections [dict get $launch_state pin] launch_data
    dict set connections [dict get $q_pin port] [dict get $nodes [dict get $q_pin pin]]
    set instance [regsub -all {[^A-Za-z0-9_]} $launch _]
    set cells [list [instance_line $instance $launch_cell \
        [open_outputs $launch_cell $connections open_$instance]]]

    # cell stages
    set driven [list [dict get $q_pin pin]]
    set entered {}
    for {set position 2} {$position + 1 < [llength $pins]} {incr position 2} {
        set input [lindex $pins $position]
        set output [lindex $pins $position+1]
        set cell_name [dict get $input cell]
        set cell [::epocharc::require_cell check_paths $cell_name]
        dict set cells_used $cell_name 1
        if {[llength $states]} {
            set values [lindex $states [expr {$position / 2 - 1}]]
        } else {
            set values [side_values [dict get $models $cell_name] [dict get $input port] [dict get $output port] \
                [dict get $input edge] [dict get $output edge]]
        }
        set connections [tie $values]
        dict set connections [dict get $input port] [dict get $nodes [dict get $input pin]]
        dict set connections [dict get $output port] [dict get $nodes [dict get $output pin]]
        set instance [regsub -all {[^A-Za-z0-9_]} [dict get $input instance] _]
        lappend cells [instance_line $instance $cell [open_outputs $cell $connections open_$instance]]
        lappend driven [dict get $output pin]
        lappend entered [dict get $input pin]
    }

    # loads: every pin on a driven net other than the path's own next input,
    # the capture register's D among them
    set loads {}
    set count 0
    foreach driver $driven {
        set net [dict get $pin_net $driver]
        set node [node_name $net]
        foreach load [dict get $nets $net loads] {
            if {[dict get $load kind] eq "port"} {
                lappend loads [format "cload_%s %s 0 %.6g" [regsub -all {[^A-Za-z0-9_]} [dict get $load pin] _] \
                    $node [expr {[dict get $load cap] * [capacitance_unit $kit]}]]
                continue
            }
            if {[dict get $load pin] in $entered} {
                continue
            }
            set cell_name [dict get $load cell]
            if {![dict exists $models $cell_name]} {
                ::epocharc::fail PATHS "$where: no library model of $cell_name"
            }
            set cell [::epocharc::require_cell check_paths $cell_name]
            dict set cells_used $cell_name 1
            set model [dict get $models $cell_name]
            set connections [tie [quiet_values $model [dict get $load port]]]
            foreach clock [clock_pins $model] {
                dict set connections $clock $clock_node
            }
            dict set connections [dict get $load port] $node
            incr count
            set instance load${count}_[regsub -all {[^A-Za-z0-9_]} [dict get $load instance] _]
            lappend loads [instance_line $instance $cell [open_outputs $cell $connections open_$instance]]
        }
    }

    # the 50% crossing of every pin after the second clock edge
    set measures {}
    set names {}
    set from [expr {$first + 0.75 * $period}]
    set position 0
    foreach pin $pins {
        set kind [expr {$position % 2 ? "output" : "input"}]
        set name pin_$position
        lappend names $name
        lappend measures [format "meas tran %s when v(%s)=%.6g %s=1 from=%.6g" $name \
            [dict get $nodes [dict get $pin pin]] [level $kit $kind [dict get $pin edge]] [dict get $pin edge] $from]
        incr position
    }

    set devices [dict create]
    foreach cell_name [dict keys $cells_used] {
        set cell [::epocharc::require_cell check_paths $cell_name]
        set devices [dict merge $devices [::epocharc::models::cell_devices $cell]]
    }
    set devices [lsort -stride 2 $devices]
    set title "$launch to [dict get $path capture], [dict get [lindex $pins end] edge] at\
        [dict get [lindex $pins end] pin]"
    set held [concat {*}[lmap state $states {
        expr {[dict size $state] ? [lmap {pin level} $state {string cat $pin = $level}] : [continue]}
    }]]
    if {[llength $held]} {
        append title ", side pins [join $held {, }]"
    }
    set text [::epocharc::deck::fill path [dict create \
        TITLE $title \
        HEADER [::epocharc::deck::header $kit [dict get $kit temp] $cell_file $devices] \
        VDD $vdd \
        SOURCES [join $sources \n] \
        CELLS [join $cells \n] \
        LOADS [join $loads \n] \
        STEP [format %.6g $step] \
        STOP [format %.6g $stop] \
        MEASURES [join $measures \n]]]
    set deck [file join $folder [expr {$deck_name eq "" ? "path_$index" : $deck_name}].sp]
    ::epocharc::write_text $deck $text
    return [dict create deck $deck log [file rootname $deck].log names $names]
}

proc ::epocharc::paths::capacitance_unit {kit} {
    lassign [dict get $kit capacitive_load_unit] value unit
    switch -- $unit {
        pf { return [expr {$value * 1e-12}] }
        ff { return [expr {$value * 1e-15}] }
    }
    ::epocharc::fail PATHS "capacitive load unit $unit is not pf or ff"
}

# one batch run, in a pool worker
proc ::epocharc::paths::run_deck {deck log} {
    lassign [::epocharc::spice::run_batch $deck $log] status
    return [dict create status $status]
}

# measures of one path's log; the log must show the corner's temperature,
# no error and every measure exactly once
proc ::epocharc::paths::read_log {text names temperature} {
    set temperatures [regexp -all -inline -line {^Doing analysis at TEMP = (\S+) and TNOM} $text]
    if {![llength $temperatures]} {
        ::epocharc::fail PATHS "the log shows no analysis temperature"
    }
    foreach {line value} $temperatures {
        if {![string is double -strict $value] || abs($value - $temperature) > 1e-6} {
            ::epocharc::fail PATHS "ngspice ran at $value C, the corner is at $temperature C"
        }
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]
                || [regexp -nocase {timestep too small|simulation\(s\) aborted|singular matrix} $line]} {
            ::epocharc::fail PATHS "ngspice reported: [string trim $line]"
        }
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(pin_[0-9]+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            ::epocharc::fail PATHS "measure $name is logged twice"
        }
        if {![string is double -strict $value]} {
            ::epocharc::fail PATHS "measure $name is \"$value\", not a number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            ::epocharc::fail PATHS "measure $name is missing from the log"
        }
    }
    return $values
}
