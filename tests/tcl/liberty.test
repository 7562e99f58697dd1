package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc
file mkdir [::epocharc::build_path tests liberty]
configure -tmpdir [::epocharc::build_path tests liberty]

set cases [file join [file dirname [file dirname [file normalize [info script]]]] cases liberty]
set corner tt_025C_1v80
set dfrtp sky130_fd_sc_hd__dfrtp_1
set dlclkp sky130_fd_sc_hd__dlclkp_4

proc error_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [lrange [dict get $options -errorcode] 0 1] $message]
}

# loads the synthetic discovery and tables of the named cases
proc load_cases {args} {
    array unset ::epocharc::discovery
    array unset ::epocharc::tables
    foreach name $args {
        set case [::epocharc::read_text [file join $::cases $name.dict]]
        set cell [dict get $case discovery cell]
        set ::epocharc::discovery($cell) [dict get $case discovery]
        set ::epocharc::tables($::corner,$cell) [dict get $case tables]
    }
}

proc same_numbers {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b] || $a != $b} {
            return 0
        }
    }
    return 1
}

# every value of a written cell against the dicts it was written from
proc readback_mismatches {library cell_name} {
    set found $::epocharc::discovery($cell_name)
    set measured $::epocharc::tables($::corner,$cell_name)
    set misses {}
    set cell [::epocharc::libread::group $library cell $cell_name]
    set kit_cell [::epocharc::kit::cell_group $cell_name]
    if {![same_numbers [::epocharc::libread::attribute $cell area] [::epocharc::libread::attribute $kit_cell area]]} {
        lappend misses "area"
    }

    # state group
    set group [dict get $found group]
    if {[dict get $group kind] in {ff latch}} {
        set state [::epocharc::libread::group $cell [dict get $group kind]]
        if {[dict get $state args] ne [dict get $group names]} {
            lappend misses "group names"
        }
        set written [::epocharc::libread::simple_attributes $state]
        if {[lsort -index 0 $written] ne [lsort -index 0 [lmap {key value} [dict get $group attributes] {list $key $value}]]} {
            lappend misses "group attributes $written"
        }
    } elseif {[dict get $group kind] eq "clock_gate"} {
        if {[::epocharc::libread::attribute $cell clock_gating_integrated_cell] ne
            [dict get $group attributes clock_gating_integrated_cell]} {
            lappend misses "clock_gating_integrated_cell"
        }
    }
    if {[dict exists $group statetable]} {
        set table [::epocharc::libread::group $cell statetable]
        if {[dict get $table args] ne [list [join [dict get $group statetable inputs]] [dict get $group statetable internal]] ||
            [::epocharc::libread::attribute $table table] ne [dict get $group statetable table]} {
            lappend misses "statetable"
        }
    }
    foreach key {driver_waveform_rise driver_waveform_fall} {
        if {[::epocharc::libread::attribute $cell $key] ne "ramp"} {
            lappend misses $key
        }
    }

    # supply pins
    dict for {name pg} [dict get $found pg_pins] {
        set written [::epocharc::libread::simple_attributes [::epocharc::libread::group $cell pg_pin $name]]
        if {[lsort -index 0 $written] ne [lsort -index 0 [lmap {key value} $pg {list $key $value}]]} {
            lappend misses "pg_pin $name"
        }
    }
    if {[llength [::epocharc::libread::groups $cell pg_pin]] != [dict size [dict get $found pg_pins]]} {
        lappend misses "pg_pin count"
    }

    # signal pins and their timing groups
    set timing_count 0
    dict for {pin_name pin} [dict get $found pins] {
        set group [::epocharc::libread::group $cell pin $pin_name]
        dict for {key value} $pin {
            set written [::epocharc::libread::attribute $group $key ""]
            if {$key eq "clock" || [string match clock_gate_* $key]} {
                set same [expr {[string is boolean -strict $written] && !$written == !$value}]
            } else {
                set same [expr {$written eq $value}]
            }
            if {!$same} {
                lappend misses "pin $pin_name $key '$written'"
            }
        }
        if {[dict exists $measured pins $pin_name]} {
            dict for {key value} [dict get $measured pins $pin_name] {
                if {![same_numbers [::epocharc::libread::attribute $group $key ""] $value]} {
                    lappend misses "pin $pin_name $key"
                }
            }
        }
        incr timing_count [llength [::epocharc::libread::groups $group timing]]
    }
    if {[llength [::epocharc::libread::groups $cell pin]] != [dict size [dict get $found pins]]} {
        lappend misses "pin count"
    }
    if {$timing_count != [llength [dict get $found arcs]]} {
        lappend misses "timing count $timing_count"
    }
    foreach arc [dict get $found arcs] {
        set arc_id [dict get $arc id]
        set pin [::epocharc::libread::group $cell pin [dict get $arc pin]]
        set timing ""
        foreach candidate [::epocharc::libread::groups $pin timing] {
            if {[::epocharc::libread::attribute $candidate related_pin] eq [dict get $arc related_pin] &&
                [::epocharc::libread::attribute $candidate timing_type] eq [dict get $arc timing_type] &&
                [::epocharc::libread::attribute $candidate timing_sense ""] eq
                    [expr {[dict exists $arc timing_sense] ? [dict get $arc timing_sense] : ""}]} {
                set timing $candidate
            }
        }
        if {$timing eq ""} {
            lappend misses "arc $arc_id missing"
            continue
        }
        foreach key {timing_sense related_output_pin when} {
            set expected [expr {[dict exists $arc $key] ? [dict get $arc $key] : ""}]
            if {$key eq "related_output_pin" && [dict get $arc timing_type] ne "min_pulse_width"} {
                set expected ""
            }
            if {[::epocharc::libread::attribute $timing $key ""] ne $expected} {
                lappend misses "arc $arc_id $key"
            }
        }
        set table_names [lmap table [dict get $timing groups] {dict get $table type}]
        if {[lsort $table_names] ne [lsort [dict get $arc tables]]} {
            lappend misses "arc $arc_id tables $table_names"
        }
        foreach table_name [dict get $arc tables] {
            set group [::epocharc::libread::group $timing $table_name]
            set written [::epocharc::libread::table $group]
            set template [::epocharc::libread::group $library lu_table_template [::epocharc::libread::name $group]]
            set expected [dict get $measured arcs $arc_id $table_name]
            foreach key {index_1 index_2} {
                set values [dict get $written $key]
                if {![llength $values] && [::epocharc::libread::has_attribute $template $key]} {
                    set values [::epocharc::libread::numbers [join [::epocharc::libread::attribute $template $key]]]
                }
                if {![same_numbers $values [dict get $expected $key]]} {
                    lappend misses "arc $arc_id $table_name $key"
                }
            }
            if {![same_numbers [concat {*}[dict get $written values]] [concat {*}[dict get $expected values]]] ||
                [llength [dict get $written values]] != [llength [dict get $expected values]]} {
                lappend misses "arc $arc_id $table_name values"
            }
        }
    }
    return $misses
}

