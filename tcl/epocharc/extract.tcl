namespace eval ::epocharc::extract {}

::epocharc::define_cmd_args "extract_cell" {[-out path] [-work folder] cell}

proc ::epocharc::extract_cell {args} {
    variable cells
    parse_key_args "extract_cell" args keys {-out -work} flags {}
    check_argc "extract_cell" $args 1
    set cell_name [lindex $args 0]
    set kit [require_kit "extract_cell"]
    require_cell "extract_cell" $cell_name
    set started [clock milliseconds]

    set layout [file join [dict get $kit mag_dir] $cell_name.mag]
    if {![file exists $layout]} {
        fail EXTRACT "extract_cell: the kit has no layout $cell_name.mag"
    }
    set built [expr {[info exists keys(-out)] ? [file normalize $keys(-out)] \
        : [build_path extracted $cell_name.spice]}]

    # work on a copy, never in the kit
    set folder [expr {[info exists keys(-work)] ? [file normalize $keys(-work)] \
        : [build_path extract $cell_name]}]
    file mkdir $folder
    foreach name [list $cell_name.mag $cell_name.ext $cell_name.magic.spice magic.log] {
        file delete -force [file join $folder $name]
    }
    set copy [file join $folder $cell_name.mag]
    file copy -force $layout $copy
    file attributes $copy -permissions 0644

    set magic_netlist [extract::run_magic $kit $cell_name $folder]
    set kit_ports [extract::subckt_ports [dict get $kit spice] $cell_name]
    set header [extract::header $kit $cell_name]
    set result [extract::tidy [read_text $magic_netlist] $cell_name $kit_ports $header]
    write_text $built [dict get $result text]

    set committed [home_path netlists $cell_name.spice]
    set extracted [expr {[file exists $committed] ? $committed : $built}]
    dict set cells($cell_name) extracted $extracted

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    note [format "extract_cell: %s, %d devices, %d capacitors, %.2f fF, %s (%.1f s)" \
        $cell_name [dict get $result devices] [dict get $result capacitors] \
        [expr {[dict get $result capacitance] * 1e3}] $built $seconds]
    return [dict create cell $cell_name built $built extracted $extracted \
        ports $kit_ports devices [dict get $result devices] \
        capacitors [dict get $result capacitors] \
        capacitance [dict get $result capacitance] seconds $seconds]
}

proc ::epocharc::extract::magic_command {kit} {
    return [list magic -dnull -noconsole -rcfile [dict get $kit magicrc] \
        [::epocharc::home_path extract extract.tcl]]
}

proc ::epocharc::extract::run_magic {kit cell_name folder} {
    if {[auto_execok magic] eq ""} {
        ::epocharc::fail TOOL "extract_cell: magic is not on PATH"
    }
    if {![file exists [dict get $kit magicrc]]} {
        ::epocharc::fail EXTRACT "extract_cell: no Magic startup file [dict get $kit magicrc]"
    }
    set log [file join $folder magic.log]
    set output [file join $folder $cell_name.magic.spice]

    set saved [array get ::env EPOCHARC_EXTRACT_*]
    set ::env(EPOCHARC_EXTRACT_CELL) $cell_name
    set ::env(EPOCHARC_EXTRACT_DIR) $folder
    try {
        # stdin is closed so that Magic cannot sit at its prompt after an error
        set status [catch {
            exec timeout 600 {*}[magic_command $kit] < /dev/null >& $log
        } message]
    } finally {
        unset -nocomplain ::env(EPOCHARC_EXTRACT_CELL) ::env(EPOCHARC_EXTRACT_DIR)
        array set ::env $saved
    }

    if {$status || ![file exists $output]} {
        set tail ""
        if {[file exists $log]} {
            set tail [join [lrange [split [string trimright [::epocharc::read_text $log]] \n] end-5 end] \n]
        }
        ::epocharc::fail EXTRACT "extract_cell: Magic failed on $cell_name (log $log)\n$tail"
    }
    return $output
}

