package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc
file mkdir [::epocharc::build_path tests kit]
configure -tmpdir [::epocharc::build_path tests kit]

set cases [file join [file dirname [file dirname [file normalize [info script]]]] cases liberty]
set saved_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]

proc error_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    set message [string map [list "[temporaryDirectory]/" "" "$::saved_root/" ""] $message]
    return [list [lrange [dict get $options -errorcode] 0 1] $message]
}

# small kit tree with the given Liberty text for one corner, which
# PDK_ROOT points at until restore_root
proc fake_kit {corner liberty_text} {
    set root [file join [temporaryDirectory] fake_pdk]
    file delete -force $root
    set kit [file join $root sky130A libs.ref sky130_fd_sc_hd]
    file mkdir [file join $kit spice] [file join $kit mag] [file join $kit lib] \
        [file join $root sky130A libs.tech combined] [file join $root sky130A libs.tech magic]
    foreach path [list [file join $kit spice sky130_fd_sc_hd.spice] \
            [file join $root sky130A libs.tech combined sky130.lib.spice] \
            [file join $root sky130A libs.tech magic sky130A.magicrc]] {
        ::epocharc::write_text $path "* test file\n"
    }
    ::epocharc::write_text [file join $kit lib sky130_fd_sc_hd__$corner.lib] $liberty_text
    set ::env(PDK_ROOT) $root
    return $root
}

proc restore_root {} {
    if {$::saved_root eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $::saved_root
    }
    file delete -force [file join [temporaryDirectory] fake_pdk]
}

set header_text [::epocharc::read_text [file join $cases kit_header.lib]]

# corner names

test kit-corner-1 {corner names give process, temperature and supply} -body {
    lmap corner {tt_025C_1v80 ss_n40C_1v60 ff_100C_1v95 tt_125C_1v80_scaled} {
        ::epocharc::kit::parse_corner $corner
    }
} -result {{process tt temp 25.0 vdd 1.8 suffix {}} {process ss temp -40.0 vdd 1.6 suffix {}} {process ff temp 100.0 vdd 1.95 suffix {}} {process tt temp 125.0 vdd 1.8 suffix scaled}}

test kit-corner-2 {garbled corner names fail} -body {
    lmap corner {tt_025C tt_25_1v80 xx_025C_1v80 tt_025C_1v80x ""} {
        lindex [error_of {::epocharc::kit::parse_corner $corner}] 0
    }
} -result {{EPOCHARC CORNER} {EPOCHARC CORNER} {EPOCHARC CORNER} {EPOCHARC CORNER} {EPOCHARC CORNER}}

# refusals

test kit-refuse-1 {an unknown kit fails} -body {
    error_of {read_kit nokit -corner tt_025C_1v80}
} -result {{EPOCHARC NOKIT} {read_kit: unknown kit nokit (known: sky130_fd_sc_hd)}}

test kit-refuse-2 {PDK_ROOT unset fails} -setup {
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    error_of {read_kit sky130_fd_sc_hd -corner tt_025C_1v80}
} -cleanup {
    restore_root
} -result {{EPOCHARC NOKIT} {read_kit: PDK_ROOT is not set}}

test kit-refuse-3 {a corner that the kit does not ship fails} -body {
    error_of {read_kit sky130_fd_sc_hd -corner tt_030C_1v80}
} -result {{EPOCHARC NOKIT} {read_kit: Liberty file for corner tt_030C_1v80 sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_030C_1v80.lib is missing}}

test kit-refuse-4 {a scaled corner is not a kit corner} -body {
    error_of {read_kit sky130_fd_sc_hd -corner tt_125C_1v80_scaled}
} -result {{EPOCHARC NOKIT} {read_kit: tt_125C_1v80_scaled is not a corner that the kit ships}}