proc header_mismatches {library} {
    set kit $::epocharc::kit
    set misses {}
    foreach pair [dict get $kit header] {
        lassign $pair name value
        if {![::epocharc::liberty::header_wanted $name [dict get $kit defines]] && ![string match nom_* $name]} {
            if {[::epocharc::libread::has_attribute $library $name] && $name ne "default_operating_conditions"} {
                lappend misses "$name written"
            }
            continue
        }
        set written [::epocharc::libread::attribute $library $name ""]
        if {[string is double -strict $value] ? ![same_numbers $written $value] : $written ne $value} {
            lappend misses $name
        }
    }
    set voltages {}
    foreach pair [::epocharc::libread::attribute_values $library voltage_map] {
        lappend voltages {*}$pair
    }
    dict for {net voltage} [dict get $kit voltage_map] {
        if {![dict exists $voltages $net] || ![same_numbers [dict get $voltages $net] $voltage]} {
            lappend misses "voltage_map $net"
        }
    }
    set unit [::epocharc::libread::attribute $library capacitive_load_unit]
    if {![same_numbers [lindex $unit 0] 1.0] || [lindex $unit 1] ne "pf"} {
        lappend misses capacitive_load_unit
    }
    set waveform [::epocharc::libread::group $library normalized_driver_waveform]
    set table [::epocharc::libread::table $waveform]
    foreach key {index_1 index_2} {
        if {![same_numbers [dict get $table $key] [dict get $kit driver_waveform $key]]} {
            lappend misses "driver waveform $key"
        }
    }
    if {![same_numbers [concat {*}[dict get $table values]] [concat {*}[dict get $kit driver_waveform values]]] ||
        [::epocharc::libread::attribute $waveform driver_waveform_name] ne "ramp"} {
        lappend misses "driver waveform values"
    }
    return $misses
}