proc ::epocharc::extract::header {kit cell_name} {
    set command [magic_command $kit]
    lset command end extract/extract.tcl
    set root [dict get $kit pdk_root]
    set rcfile [dict get $kit magicrc]
    if {$root ne "" && [string first $root/ $rcfile] == 0} {
        lset command 4 "\$PDK_ROOT/[string range $rcfile [string length $root/] end]"
    }
    return [list \
        "* extract_cell $cell_name: [join $command { }]" \
        "* default extract style (coupling capacitance, no resistance), ext2spice lvs and cthresh 0, ports in the kit order"]
}

proc ::epocharc::extract::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r "]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc ::epocharc::extract::subckt_ports {spice_path cell_name} {
    if {![file exists $spice_path]} {
        ::epocharc::fail EXTRACT "extract_cell: no kit netlist $spice_path"
    }
    foreach line [logical_lines [::epocharc::read_text $spice_path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell_name} {
            return [lrange $words 2 end]
        }
    }
    ::epocharc::fail EXTRACT "extract_cell: $spice_path has no subcircuit $cell_name"
}

proc ::epocharc::extract::farads {value} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    set value [string tolower $value]
    if {[string is double -strict $value]} {
        return [expr {double($value)}]
    }
    dict for {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.eE\]+)$suffix\$" $value -> number] && [string is double -strict $number]} {
            return [expr {$number * $scale}]
        }
    }
    ::epocharc::fail EXTRACT "extract_cell: capacitance $value is not a number"
}

# Magic lists coupling capacitors in hash order, which changes between runs,
# so each pair is written with its nodes sorted, the list is sorted and the
# capacitors are renumbered.
proc ::epocharc::extract::tidy {text cell_name kit_ports header} {
    set ports {}
    set subckt_count 0
    set ends_count 0
    set devices {}
    set capacitors {}
    set number 0
    foreach line [logical_lines $text] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {$ends_count} {
            ::epocharc::fail EXTRACT "extract_cell: line $number after .ends: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            incr subckt_count
            if {$subckt_count > 1 || [lindex $words 1] ne $cell_name} {
                ::epocharc::fail EXTRACT "extract_cell: line $number is not the one subcircuit $cell_name: $line"
            }
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            incr ends_count
        } elseif {!$subckt_count} {
            ::epocharc::fail EXTRACT "extract_cell: line $number comes before .subckt: $line"
        } elseif {[string match x* $first]} {
            if {[llength $words] < 6} {
                ::epocharc::fail EXTRACT "extract_cell: line $number is not a device: $line"
            }
            lappend devices $line
        } elseif {[string match c* $first]} {
            if {[llength $words] != 4} {
                ::epocharc::fail EXTRACT "extract_cell: line $number is not a capacitor: $line"
            }
            lassign $words -> node_a node_b value
            farads $value
            lappend capacitors [list {*}[lsort [list $node_a $node_b]] $value]
        } else {
            ::epocharc::fail EXTRACT "extract_cell: unexpected line $number: $line"
        }
    }
    if {$subckt_count != 1 || $ends_count != 1} {
        ::epocharc::fail EXTRACT "extract_cell: Magic's netlist for $cell_name has no complete subcircuit"
    }
    if {![llength $devices]} {
        ::epocharc::fail EXTRACT "extract_cell: Magic's netlist for $cell_name has no devices"
    }
    if {[lsort $ports] ne [lsort $kit_ports] || [llength $ports] != [llength [lsort -unique $ports]]} {
        ::epocharc::fail EXTRACT "extract_cell: $cell_name ports {$ports} from the layout differ from\
            the kit's {$kit_ports}"
    }

    set lines $header
    lappend lines "" ".subckt $cell_name [join $kit_ports { }]"
    lappend lines {*}$devices
    set index 0
    set total 0.0
    foreach capacitor [lsort -dictionary $capacitors] {
        lassign $capacitor node_a node_b value
        lappend lines "C$index $node_a $node_b $value"
        set total [expr {$total + [farads $value]}]
        incr index
    }
    lappend lines ".ends" ""
    return [dict create text [join $lines \n] devices [llength $devices] \
        capacitors [llength $capacitors] capacitance [expr {$total * 1e12}]]
}
