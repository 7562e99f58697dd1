namespace eval ::epocharc {
    variable supply_roles {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
}

::epocharc::define_cmd_args "define_cell" {[-netlist path] cell}

proc ::epocharc::define_cell {args} {
    variable cells
    variable kit
    parse_key_args "define_cell" args keys {-netlist} flags {}
    check_argc "define_cell" $args 1
    set name [lindex $args 0]
    if {[info exists keys(-netlist)]} {
        set path [file normalize $keys(-netlist)]
    } else {
        if {![dict size $kit]} {
            fail NOKIT "define_cell: no kit is read and no -netlist is given (run read_kit first)"
        }
        set path [dict get $kit spice]
    }
    set record [cell_record [read_subckt $path $name]]
    set cells($name) $record
    return $record
}

proc ::epocharc::cell_record {subckt} {
    variable supply_roles
    set name [dict get $subckt name]
    set path [dict get $subckt path]
    set ports [dict get $subckt ports]
    set devices [dict get $subckt devices]

    set supplies {}
    dict for {pin role} $supply_roles {
        if {$pin ni $ports} {
            fail NETLIST "$path:[dict get $subckt line]: $name has no $pin port"
        }
        dict set supplies $pin $role
    }

    # a port on a channel is an output even when it also reaches gates, as
    # the fed-back output of the kit's delay cells does
    set channel {}
    set gated {}
    foreach device $devices {
        dict set channel [dict get $device d] 1
        dict set channel [dict get $device s] 1
        dict set gated [dict get $device g] 1
    }
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            continue
        }
        set drives [dict exists $channel $port]
        set reads [dict exists $gated $port]
        if {$drives} {
            lappend outputs $port
        } elseif {$reads} {
            lappend inputs $port
        } else {
            fail NETLIST "$path:[dict get $subckt line]: port $port of $name reaches only device bodies"
        }
    }
    return [dict create name $name netlist $path extracted "" ports $ports \
        supplies $supplies inputs $inputs outputs $outputs \
        devices $devices caps [dict get $subckt caps]]
}