read_kit sky130_fd_sc_hd -corner $corner
set folder [makeDirectory written]

# read-back of every value

test liberty-readback-1 {every value of the two synthetic cells reads back} -setup {
    load_cases dfrtp_1 dlclkp_4
} -body {
    set path [file join $folder both.lib]
    write_liberty -corner $corner $path
    set library [::epocharc::libread::read_library $path]
    list [::epocharc::libread::name $library] [header_mismatches $library] \
        [readback_mismatches $library $dfrtp] [readback_mismatches $library $dlclkp]
} -result {both {} {} {}}

test liberty-readback-2 {the read-back comparison catches an edited value} -setup {
    load_cases dfrtp_1
} -body {
    set path [file join $folder edited.lib]
    write_liberty -corner $corner $path
    set text [::epocharc::read_text $path]
    ::epocharc::write_text $path [string map {{"0.3243, 0.382, 1.3427"} {"0.3243, 0.383, 1.3427"}} $text]
    readback_mismatches [::epocharc::libread::read_library $path] $dfrtp
} -result {{arc Q/CLK/rising_edge cell_rise values}}

test liberty-header-1 {header, operating conditions, templates and comment} -setup {
    load_cases dfrtp_1
} -body {
    set path [file join $folder header.lib]
    set result [write_liberty -corner $corner -library hd_seq -comment "Sample run." $path]
    set library [::epocharc::libread::read_library $path]
    set conditions [::epocharc::libread::group $library operating_conditions $corner]
    set text [::epocharc::read_text $path]
    list [dict get $result templates] [::epocharc::libread::name $library] \
        [::epocharc::libread::simple_attributes $conditions] \
        [::epocharc::libread::attribute $library default_operating_conditions] \
        [lmap name {nom_process nom_temperature nom_voltage} {::epocharc::libread::attribute $library $name}] \
        [string match "/\\* Written by epoch-arc write_liberty at corner tt_025C_1v80, run from liberty.test.*read as a reference only. Sample run. \\*/\nlibrary (\"hd_seq\") \{*" $text] \
        [string first $::env(PDK_ROOT) $text]
} -result {{constraint_3_0_1 del_1_3_3 vio_3_3_1} hd_seq {{process 1.0} {temperature 25.0} {voltage 1.8}\
    {tree_type balanced_tree}} tt_025C_1v80 {1.0 25.0 1.8} 1 -1}

test liberty-header-2 {a table whose grid differs from its template carries its own index} -setup {
    load_cases dfrtp_1
} -body {
    set path [file join $folder grids.lib]
    write_liberty -corner $corner $path
    set library [::epocharc::libread::read_library $path]
    set pin [::epocharc::libread::group [::epocharc::libread::group $library cell $dfrtp] pin Q]
    lmap timing [::epocharc::libread::groups $pin timing] {
        set table [::epocharc::libread::group $timing cell_fall]
        list [::epocharc::libread::has_attribute $table index_1] [::epocharc::libread::has_attribute $table index_2]
    }
} -result {{0 0} {0 1}}

test liberty-determinism {the same input writes the same text, a repeated cell once} -setup {
    load_cases dfrtp_1 dlclkp_4
} -body {
    write_liberty -corner $corner -library same [file join $folder first.lib]
    write_liberty -corner $corner -library same -cells [list $dfrtp $dlclkp $dfrtp] [file join $folder second.lib]
    expr {[::epocharc::read_text [file join $folder first.lib]] eq
        [::epocharc::read_text [file join $folder second.lib]]}
} -result 1

test liberty-digits {values keep at least 4 significant digits} -setup {
    load_cases dfrtp_1
    dict set ::epocharc::tables($corner,$dfrtp) arcs CLK/CLK/min_pulse_width rise_constraint values \
        {{0.000123456789 1234.56789 -0.987654321}}
} -body {
    set path [file join $folder digits.lib]
    write_liberty -corner $corner $path
    regexp {values \("(0.0001234568, 1234.568, -0.9876543)"\)} [::epocharc::read_text $path] -> line
    set line
} -result {0.0001234568, 1234.568, -0.9876543}