test kit-refuse-5 {a PDK_ROOT without the kit fails} -setup {
    set ::env(PDK_ROOT) [makeDirectory empty_pdk]
} -body {
    error_of {read_kit sky130_fd_sc_hd -corner tt_025C_1v80}
} -cleanup {
    restore_root
    removeDirectory empty_pdk
} -result {{EPOCHARC NOKIT} {read_kit: kit folder empty_pdk/sky130A/libs.ref/sky130_fd_sc_hd is missing}}

test kit-refuse-6 {missing -corner and extra arguments fail} -body {
    list [lindex [error_of {read_kit sky130_fd_sc_hd}] 0] \
        [lindex [error_of {read_kit sky130_fd_sc_hd extra -corner tt_025C_1v80}] 0]
} -result {{EPOCHARC USAGE} {EPOCHARC USAGE}}

# a small kit of our own

test kit-fake-1 {header values from a small kit} -setup {
    fake_kit tt_025C_1v80 $header_text
} -body {
    set kit [read_kit sky130_fd_sc_hd -corner tt_025C_1v80]
    dict remove $kit pdk_root spice mag_dir magicrc models liberty header
} -cleanup {
    restore_root
} -result {name sky130_fd_sc_hd corner tt_025C_1v80 pdk sky130A model_section tt device_prefix sky130_fd_pr__ vdd 1.8 temp 25.0 process_number 1.0 thresholds {input_rise 50.0 input_fall 50.0 output_rise 50.0 output_fall 50.0 slew_lower_rise 20.0 slew_upper_rise 80.0 slew_lower_fall 20.0 slew_upper_fall 80.0 slew_derate 1.0} defines driver_model capacitive_load_unit {1.0 pf} voltage_map {VGND 0.0 VPWR 1.8} operating_conditions {name tt_025C_1v80 voltage 1.8 process 1.0 temperature 25.0 tree_type balanced_tree} driver_waveform {name ramp index_1 {0.01 1.5} index_2 {0.0 0.5 1.0} values {{0.0 0.008333333 0.01666667} {0.0 1.25 2.5}}} delay_slews {0.015 1.25} constraint_slews {0.02 1.0}}

test kit-fake-2 {a Liberty whose conditions differ from its corner name fails} -setup {
    fake_kit tt_100C_1v80 $header_text
} -body {
    error_of {read_kit sky130_fd_sc_hd -corner tt_100C_1v80}
} -cleanup {
    restore_root
} -result {{EPOCHARC LIBERTY} {read_kit: fake_pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib is at 1.8 V and 25.0 C, not at the corner tt_100C_1v80}}

