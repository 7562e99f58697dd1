namespace eval ::epocharc::trial {}

# the kit's Liberty of another corner, beside the one read
proc ::epocharc::trial::kit_liberty {kit corner} {
    set path [file join [file dirname [dict get $kit liberty]] sky130_fd_sc_hd__$corner.lib]
    if {![file readable $path]} {
        ::epocharc::fail TRIAL "the kit has no Liberty $path for corner $corner"
    }
    return $path
}

proc ::epocharc::trial::kit_table {cell arc name} {
    set timing [::epocharc::kit::find_timing $cell [dict get $arc pin] [dict get $arc related_pin] \
        [dict get $arc timing_type]]
    if {$timing eq ""} {
        return ""
    }
    set groups [::epocharc::libread::groups $timing $name]
    if {![llength $groups]} {
        return ""
    }
    return [::epocharc::libread::table [lindex $groups 0]]
}

proc ::epocharc::trial::inside {table slew load} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    return [expr {$slew >= [lindex $slews 0] && $slew <= [lindex $slews end]
        && $load >= [lindex $loads 0] && $load <= [lindex $loads end]}]
}

proc ::epocharc::trial::at {table slew load} {
    return [::epocharc::interp::bilinear [dict get $table index_1] [dict get $table index_2] \
        [dict get $table values] $slew $load]
}

# Both forms tried on the kit's own tables at another corner, at every
# grid entry of the project's 25 C tables inside the kit's grid. The form
# from the fits alone predicts the kit's entry from its 25 C entry with the
# project's stage shares scaled to it; the calibrated form is tried only
# through its ratio to 25 C, since the kit ships no table at the
# calibration temperatures.
proc ::epocharc::trial::cell_errors {cell_name from calibration reference fits vdd} {
    set kit [::epocharc::require_kit "kit_trial"]
    set celsius [::epocharc::corner::corner_temperature $reference]
    set found $::epocharc::discovery($cell_name)
    set source [::epocharc::char::given_tables $from $cell_name]
    set kit_cells [list [::epocharc::libread::read_cell [dict get $kit liberty] $cell_name] \
        [::epocharc::libread::read_cell [kit_liberty $kit $reference] $cell_name]]
    lassign [::epocharc::corner::scale_cell $cell_name $from $calibration $celsius $fits $vdd] data

    set errors [dict create fits_only {} calibrated {}]
    set skipped 0
    foreach arc [dict get $found arcs] {
        set arc_id [dict get $arc id]
        if {![dict exists $data $arc_id]} {
            continue
        }
        dict for {name table} [dict get $data $arc_id] {
            lassign [lmap kit_cell $kit_cells {kit_table $kit_cell $arc $name}] cold hot
            if {$cold eq "" || $hot eq ""} {
                continue
            }
            set edge [regsub {^cell_|_transition$} $name ""]
            set class [::epocharc::judge::arc_class [dict get $arc timing_type] $edge $name]
            set ours [dict get $source arcs $arc_id $name values]
            set slews [dict get $table index_1]
            set loads [dict get $table index_2]
            for {set i 0} {$i < [llength $slews]} {incr i} {
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set slew [lindex $slews $i]
                    set load [lindex $loads $j]
                    if {![inside $cold $slew $load]} {
                        continue
                    }
                    if {[lindex [dict get $table direct] $i $j]} {
                        incr skipped
                        continue
                    }
                    set kit_cold [at $cold $slew $load]
                    set kit_hot [at $hot $slew $load]
                    set value [lindex $ours $i $j]
                    lassign [lindex [dict get $table terms] $i $j] ramp stage
                    if {[string match cell_* $name]} {
                        set predicted [expr {$kit_cold + $ramp + $stage * $kit_cold / $value}]
                    } else {
                        set predicted [expr {$kit_cold + $stage * $kit_cold / $value}]
                    }
                    dict lappend errors fits_only [list $class [expr {$predicted / $kit_hot - 1.0}]]
                    set ratio [expr {[lindex [dict get $table calibrated] $i $j] / $value}]
                    dict lappend errors calibrated [list $class [expr {$ratio / ($kit_hot / $kit_cold) - 1.0}]]
                }
            }
        }
    }
    return [list $errors $skipped]
}

::epocharc::define_cmd_args "kit_trial" {-from corner -calibration {corner corner} -reference corner\
    [-report path] [cell ...]}

proc ::epocharc::kit_trial {args} {
    variable tables
    parse_key_args "kit_trial" args keys {-from -calibration -reference -report} flags {}
    foreach key {-from -calibration -reference} {
        if {![info exists keys($key)]} {
            cmd_usage_error "kit_trial" "$key is required"
        }
    }
    set kit [require_kit "kit_trial"]
    set fits $::epocharc::devices::fits
    if {![dict size $fits]} {
        fail TRIAL "kit_trial: no device fits (run fit_devices first)"
    }
    set cell_names $args
    if {![llength $cell_names]} {
        foreach name [lsort [array names tables $keys(-from),*]] {
            lappend cell_names [lindex [split $name ,] 1]
        }
    }
    set classes [dict create]
    set skipped 0
    foreach cell_name $cell_names {
        lassign [::epocharc::trial::cell_errors $cell_name $keys(-from) $keys(-calibration) $keys(-reference) \
            $fits [dict get $kit vdd]] errors count
        incr skipped $count
        dict for {form pairs} $errors {
            foreach pair $pairs {
                lassign $pair class ratio
                dict lappend classes "$class $form" $ratio
            }
        }
    }
    set reference $keys(-reference)
    set lines [list "# both temperature forms tried on the kit's tables, from kit_trial in [flow_name]:\
        the form from the fits alone predicts the kit's $reference entry from its [dict get $kit corner] entry,\
        and the calibrated form's ratio to 25 C is compared with the kit's; a comparison only, bounding nothing;\
        $skipped entries below 15% of the input ramp are left out"]
    foreach name [lsort [dict keys $classes]] {
        lassign $name class form
        lappend lines "" {*}[::epocharc::judge::histogram_lines "$class, $form" [dict get $classes $name]]
    }
    if {[info exists keys(-report)]} {
        write_text $keys(-report) "[join $lines \n]\n"
    }
    note "kit_trial: [dict size $classes] classes of entries tried against the kit's $reference tables"
    return [dict create classes $classes lines $lines skipped $skipped]
}