test liberty-when {a when condition is written on its timing group} -setup {
    load_cases dfrtp_1
    set arcs [dict get $::epocharc::discovery($dfrtp) arcs]
    dict set ::epocharc::discovery($dfrtp) arcs [lreplace $arcs 1 1 [dict replace [lindex $arcs 1] when "CLK&!D"]]
} -body {
    set path [file join $folder when.lib]
    write_liberty -corner $corner $path
    set library [::epocharc::libread::read_library $path]
    set pin [::epocharc::libread::group [::epocharc::libread::group $library cell $dfrtp] pin Q]
    list [readback_mismatches $library $dfrtp] \
        [lmap timing [::epocharc::libread::groups $pin timing] {::epocharc::libread::attribute $timing when ""}]
} -result {{} {{} CLK&!D}}

test liberty-scaled {a scaled corner carries its own temperature} -setup {
    load_cases dfrtp_1
    set ::epocharc::tables(tt_125C_1v80_scaled,$dfrtp) $::epocharc::tables($corner,$dfrtp)
} -body {
    set path [file join $folder scaled.lib]
    write_liberty -corner tt_125C_1v80_scaled -comment "Tables predicted by scale_corner." $path
    set library [::epocharc::libread::read_library $path]
    list [::epocharc::libread::attribute $library nom_temperature] \
        [::epocharc::libread::attribute [::epocharc::libread::group $library operating_conditions] temperature] \
        [::epocharc::libread::attribute $library default_operating_conditions] \
        [string match "*Tables predicted by scale_corner.*" [::epocharc::read_text $path]]
} -result {125.0 125.0 tt_125C_1v80_scaled 1}

test liberty-omitted {an arc listed as omitted is left out and named in the comment} -setup {
    load_cases dfrtp_1
    dict set ::epocharc::tables($corner,$dfrtp) omitted {D/CLK/hold_rising {worst error 7.1% at 125 C}}
    dict unset ::epocharc::tables($corner,$dfrtp) arcs D/CLK/hold_rising
} -body {
    set path [file join $folder omitted.lib]
    write_liberty -corner $corner $path
    set library [::epocharc::libread::read_library $path]
    set pin [::epocharc::libread::group [::epocharc::libread::group $library cell $dfrtp] pin D]
    list [lmap timing [::epocharc::libread::groups $pin timing] {::epocharc::libread::attribute $timing timing_type}] \
        [string match "*sky130_fd_sc_hd__dfrtp_1 D/CLK/hold_rising is left out: worst error 7.1% at 125 C.*" \
            [::epocharc::read_text $path]]
} -result {setup_rising 1}

# cells as discovered from their netlists, with synthetic tables

source [file join $cases synthetic_tables.tcl]

test liberty-discovered-1 {dfrtp_1 and dlclkp_4 as discovered write and read back whole} -setup {
    array unset ::epocharc::discovery
    array unset ::epocharc::tables
    set repo [file dirname [file dirname $cases]]
    define_cell $dfrtp -netlist [file join [file dirname $repo] netlists $dfrtp.spice]
    define_cell $dlclkp -netlist [file join $repo fixtures sky130_fd_sc_hd $dlclkp.spice]
    foreach cell [list $dfrtp $dlclkp] {
        set ::epocharc::tables($corner,$cell) [synthetic_tables [discover_arcs $cell] $corner]
    }
} -body {
    set path [file join $folder discovered.lib]
    write_liberty -corner $corner $path
    set library [::epocharc::libread::read_library $path]
    set gate [::epocharc::libread::group $library cell $dlclkp]
    list [readback_mismatches $library $dfrtp] [readback_mismatches $library $dlclkp] \
        [::epocharc::libread::attribute [::epocharc::libread::group $gate statetable] table] \
        [::epocharc::libread::attribute [::epocharc::libread::group $gate pin IQ] direction]
} -result {{} {} {L L : - : L, L H : - : H, H - : - : N} internal}