test kit-fake-3 {a garbled header fails with its line} -setup {
    fake_kit tt_025C_1v80 [string map {{time_unit : "1ns";} {time_unit : "1ns}} $header_text]
} -body {
    error_of {read_kit sky130_fd_sc_hd -corner tt_025C_1v80}
} -cleanup {
    restore_root
} -result {{EPOCHARC LIBERTY} {fake_pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib:4: unterminated string}}

test kit-fake-4 {a header without the ramp waveform fails} -setup {
    fake_kit tt_025C_1v80 [string map {{"ramp";} {"other";}} $header_text]
} -body {
    lindex [error_of {read_kit sky130_fd_sc_hd -corner tt_025C_1v80}] 1
} -cleanup {
    restore_root
} -match glob -result {read_kit: *has no ramp normalized_driver_waveform}

test kit-fake-5 {a header without a threshold fails} -setup {
    fake_kit tt_025C_1v80 [string map {{slew_derate_from_library : 1.0000000000;} {}} $header_text]
} -body {
    lindex [error_of {read_kit sky130_fd_sc_hd -corner tt_025C_1v80}] 1
} -cleanup {
    restore_root
} -match glob -result {read_kit: *has no numeric slew_derate_from_library in its header}

test kit-fake-6 {a missing model library fails} -setup {
    set root [fake_kit tt_025C_1v80 $header_text]
    file delete [file join $root sky130A libs.tech combined sky130.lib.spice]
} -body {
    error_of {read_kit sky130_fd_sc_hd -corner tt_025C_1v80}
} -cleanup {
    restore_root
} -result {{EPOCHARC NOKIT} {read_kit: model library fake_pdk/sky130A/libs.tech/combined/sky130.lib.spice is missing}}

test kit-fake-7 {grids of the small kit, and the fallbacks} -setup {
    fake_kit tt_025C_1v80 $header_text
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -body {
    list [::epocharc::kit::cell_grid sky130_fd_sc_hd__small_1 Y A combinational cell_rise] \
        [::epocharc::kit::cell_grid sky130_fd_sc_hd__small_1 Y A combinational fall_transition] \
        [::epocharc::kit::cell_grid sky130_fd_sc_hd__small_1 A CLK setup_rising rise_constraint] \
        [::epocharc::kit::cell_grid sky130_fd_sc_hd__small_1 A CLK hold_rising fall_constraint] \
        [::epocharc::kit::cell_grid sky130_fd_sc_hd__small_1 A A min_pulse_width rise_constraint] \
        [lindex [error_of {::epocharc::kit::cell_grid sky130_fd_sc_hd__small_1 A CLK rising_edge cell_rise}] 1]
} -cleanup {
    restore_root
    set ::epocharc::kit [dict create]
} -result {{index_1 {0.015 1.25} index_2 {0.001 0.15}} {index_1 {0.015 1.25} index_2 {0.001 0.15}} {index_1 {0.02 1.0} index_2 {0.03 1.2}} {index_1 {0.02 1.0} index_2 {0.02 1.0}} {index_1 {0.02 1.0} index_2 {}} {cell_grid: the kit's sky130_fd_sc_hd__small_1 has no delay table on pin A to take loads from}}

test kit-grid-bad {cell_grid without a kit, and with an unknown table, fails} -setup {
    set ::epocharc::kit [dict create]
} -body {
    list [error_of {::epocharc::kit::cell_grid sky130_fd_sc_hd__dfrtp_1 Q CLK rising_edge cell_rise}] \
        [lindex [error_of {
            read_kit sky130_fd_sc_hd -corner tt_025C_1v80
            ::epocharc::kit::cell_grid sky130_fd_sc_hd__dfrtp_1 Q CLK rising_edge rise_power
        }] 1]
} -result {{{EPOCHARC NOKIT} {cell_grid: no kit is read (run read_kit first)}} {cell_grid: unknown table rise_power}}

# the installed kit at tt_025C_1v80

test kit-hd-1 {supply, temperature, process and thresholds} -body {
    set kit [read_kit sky130_fd_sc_hd -corner tt_025C_1v80]
    list [dict get $kit vdd] [dict get $kit temp] [dict get $kit process_number] [dict get $kit model_section] \
        [dict get $kit thresholds] [dict get $kit capacitive_load_unit]
} -result {1.8 25.0 1.0 tt {input_rise 50.0 input_fall 50.0 output_rise 50.0 output_fall 50.0 slew_lower_rise 20.0 slew_upper_rise 80.0 slew_lower_fall 20.0 slew_upper_fall 80.0 slew_derate 1.0} {1.0 pf}}

test kit-hd-2 {paths under PDK_ROOT} -body {
    set kit [read_kit sky130_fd_sc_hd -corner tt_025C_1v80]
    lmap key {spice mag_dir magicrc models liberty} {
        string map [list $::saved_root PDK_ROOT] [dict get $kit $key]
    }
} -result {PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}

test kit-hd-3 {voltage map, operating conditions and slews} -body {
    set kit [read_kit sky130_fd_sc_hd -corner tt_025C_1v80]
    list [dict get $kit voltage_map] [dict get $kit operating_conditions] \
        [dict get $kit delay_slews] [dict get $kit constraint_slews]
} -result {{VSS 0.0 KAPWR 1.8 LOWLVPWR 1.8 VGND 0.0 VNB 0.0 VPB 1.8 VPWR 1.8 VPWRIN 1.8} {name tt_025C_1v80 voltage 1.8 process 1.0 temperature 25.0 tree_type balanced_tree} {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} {0.01 0.5 1.5}}

test kit-hd-4 {ramp driver waveform} -body {
    set waveform [dict get [read_kit sky130_fd_sc_hd -corner tt_025C_1v80] driver_waveform]
    list [dict get $waveform name] [dict get $waveform index_1] [dict get $waveform index_2] \
        [llength [dict get $waveform values]] [lindex [dict get $waveform values] end]
} -result {ramp {0.01 0.0230506 0.0531329 0.1224745 0.2823108 0.5 0.6507428 1.5} {0.0 0.5 1.0} 8 {0.0 1.25 2.5}}

test kit-hd-5 {header attributes in file order} -body {
    set header [dict get [read_kit sky130_fd_sc_hd -corner tt_025C_1v80] header]
    list [llength $header] [lindex $header 0] [lindex $header end] \
        [lsearch -inline -index 0 $header slew_upper_threshold_pct_fall] \
        [lsearch -inline -index 0 $header default_max_transition]
} -result {37 {delay_model table_lookup} {switching_power_split_model true} {slew_upper_threshold_pct_fall 80.00000000} {default_max_transition 1.5000000000}}

test kit-hd-6 {another shipped corner reads its own conditions} -body {
    set kit [read_kit sky130_fd_sc_hd -corner ss_n40C_1v60]
    list [dict get $kit vdd] [dict get $kit temp] [dict get $kit model_section] \
        [dict get $kit voltage_map VPWR]
} -cleanup {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -result {1.6 -40.0 ss 1.6}

test kit-hd-7 {dfrtp_1 grids: delay, constraint and pulse width} -body {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
    list [::epocharc::kit::cell_grid sky130_fd_sc_hd__dfrtp_1 Q CLK rising_edge cell_rise] \
        [::epocharc::kit::cell_grid sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising fall_constraint] \
        [::epocharc::kit::cell_grid sky130_fd_sc_hd__dfrtp_1 CLK CLK min_pulse_width rise_constraint]
} -result {{index_1 {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} index_2 {0.0005 0.00132718 0.00352281 0.00935082 0.0248204 0.0658824 0.174876}} {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5}} {index_1 {0.01 0.5 1.5} index_2 {}}}

test kit-hd-8 {a table that the kit lacks takes the kit slews and the pin's loads} -body {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
    list [::epocharc::kit::cell_grid sky130_fd_sc_hd__dfrtp_1 Q RESET_B clear cell_rise] \
        [lindex [error_of {::epocharc::kit::cell_grid sky130_fd_sc_hd__dfrtp_1 D CLK rising_edge cell_rise}] 1]
} -result {{index_1 {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} index_2 {0.0005 0.00132718 0.00352281 0.00935082 0.0248204 0.0658824 0.174876}} {cell_grid: the kit's sky130_fd_sc_hd__dfrtp_1 has no delay table on pin D to take loads from}}

test kit-hd-9 {cell groups are cached and a missing cell fails} -body {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
    set first [::epocharc::kit::cell_group sky130_fd_sc_hd__dfrtp_1]
    set cached [info exists ::epocharc::kit::cell_cache([dict get $::epocharc::kit liberty],sky130_fd_sc_hd__dfrtp_1)]
    set second [::epocharc::kit::cell_group sky130_fd_sc_hd__dfrtp_1]
    list [expr {$first eq $second}] $cached \
        [lindex [error_of {::epocharc::kit::cell_group sky130_fd_sc_hd__nocell_1}] 1]
} -match glob -result {1 1 {*: no cell sky130_fd_sc_hd__nocell_1}}

cleanupTests
