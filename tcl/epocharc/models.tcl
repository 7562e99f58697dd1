namespace eval ::epocharc::models {
    variable depth_limit 12
}

# statements of one file, continuation lines joined, comments dropped
proc ::epocharc::models::statements {path} {
    set result {}
    set current ""
    foreach line [split [::epocharc::read_text $path] \n] {
        set line [string trimright $line]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {$current eq ""} {
                ::epocharc::fail MODELS "$path: a continuation line comes first"
            }
            append current "\n+$rest"
            continue
        }
        if {$current ne ""} {
            lappend result $current
        }
        set current $line
    }
    if {$current ne ""} {
        lappend result $current
    }
    return $result
}

proc ::epocharc::models::unquote {word} {
    return [string trim $word "\"'"]
}

# every statement of a library section, includes expanded in order
proc ::epocharc::models::flatten {path section {depth 0}} {
    variable depth_limit
    if {$depth > $depth_limit} {
        ::epocharc::fail MODELS "$path: includes nest deeper than $depth_limit"
    }
    if {![file readable $path]} {
        ::epocharc::fail MODELS "model file $path is missing"
    }
    set folder [file dirname $path]
    set inside [expr {$section eq ""}]
    set found $inside
    set result {}
    foreach statement [statements $path] {
        set words [regexp -all -inline {\S+} $statement]
        set keyword [string tolower [lindex $words 0]]
        if {$section ne ""} {
            if {!$inside} {
                if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                    set inside 1
                    set found 1
                }
                continue
            }
            if {$keyword eq ".endl"} {
                break
            }
        }
        switch -- $keyword {
            .include - .inc {
                set name [unquote [lindex $words 1]]
                lappend result {*}[flatten [file normalize [file join $folder $name]] "" [expr {$depth + 1}]]
            }
            .lib {
                if {[llength $words] != 3} {
                    ::epocharc::fail MODELS "$path: cannot read '$statement'"
                }
                set name [unquote [lindex $words 1]]
                lappend result {*}[flatten [file normalize [file join $folder $name]] [lindex $words 2] \
                    [expr {$depth + 1}]]
            }
            default {
                lappend result $statement
            }
        }
    }
    if {!$found} {
        ::epocharc::fail MODELS "$path has no section $section"
    }
    return $result
}

proc ::epocharc::models::base_name {name} {
    return [string tolower [regsub {\.[0-9]+$} $name ""]]
}

# top-level statements and the subcircuit and model blocks among them
proc ::epocharc::models::blocks {statements} {
    set blocks {}
    set name ""
    set body {}
    foreach statement $statements {
        set words [regexp -all -inline {\S+} $statement]
        set keyword [string tolower [lindex $words 0]]
        if {$name ne ""} {
            lappend body $statement
            if {$keyword eq ".ends"} {
                lappend blocks [list subckt $name $body]
                set name ""
            }
            continue
        }
        switch -- $keyword {
            .subckt {
                set name [string tolower [lindex $words 1]]
                set body [list $statement]
            }
            .model {
                lappend blocks [list model [base_name [lindex $words 1]] [list $statement]]
            }
            .ends {
                ::epocharc::fail MODELS ".ends with no open subcircuit"
            }
            default {
                lappend blocks [list other "" [list $statement]]
            }
        }
    }
    if {$name ne ""} {
        ::epocharc::fail MODELS "subcircuit $name has no .ends"
    }
    return $blocks
}

# The kit's full section takes seconds to load because it holds every
# device of the process. The wrapper keeps every parameter and option in
# order and only the subcircuits and models that the named devices reach.
proc ::epocharc::models::subset {statements devices} {
    set blocks [blocks $statements]
    set defined [dict create]
    foreach block $blocks {
        lassign $block kind name
        if {$kind ne "other"} {
            dict set defined $name 1
        }
    }
    set needed [dict create]
    set queue {}
    foreach device $devices {
        set device [string tolower $device]
        if {![dict exists $defined $device]} {
            ::epocharc::fail MODELS "device $device is not defined in the model section"
        }
        dict set needed $device 1
        lappend queue $device
    }
    while {[llength $queue]} {
        set queue [lassign $queue current]
        foreach block $blocks {
            lassign $block kind name body
            if {$name ne $current} {
                continue
            }
            foreach statement [lrange $body 1 end] {
                foreach word [regexp -all -inline {[A-Za-z0-9_.]+} $statement] {
                    set word [base_name $word]
                    if {[dict exists $defined $word] && ![dict exists $needed $word]} {
                        dict set needed $word 1
                        lappend queue $word
                    }
                }
            }
        }
    }
    set kept {}
    foreach block $blocks {
        lassign $block kind name body
        if {$kind eq "other" || [dict exists $needed $name]} {
            lappend kept {*}$body
        }
    }
    return $kept
}