test liberty-discovered-2 {a mux as discovered writes no state group and a group of each sense for its select} -setup {
    array unset ::epocharc::discovery
    array unset ::epocharc::tables
    set repo [file dirname [file dirname $cases]]
    set mux sky130_fd_sc_hd__mux2_1
    define_cell $mux -netlist [file join $repo fixtures sky130_fd_sc_hd $mux.spice]
    set ::epocharc::tables($corner,$mux) [synthetic_tables [discover_arcs $mux] $corner]
} -body {
    set path [file join $folder mux.lib]
    write_liberty -corner $corner $path
    set library [::epocharc::libread::read_library $path]
    set cell [::epocharc::libread::group $library cell $mux]
    set pin [::epocharc::libread::group $cell pin X]
    list [readback_mismatches $library $mux] \
        [lmap type {ff latch statetable} {llength [::epocharc::libread::groups $cell $type]}] \
        [::epocharc::libread::attribute $pin function] \
        [lmap timing [::epocharc::libread::groups $pin timing] {
            list [::epocharc::libread::attribute $timing related_pin] \
                [::epocharc::libread::attribute $timing timing_type] \
                [::epocharc::libread::attribute $timing timing_sense]
        }]
} -result {{} {0 0 0} {(A0&!S) | (A1&S)} {{A0 combinational positive_unate} {A1 combinational positive_unate} {S combinational positive_unate} {S combinational negative_unate}}}

# refusals leave no file

proc refused {script} {
    set path [file join $::folder refused.lib]
    file delete $path
    set error [uplevel 1 [list error_of $script]]
    return [list [file exists $path] [file exists $path.partial] {*}$error]
}

test liberty-bad-1 {a missing table is an error} -setup {
    load_cases dfrtp_1
    dict unset ::epocharc::tables($corner,$dfrtp) arcs Q/RESET_B/clear fall_transition
} -body {
    refused {write_liberty -corner $corner [file join $folder refused.lib]}
} -result {0 0 {EPOCHARC LIBERTY} {write_liberty: sky130_fd_sc_hd__dfrtp_1 arc Q/RESET_B/clear has no fall_transition table}}

test liberty-bad-2 {a missing arc is an error} -setup {
    load_cases dfrtp_1
    dict unset ::epocharc::tables($corner,$dfrtp) arcs D/CLK/setup_rising
} -body {
    refused {write_liberty -corner $corner [file join $folder refused.lib]}
} -result {0 0 {EPOCHARC LIBERTY} {write_liberty: sky130_fd_sc_hd__dfrtp_1 has no tables for arc D/CLK/setup_rising at corner tt_025C_1v80}}

test liberty-bad-3 {a cell without tables is an error, even next to a good one} -setup {
    load_cases dfrtp_1 dlclkp_4
    unset ::epocharc::tables($corner,$dlclkp)
} -body {
    refused {write_liberty -corner $corner -cells [list $dfrtp $dlclkp] [file join $folder refused.lib]}
} -result {0 0 {EPOCHARC LIBERTY} {write_liberty: no tables for sky130_fd_sc_hd__dlclkp_4 at corner tt_025C_1v80}}

test liberty-bad-4 {a short row is an error} -setup {
    load_cases dfrtp_1
    dict set ::epocharc::tables($corner,$dfrtp) arcs Q/CLK/rising_edge cell_rise values {{0.1 0.2 0.3} {0.4 0.5} {0.6 0.7 0.8}}
} -body {
    refused {write_liberty -corner $corner [file join $folder refused.lib]}
} -result {0 0 {EPOCHARC LIBERTY} {write_liberty: sky130_fd_sc_hd__dfrtp_1 Q/CLK/rising_edge cell_rise has a row of 2 values, expected 3}}

test liberty-bad-5 {a row too many is an error} -setup {
    load_cases dfrtp_1
    dict set ::epocharc::tables($corner,$dfrtp) arcs D/CLK/setup_rising rise_constraint values \
        {{0.1 0.2 0.3} {0.4 0.5 0.6} {0.6 0.7 0.8} {0.9 1.0 1.1}}
} -body {
    refused {write_liberty -corner $corner [file join $folder refused.lib]}
} -result {0 0 {EPOCHARC LIBERTY} {write_liberty: sky130_fd_sc_hd__dfrtp_1 D/CLK/setup_rising rise_constraint has 4 rows for 3 index_1 values}}

test liberty-bad-6 {a value that is not a number is an error} -setup {
    load_cases dfrtp_1
    dict set ::epocharc::tables($corner,$dfrtp) arcs CLK/CLK/min_pulse_width fall_constraint values {{0.2 nan? 2.5}}
} -body {
    refused {write_liberty -corner $corner [file join $folder refused.lib]}
} -result {0 0 {EPOCHARC LIBERTY} {write_liberty: value of sky130_fd_sc_hd__dfrtp_1 CLK/CLK/min_pulse_width fall_constraint 'nan?' is not a number}}

