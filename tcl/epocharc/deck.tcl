namespace eval ::epocharc::deck {
    variable options {{.option method=gear}}
}

# a bare name is a template in decks/, anything else is a path
proc ::epocharc::deck::template_path {template} {
    if {[llength [file split $template]] == 1 && [file extension $template] eq ""} {
        return [::epocharc::home_path decks $template.sp]
    }
    return [file normalize $template]
}

proc ::epocharc::deck::fill {template map} {
    set path [template_path $template]
    if {![file readable $path]} {
        ::epocharc::fail DECK "deck template $path is missing"
    }
    if {[llength $map] % 2} {
        ::epocharc::fail DECK "deck template $path: the key map has an odd number of words"
    }
    set pairs {}
    foreach {key value} $map {
        if {![regexp {^[A-Za-z0-9_]+$} $key]} {
            ::epocharc::fail DECK "deck template $path: \"$key\" is not a key name"
        }
        lappend pairs "{{$key}}" $value
    }
    set text [string map $pairs [::epocharc::read_text $path]]

    set left [lsort -unique [regexp -all -inline {\{\{[^{}]*\}\}} $text]]
    if {[llength $left]} {
        ::epocharc::fail DECK "deck template $path leaves [join $left {, }] unfilled"
    }
    return $text
}

# The cell file is given relative to the deck folder, to keep machine
# paths out of the deck text and so out of its cache key. Given the cell's
# devices, the deck loads the models through a wrapper that holds only
# those, because the kit's whole section takes about ten seconds to load.
proc ::epocharc::deck::header {kit temperature cell_file {devices {}}} {
    variable options
    foreach key {models model_section} {
        if {![dict exists $kit $key] || [dict get $kit $key] eq ""} {
            ::epocharc::fail DECK "kit has no $key"
        }
    }
    if {![string is double -strict $temperature]} {
        ::epocharc::fail DECK "temperature \"$temperature\" is not a number"
    }
    if {$cell_file eq ""} {
        ::epocharc::fail DECK "no cell netlist named for the deck"
    }
    set models [dict get $kit models]
    if {[llength $devices]} {
        set models [::epocharc::models::wrapper $kit $devices]
    }
    set lines [list \
        ".lib \"$models\" [dict get $kit model_section]" \
        ".include \"$cell_file\"" \
        ".temp $temperature"]
    lappend lines {*}$options
    return [join $lines \n]
}

# subcircuit blocks by name
proc ::epocharc::deck::subcircuits {text} {
    set blocks [dict create]
    set name ""
    set body {}
    foreach line [split $text \n] {
        if {$name eq ""} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                set body [list $line]
            }
            continue
        }
        lappend body $line
        if {[regexp -nocase {^\s*\.ends\y} $line]} {
            dict set blocks $name $body
            set name ""
        }
    }
    if {$name ne ""} {
        ::epocharc::fail DECK "subcircuit $name has no .ends"
    }
    return $blocks
}

# subcircuits a block instantiates
proc ::epocharc::deck::instantiated {body} {
    set logical {}
    foreach line $body {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $logical]} {
            lset logical end "[lindex $logical end] $rest"
        } else {
            lappend logical $line
        }
    }
    set names {}
    foreach line $logical {
        if {![regexp -nocase {^\s*x} $line]} {
            continue
        }
        set words {}
        foreach word [regexp -all -inline {\S+} $line] {
            if {[string first = $word] < 0} {
                lappend words $word
            }
        }
        lappend names [lindex $words end]
    }
    return $names
}

proc ::epocharc::deck::cell_copy {cell work_dir} {
    set record [::epocharc::require_cell cell_copy $cell]
    set source ""
    if {[dict exists $record extracted]} {
        set source [dict get $record extracted]
    }
    if {$source eq "" && [dict exists $record netlist]} {
        set source [dict get $record netlist]
    }
    if {$source eq "" || ![file readable $source]} {
        ::epocharc::fail DECK "cell_copy: netlist \"$source\" of $cell is missing"
    }

    if {[catch {subcircuits [::epocharc::read_text $source]} blocks]} {
        ::epocharc::fail DECK "cell_copy: $source: $blocks"
    }
    if {![dict exists $blocks $cell]} {
        ::epocharc::fail DECK "cell_copy: $source has no subcircuit $cell"
    }

    # cell and the subcircuits below it
    set wanted [list $cell]
    set queue [list $cell]
    while {[llength $queue]} {
        set queue [lassign $queue name]
        foreach child [instantiated [dict get $blocks $name]] {
            if {[dict exists $blocks $child] && $child ni $wanted} {
                lappend wanted $child
                lappend queue $child
            }
        }
    }

    set text ""
    dict for {name body} $blocks {
        if {$name in $wanted} {
            append text [join $body \n] \n\n
        }
    }
    set path [file join [file normalize $work_dir] $cell.spice]
    ::epocharc::write_text $path $text
    return $path
}
