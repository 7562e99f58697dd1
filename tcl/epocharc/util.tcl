# errors raised by the package carry -errorcode {EPOCHARC KIND ...}
proc ::epocharc::fail {kind message} {
    return -code error -errorcode [list EPOCHARC $kind] $message
}

# a finite number; Tcl takes nan and inf as doubles
proc ::epocharc::is_number {value} {
    return [regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
}

proc ::epocharc::note {message} {
    puts stdout $message
    flush stdout
}

# the script that runs the commands, for the header of written files
proc ::epocharc::flow_name {} {
    if {[info exists ::argv0] && [file isfile $::argv0]} {
        return [file tail $::argv0]
    }
    return "an interactive session"
}

proc ::epocharc::home_path {args} {
    variable home
    return [file join $home {*}$args]
}

# EPOCHARC_BUILD moves the build folder, so that tests never write over a
# library built by a flow
proc ::epocharc::build_path {args} {
    variable home
    if {[info exists ::env(EPOCHARC_BUILD)] && $::env(EPOCHARC_BUILD) ne ""} {
        return [file join [file normalize $::env(EPOCHARC_BUILD)] {*}$args]
    }
    return [file join $home build {*}$args]
}

proc ::epocharc::read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# large kit files are read once and kept until they change on disk
proc ::epocharc::cached_text {path kind missing} {
    variable cached_texts
    if {![file readable $path]} {
        fail $kind $missing
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {![info exists cached_texts($path)] || [lindex $cached_texts($path) 0] ne $stamp} {
        set cached_texts($path) [list $stamp [read_text $path]]
    }
    return [lindex $cached_texts($path) 1]
}

proc ::epocharc::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

proc ::epocharc::sha256_text {text} {
    return [::sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

proc ::epocharc::require_cell {command cell_name} {
    variable cells
    if {![info exists cells($cell_name)]} {
        fail NOCELL "$command: cell $cell_name is not defined (run define_cell first)"
    }
    return $cells($cell_name)
}

proc ::epocharc::require_kit {command} {
    variable kit
    if {![dict size $kit]} {
        fail NOKIT "$command: no kit is read (run read_kit first)"
    }
    return $kit
}

# Tcl values to JSON: dicts become objects, lists of scalars arrays; the
# shape is given as a type tree because Tcl values carry no type.
proc ::epocharc::json_value {value {type string}} {
    switch -- [lindex $type 0] {
        string { return [::json::write string $value] }
        number {
            if {![string is double -strict $value]} {
                fail JSON "not a number: $value"
            }
            return $value
        }
        bool { return [expr {$value ? "true" : "false"}] }
        list {
            set items {}
            foreach item $value {
                lappend items [json_value $item [lindex $type 1]]
            }
            return [::json::write array {*}$items]
        }
        dict {
            set pairs {}
            dict for {key item} $value {
                lappend pairs $key [json_value $item [lindex $type 1]]
            }
            return [::json::write object {*}$pairs]
        }
        object {
            # {object {key type key type ...}}
            set pairs {}
            dict for {key item_type} [lindex $type 1] {
                if {[dict exists $value $key]} {
                    lappend pairs $key [json_value [dict get $value $key] $item_type]
                }
            }
            return [::json::write object {*}$pairs]
        }
        default { fail JSON "unknown JSON type $type" }
    }
}