test liberty-bad-7 {an input pin without a measured capacitance is an error} -setup {
    load_cases dfrtp_1
    dict unset ::epocharc::tables($corner,$dfrtp) pins D fall_capacitance
} -body {
    refused {write_liberty -corner $corner [file join $folder refused.lib]}
} -result {0 0 {EPOCHARC LIBERTY} {write_liberty: sky130_fd_sc_hd__dfrtp_1 pin D has no measured fall_capacitance}}

test liberty-bad-8 {a pin attribute that would be dropped is an error} -setup {
    load_cases dfrtp_1
    dict set ::epocharc::discovery($dfrtp) pins D role data
} -body {
    refused {write_liberty -corner $corner [file join $folder refused.lib]}
} -result {0 0 {EPOCHARC LIBERTY} {write_liberty: sky130_fd_sc_hd__dfrtp_1 pin D has an attribute role that is not written}}

test liberty-bad-9 {a corner at another supply than the kit header is an error} -setup {
    load_cases dfrtp_1
    set ::epocharc::tables(tt_025C_1v60,$dfrtp) $::epocharc::tables($corner,$dfrtp)
} -body {
    refused {write_liberty -corner tt_025C_1v60 [file join $folder refused.lib]}
} -result {0 0 {EPOCHARC LIBERTY} {write_liberty: corner tt_025C_1v60 is at 1.6 V but the kit header read is at 1.8 V}}

test liberty-bad-10 {a delay arc without a sense and a pulse arc without an output are errors} -setup {
    load_cases dfrtp_1
} -body {
    set saved $::epocharc::discovery($dfrtp)
    set arcs [dict get $saved arcs]
    set first [lreplace $arcs 0 0 [dict remove [lindex $arcs 0] timing_sense]]
    set second [lreplace $arcs 6 6 [dict remove [lindex $arcs 6] related_output_pin]]
    dict set ::epocharc::discovery($dfrtp) arcs $first
    set one [refused {write_liberty -corner $corner [file join $folder refused.lib]}]
    dict set ::epocharc::discovery($dfrtp) arcs $second
    set two [refused {write_liberty -corner $corner [file join $folder refused.lib]}]
    list $one $two
} -result {{0 0 {EPOCHARC LIBERTY} {write_liberty: delay arc Q/CLK/rising_edge has no timing_sense}} {0 0 {EPOCHARC LIBERTY} {write_liberty: arc CLK/CLK/min_pulse_width has no related_output_pin}}}

test liberty-bad-11 {no cells at the corner, no kit, or no path is an error} -setup {
    load_cases dfrtp_1
    set saved_kit $::epocharc::kit
} -body {
    set none [error_of {write_liberty -corner tt_100C_1v80 [file join $folder refused.lib]}]
    set ::epocharc::kit [dict create]
    set nokit [error_of {write_liberty -corner $corner [file join $folder refused.lib]}]
    set ::epocharc::kit $saved_kit
    list $none $nokit [lindex [error_of {write_liberty -corner $corner}] 0]
} -cleanup {
    set ::epocharc::kit $saved_kit
} -result {{{EPOCHARC LIBERTY} {write_liberty: no cells have tables at corner tt_100C_1v80}} {{EPOCHARC NOKIT} {write_liberty: no kit is read (run read_kit first)}} {EPOCHARC USAGE}}

test liberty-bad-12 {a failed write leaves an earlier library in place} -setup {
    load_cases dfrtp_1
} -body {
    set path [file join $folder kept.lib]
    write_liberty -corner $corner $path
    set before [::epocharc::read_text $path]
    dict unset ::epocharc::tables($corner,$dfrtp) pins CLK
    set error [error_of {write_liberty -corner $corner $path}]
    list [lindex $error 0] [expr {[::epocharc::read_text $path] eq $before}] [file exists $path.partial]
} -result {{EPOCHARC LIBERTY} 1 0}

test liberty-bad-13 {a comment that would close itself is an error} -setup {
    load_cases dfrtp_1
} -body {
    refused {write_liberty -corner $corner -comment "ends */ here" [file join $folder refused.lib]}
} -result {0 0 {EPOCHARC LIBERTY} {write_liberty: the comment may not contain */}}

removeDirectory written
cleanupTests