# The wrapper is used only where it gives the same drain currents as the
# kit's own section, to the last digit ngspice writes.
proc ::epocharc::models::check {kit devices wrapper folder} {
    set vdd [dict get $kit vdd]
    set lines [list "* epoch-arc model wrapper check" "vh h 0 $vdd" "vd d 0 $vdd" "vg g 0 0"]
    set nodes {}
    set index 0
    foreach {model size} $devices {
        incr index
        lassign $size type width length
        switch -- $type {
            n { lappend lines "vi$index d d$index 0" "x$index d$index g 0 0 $model w=$width l=$length" }
            p { lappend lines "vi$index d$index 0 0" "x$index d$index g h h $model w=$width l=$length" }
            default { ::epocharc::fail MODELS "no check for device $model of type $type" }
        }
        lappend nodes "i(vi$index)"
    }
    set results {}
    foreach library [list [dict get $kit models] $wrapper] name {kit wrapper} {
        set deck [file join $folder check_$name.sp]
        set data [file join $folder check_$name.data]
        set text "[join [list [lindex $lines 0] \
            ".lib \"$library\" [dict get $kit model_section]" \
            {*}[lrange $lines 1 end] \
            .control "set wr_singlescale" "set numdgt=12" "set num_threads=1" \
            "dc vg 0 $vdd [expr {$vdd / 18.0}] vd 0.05 $vdd [expr {$vdd - 0.05}]" \
            "wrdata $data [join $nodes]" .endc .end] \n]\n"

        # the kit's own currents are kept beside their deck and reused
        if {$name eq "kit" && [file exists $deck] && [file exists $data]
                && [::epocharc::read_text $deck] eq $text} {
            lappend results [::epocharc::read_text $data]
            continue
        }
        file delete $data
        ::epocharc::write_text $deck $text
        if {[catch {exec env OMP_NUM_THREADS=1 ngspice -n -b -D ngbehavior=hsa -D ng_nomodcheck $deck 2>@1} output]
                && ![file exists $data]} {
            ::epocharc::fail MODELS "model check deck $deck did not run: [string range $output end-400 end]"
        }
        if {![file exists $data]} {
            ::epocharc::fail MODELS "model check deck $deck wrote no data"
        }
        lappend results [::epocharc::read_text $data]
    }
    lassign $results expected actual
    if {[string trim $expected] eq ""} {
        ::epocharc::fail MODELS "model check with the kit's section gave no currents"
    }
    if {$expected ne $actual} {
        ::epocharc::fail MODELS "the model wrapper $wrapper gives other currents than the kit's section\
            [dict get $kit model_section] (see $folder)"
    }
}

proc ::epocharc::models::folder {} {
    if {[info exists ::env(EPOCHARC_MODELS)] && $::env(EPOCHARC_MODELS) ne ""} {
        return [file normalize $::env(EPOCHARC_MODELS)]
    }
    return [::epocharc::build_path models]
}

# one wrapper for each set of devices, written once and checked once
proc ::epocharc::models::wrapper {kit devices} {
    set section [dict get $kit model_section]
    set models [lmap {model size} $devices {list $model [lindex $size 0]}]
    set key [::epocharc::cache::text_digest [join [list [dict get $kit models] $section $models] \n]]
    set name "[dict get $kit pdk]_${section}_[string range $key 0 11]"
    set folder [folder]
    set path [file join $folder $name.lib]
    if {[file exists $path]} {
        return $path
    }
    set models [lmap {model size} $devices {set model}]
    set statements [subset [flatten [dict get $kit models] $section] $models]
    set text "* made by epoch-arc from [dict get $kit models], section $section,\n"
    append text "* keeping only what [join $models {, }] reach\n"
    append text ".lib $section\n[join $statements \n]\n.endl $section\n"

    # checked in a folder of its own, so that runs in parallel never share one
    set work [file join $folder $name.[pid]]
    file mkdir $work
    ::epocharc::write_text [file join $work $name.lib] $text
    check $kit $devices [file join $work $name.lib] $work
    file rename -force [file join $work $name.lib] $path
    file delete -force $work
    return $path
}

# model, type and one size of every device kind of a cell
proc ::epocharc::models::cell_devices {record} {
    set devices [dict create]
    foreach device [dict get $record devices] {
        set model [dict get $device model]
        if {![dict exists $devices $model]} {
            dict set devices $model [list [dict get $device type] [dict get $device w] [dict get $device l]]
        }
    }
    return [lsort -stride 2 $devices]
}
