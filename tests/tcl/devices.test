package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set cases [file join $repo tests cases devices]
set scratch [::epocharc::build_path tests devices]
file delete -force $scratch
file mkdir $scratch

proc scratch_path {name} {
    file join $::scratch $name
}

# messages with the scratch folder taken out
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return ok
    }
    string map [list $::scratch/ ""] $message
}

# sweep files as ngspice writes them

# Currents follow a rough alpha-power law in every width, scaled by the
# width. A width named in constant carries that current at every point.
proc sweep_lines {temperatures widths {type n} {constant {}}} {
    set sign [expr {$type eq "p" ? -1.0 : 1.0}]
    set header [format " %-19s %-19s %-19s" v-sweep v(d) v(t)]
    set index 0
    foreach width $widths {
        append header [format " %-19s" i(vi[incr index])]
    }
    set lines {}
    foreach temperature $temperatures {
        lappend lines $header
        foreach drain {0.05 1.8} {
            for {set k 0} {$k <= 180} {incr k} {
                set gate [expr {$k * 0.01}]
                set overdrive [expr {max(0.0, $gate - 0.45 + 1e-3 * ($temperature - 25))}]
                set row [list [expr {$sign * $gate}] [expr {$sign * $drain}] $temperature]
                foreach width $widths {
                    if {[dict exists $constant $width]} {
                        set current [dict get $constant $width]
                    } else {
                        set current [expr {$width * 4e-4 * pow($overdrive, 1.3) * min(1.0, $drain / 0.3) + 1e-12}]
                    }
                    lappend row [expr {$sign * $current}]
                }
                lappend lines "[join [lmap value $row {format {% .12e} $value}] {  }] "
            }
        }
    }
    return $lines
}

proc log_text {temperatures} {
    set lines {"Circuit: * epoch-arc device sweep" ""}
    foreach temperature $temperatures {
        lappend lines [format "Doing analysis at TEMP = %f and TNOM = 27.000000" $temperature] "" \
            "Using SPARSE 1.3 as Direct Linear Solver" "" "No. of Data Rows : 362"
    }
    join $lines \n
}

proc write_case {name lines} {
    set path [scratch_path $name.data]
    ::epocharc::write_text $path "[join $lines \n]\n"
    return $path
}

# index in the line list of a row of a block, all counted from 0
proc row_index {block row} {
    expr {$block * 363 + 1 + $row}
}

proc read_case {name lines {temperatures {-40 25 85}} {log ""} {widths {0.42 0.52}} {type n}} {
    if {$log eq ""} {
        set log [log_text $temperatures]
    }
    set path [write_case $name $lines]
    ::epocharc::devices::read_sweep $path $log $temperatures $widths 1.8 $type
}

# a field of one line replaced
proc replace_field {lines index field value} {
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    lset words $field $value
    lreplace $lines $index $index " [join $words {  }] "
}

set good [sweep_lines {-40 25 85} {0.42 0.52}]

# sweep grid

test devices-sweep-1.1 {the sweep runs from -40 to 150 C in 5 C steps} -body {
    ::epocharc::devices::sweep_temperatures
} -result {-40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125 130 135 140 145 150}

# inventory

set inventory_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1}

test devices-inventory-1.1 {flavours and widths of inv_1 and dfrtp_1, with pfet_01v8 at the p-channel widths and no cells} -body {
    ::epocharc::devices::inventory [file join $repo netlists] $inventory_cells
} -result {{sky130_fd_pr__nfet_01v8 {type n widths {0.42 0.64 0.65} cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1}} sky130_fd_pr__pfet_01v8 {type p widths {0.42 0.64 0.84 1.0} cells {}} sky130_fd_pr__pfet_01v8_hvt {type p widths {0.42 0.64 0.84 1.0} cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1}} sky130_fd_pr__special_nfet_01v8 {type n widths 0.36 cells sky130_fd_sc_hd__dfrtp_1}} {}}

test devices-inventory-1.2 {the cells in the other order give the same flavours and widths} -body {
    lassign [::epocharc::devices::inventory [file join $repo netlists] [lreverse $inventory_cells]] flavours other
    list [dict map {model record} $flavours {dict get $record widths}] [dict get $flavours sky130_fd_pr__nfet_01v8 cells] $other
} -result {{sky130_fd_pr__nfet_01v8 {0.42 0.64 0.65} sky130_fd_pr__pfet_01v8 {0.42 0.64 0.84 1.0} sky130_fd_pr__pfet_01v8_hvt {0.42 0.64 0.84 1.0} sky130_fd_pr__special_nfet_01v8 0.36} {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__inv_1} {}}

test devices-inventory-1.3 {inv_1 alone gives pfet_01v8 its one p-channel width} -body {
    lindex [::epocharc::devices::inventory [file join $repo netlists] sky130_fd_sc_hd__inv_1] 0
} -result {sky130_fd_pr__nfet_01v8 {type n widths 0.65 cells sky130_fd_sc_hd__inv_1} sky130_fd_pr__pfet_01v8 {type p widths 1.0 cells {}} sky130_fd_pr__pfet_01v8_hvt {type p widths 1.0 cells sky130_fd_sc_hd__inv_1}}

test devices-inventory-1.4 {a missing netlist fails} -body {
    failure {::epocharc::devices::inventory [file join $repo netlists] {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nocell}}
} -match glob -result {fit_devices: no netlist */netlists/sky130_fd_sc_hd__nocell.spice}

# netlists written here for the lengths and the named flavours, each
# with only the rails its devices reach, because a port that reaches no
# device fails the netlist reader
proc netlist_folder {name cells} {
    set folder [scratch_path $name]
    file mkdir $folder
    dict for {cell devices} $cells {
        set ports {A Y}
        set lines {}
        set index 0
        foreach device $devices {
            lassign $device model bulk width length
            set rail [expr {$bulk eq "VNB" ? "VGND" : "VPWR"}]
            lappend lines "X$index Y A $rail $bulk $model w=$width l=$length"
            foreach port [list $rail $bulk] {
                if {$port ni $ports} {
                    lappend ports $port
                }
            }
            incr index
        }
        set text ".subckt $cell [join $ports]\n[join $lines \n]\n.ends\n"
        ::epocharc::write_text [file join $folder $cell.spice] $text
    }
    return $folder
}

test devices-inventory-1.5 {a device of another length is listed apart, and nfet_01v8 is named at the n-channel widths} -body {
    set folder [netlist_folder lengths {sky130_fd_sc_hd__probe_1 {
        {sky130_fd_pr__special_nfet_01v8 VNB 0.36 0.15}
        {sky130_fd_pr__nfet_01v8 VNB 0.5 0.5}
        {sky130_fd_pr__pfet_01v8 VPB 0.42 0.15}
    }}]
    ::epocharc::devices::inventory $folder sky130_fd_sc_hd__probe_1
} -result {{sky130_fd_pr__nfet_01v8 {type n widths 0.36 cells {}} sky130_fd_pr__pfet_01v8 {type p widths 0.42 cells sky130_fd_sc_hd__probe_1} sky130_fd_pr__special_nfet_01v8 {type n widths 0.36 cells sky130_fd_sc_hd__probe_1}} {{sky130_fd_sc_hd__probe_1 X1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5}}}

test devices-inventory-1.6 {a named flavour whose type no cell has is not swept} -body {
    set folder [netlist_folder n_only {sky130_fd_sc_hd__probe_2 {{sky130_fd_pr__nfet_01v8 VNB 0.42 0.15}}}]
    dict keys [lindex [::epocharc::devices::inventory $folder sky130_fd_sc_hd__probe_2] 0]
} -result {sky130_fd_pr__nfet_01v8}

test devices-inventory-1.7 {cells without a device of the swept length fail} -body {
    set folder [netlist_folder long {sky130_fd_sc_hd__probe_3 {{sky130_fd_pr__nfet_01v8 VNB 0.42 0.16}}}]
    failure {::epocharc::devices::inventory $folder sky130_fd_sc_hd__probe_3}
} -result {fit_devices: the cells have no device of length 0.15 um}

test devices-inventory-1.8 {a netlist without the cell's subcircuit fails} -body {
    set folder [scratch_path garbled_netlist]
    file mkdir $folder
    ::epocharc::write_text [file join $folder sky130_fd_sc_hd__probe_4.spice] \
        ".subckt sky130_fd_sc_hd__probe_5 A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
    failure {::epocharc::devices::inventory $folder sky130_fd_sc_hd__probe_4}
} -result {garbled_netlist/sky130_fd_sc_hd__probe_4.spice: subcircuit sky130_fd_sc_hd__probe_4 not found}

# reading a sweep

test devices-read-1.1 {a good sweep gives both drains of every temperature and width on the 10 mV grid} -body {
    set sweep [read_case good $good]
    set gates [dict get $sweep gates]
    set currents [dict get $sweep currents]
    list [llength $gates] [lindex $gates 0] [format %.2f [lindex $gates end]] [dict keys $currents] \
        [dict keys [dict get $currents 25]] [dict keys [dict get $currents 25 high]] \
        [llength [dict get $currents 85 low 0.52]] \
        [format %.6e [lindex [dict get $currents 25 high 0.52] end]]
} -result [list 181 0.0 1.80 {-40 25 85} {low high} {0.42 0.52} 181 \
    [format %.6e [expr {0.52 * 4e-4 * pow(1.35, 1.3) + 1e-12}]]]

test devices-read-1.2 {a p-channel sweep, negated, gives magnitudes} -body {
    set sweep [read_case p_good [sweep_lines {-40 25 85} {0.42 0.52} p] {-40 25 85} "" {0.42 0.52} p]
    list [lindex [dict get $sweep gates] end] [format %.6e [lindex [dict get $sweep currents -40 high 0.42] end]] \
        [format %.6e [lindex [dict get $sweep currents -40 low 0.42] 0]]
} -result [list 1.8 [format %.6e [expr {0.42 * 4e-4 * pow(1.285, 1.3) + 1e-12}]] 1.000000e-12]

test devices-read-1.3 {a p-channel sweep read as n-channel fails on its grid} -body {
    failure {read_case p_as_n [sweep_lines {-40 25 85} {0.42 0.52} p]}
} -result {p_as_n.data: the point at -40 C, row 0 of Vds = 0.05 V, is at Vgs = -0.000000000000e+00 V and Vds = -5.000000000000e-02 V}

test devices-read-2.1 {a garbled number fails with its file and line} -body {
    failure {read_case garbled [replace_field $good [row_index 1 10] 4 1.2e-0x]}
} -result "garbled.data:[expr {[row_index 1 10] + 1}]: '1.2e-0x' is not a number"

test devices-read-2.2 {a current of nan fails with its file and line} -body {
    failure {read_case nan [replace_field $good [row_index 1 200] 3 nan]}
} -result "nan.data:[expr {[row_index 1 200] + 1}]: 'nan' is not a number"

test devices-read-2.3 {a row short of one column fails} -body {
    set index [row_index 2 5]
    failure {read_case short_row [lreplace $good $index $index [join [lrange [lindex $good $index] 0 3]]]}
} -result "short_row.data:[expr {[row_index 2 5] + 1}]: 4 columns, not 5"

test devices-read-2.4 {a file cut short in its last block fails} -body {
    failure {read_case truncated [lrange $good 0 end-10]}
} -result {truncated.data has 352 points at 85 C, not 362}

test devices-read-2.5 {the last block missing fails} -body {
    failure {read_case last_missing [lrange $good 0 [expr {[row_index 2 0] - 2}]]}
} -result {last_missing.data has no data at 85 C}

test devices-read-2.6 {a middle block missing fails at its temperature} -body {
    failure {read_case middle_missing [lreplace $good [row_index 1 0]-1 [row_index 1 361]]}
} -result {middle_missing.data: the sweep asked for 25 C and ngspice ran at 85 C}

test devices-read-2.7 {a block more than the temperatures fails} -body {
    failure {read_case extra_block [concat $good [lrange $good [row_index 2 0]-1 end]]}
} -result {extra_block.data holds 4 temperature blocks, not 3}

test devices-read-2.8 {a block whose v(t) is 27 C fails at the temperature asked for} -body {
    set lines $good
    for {set row 0} {$row < 362} {incr row} {
        set lines [replace_field $lines [row_index 1 $row] 2 2.700000000000e+01]
    }
    failure {read_case room_temperature $lines}
} -result {room_temperature.data: the sweep asked for 25 C and ngspice ran at 27 C}

test devices-read-2.9 {one point at another temperature fails} -body {
    failure {read_case one_point [replace_field $good [row_index 2 300] 2 8.500100000000e+01]}
} -result {one_point.data: the sweep asked for 85 C and ngspice ran at 85.001 C}

test devices-read-2.10 {a row off the gate grid fails} -body {
    failure {read_case off_grid [replace_field $good [row_index 0 10] 0 1.050000000000e-01]}
} -result {off_grid.data: the point at -40 C, row 10 of Vds = 0.05 V, is at Vgs = 1.050000000000e-01 V and Vds = 5.000000000000e-02 V}

test devices-read-2.11 {drains in the other order fail} -body {
    set lines {}
    foreach block {0 1 2} {
        set start [row_index $block 0]
        lappend lines [lindex $good $start-1] {*}[lrange $good $start+181 $start+361] {*}[lrange $good $start $start+180]
    }
    failure {read_case drains_swapped $lines}
} -result {drains_swapped.data: the point at -40 C, row 0 of Vds = 0.05 V, is at Vgs = 0.000000000000e+00 V and Vds = 1.800000000000e+00 V}

test devices-read-3.1 {a log line at the wrong temperature fails} -body {
    set log [string map {"TEMP = 25.000000" "TEMP = 27.000000"} [log_text {-40 25 85}]]
    failure {read_case log_wrong $good {-40 25 85} $log}
} -result {log_wrong.data: the sweep asked for 25 C and ngspice ran at 27.000000 C}

test devices-read-3.2 {a log with fewer analyses fails} -body {
    failure {read_case log_short $good {-40 25 85} [log_text {-40 25}]}
} -result {log_short.data: ngspice ran no analysis at 85 C (2 of 3 temperatures)}

test devices-read-3.3 {a log with more analyses fails} -body {
    failure {read_case log_long $good {-40 25 85} [log_text {-40 25 85 90}]}
} -result {log_long.data: ngspice ran 4 analyses for 3 temperatures}

test devices-read-3.4 {a log in the wrong order fails} -body {
    failure {read_case log_order $good {-40 25 85} [log_text {25 -40 85}]}
} -result {log_order.data: the sweep asked for -40 C and ngspice ran at 25.000000 C}

test devices-read-3.5 {an empty log fails} -body {
    failure {read_case log_empty $good {-40 25 85} "\n"}
} -result {log_empty.data: ngspice ran no analysis at -40 C (0 of 3 temperatures)}

test devices-read-4.1 {a width whose current stays at 0.99 nA carries none, one at 1.01 nA does} -body {
    list [failure {read_case dark [sweep_lines {-40 25 85} {0.42 0.52} n {0.52 0.99e-9}]}] \
        [failure {read_case dim [sweep_lines {-40 25 85} {0.42 0.52} n {0.52 1.01e-9}]}]
} -result {{dark.data: width 0.52 um carries no current (9.9e-10 A at full gate and drain)} ok}

test devices-read-4.2 {the first width without current fails too} -body {
    failure {read_case dark_first [sweep_lines {-40 25 85} {0.42 0.52} n {0.42 0.0}]}
} -result {dark_first.data: width 0.42 um carries no current (0 A at full gate and drain)}

test devices-read-4.3 {a missing file fails} -body {
    failure {::epocharc::devices::read_sweep [scratch_path none.data] [log_text {-40 25 85}] {-40 25 85} {0.42 0.52} 1.8 n}
} -result {none.data: the sweep wrote no data}

# first threshold estimate

set grid {}
for {set k 0} {$k <= 180} {incr k} {
    lappend grid [expr {$k * 0.01}]
}

# linear region above the threshold at 50 mV, its square law below
proc linear_curve {threshold} {
    set drain 0.05
    lmap gate $::grid {
        set overdrive [expr {$gate - $threshold}]
        if {$overdrive <= 0} {
            expr {0.0}
        } elseif {$overdrive < $drain} {
            expr {2e-4 * $overdrive * $overdrive / 2.0}
        } else {
            expr {2e-4 * ($overdrive * $drain - $drain * $drain / 2.0)}
        }
    }
}

# zero to 0.3 V, one slope to 0.9 V and another beyond
proc bent_curve {first second} {
    lmap gate $::grid {
        if {$gate <= 0.3} {
            expr {0.0}
        } elseif {$gate <= 0.9} {
            expr {$first * ($gate - 0.3)}
        } else {
            expr {$first * 0.6 + $second * ($gate - 0.9)}
        }
    }
}

test devices-threshold-1.1 {a linear-region curve gives back its threshold} -body {
    lmap threshold {0.437 0.6} {
        format %.6f [::epocharc::devices::threshold_estimate $grid [linear_curve $threshold] 0.05]
    }
} -result {0.437000 0.600000}

test devices-threshold-1.2 {the steeper of two slopes sets the estimate, in either order} -body {
    list [format %.6f [::epocharc::devices::threshold_estimate $grid [bent_curve 1e-4 3e-4] 0.05]] \
        [format %.6f [::epocharc::devices::threshold_estimate $grid [bent_curve 3e-4 1e-4] 0.05]]
} -result {0.675000 0.275000}

test devices-threshold-1.3 {a flat curve and a falling one fail} -body {
    list [failure {::epocharc::devices::threshold_estimate $grid [lrepeat 181 1e-6] 0.05}] \
        [failure {::epocharc::devices::threshold_estimate $grid [lreverse [linear_curve 0.5]] 0.05}]
} -result {{the low-drain curve has no rising transconductance} {the low-drain curve has no rising transconductance}}

test devices-threshold-1.4 {a curve of two points has no transconductance} -body {
    ::epocharc::devices::threshold_estimate {0.0 0.01} {0.0 1e-6} 0.05
} -returnCodes error -result {the low-drain curve has no rising transconductance}

# worst prediction error

test devices-worst-1.1 {the larger error wins in either order} -body {
    list [::epocharc::devices::worst {{1.2 0.01} {1.3 0.03}}] [::epocharc::devices::worst {{1.3 0.03} {1.2 0.01}}]
} -result {{1.3 0.03} {1.3 0.03}}

test devices-worst-1.2 {a negative largest error keeps its sign, in either order} -body {
    list [::epocharc::devices::worst {{1.2 0.02} {1.5 -0.04}}] [::epocharc::devices::worst {{1.5 -0.04} {1.2 0.02}}]
} -result {{1.5 -0.04} {1.5 -0.04}}

test devices-worst-1.3 {equal sizes keep the first} -body {
    list [::epocharc::devices::worst {{1.2 0.03} {1.3 -0.03} {1.4 0.03}}] \
        [::epocharc::devices::worst {{1.3 -0.03} {1.2 0.03}}]
} -result {{1.2 0.03} {1.3 -0.03}}

test devices-worst-1.4 {no error fails, and an error that is no number} -body {
    list [failure {::epocharc::devices::worst {}}] [failure {::epocharc::devices::worst {{1.2 0.01} {1.3 x}}}]
} -result {{no prediction was judged} {the prediction error at 1.3 V is 'x'}}

# prediction and sensitivity against a sweep made from a law

set law {k0 180e-6 km -0.6 vt0 0.78 alpha_t -0.58e-3 alpha 1.11}

# the law's currents, each divided by 1 + its error, so that the
# prediction error at that gate is the one given
proc law_sweep {errors} {
    set sweep [dict create gates $::grid]
    foreach temperature {-40 25 125} {
        set kelvin [::epocharc::fit::kelvin $temperature]
        set currents [lmap gate $::grid {
            set error [expr {[dict exists $errors [format %.2f $gate]] ? [dict get $errors [format %.2f $gate]] : 0.0}]
            expr {[::epocharc::fit::current $::law $gate $kelvin] / (1.0 + $error) + 1e-12}
        }]
        dict set sweep currents $temperature high 0.42 $currents
    }
    return $sweep
}

test devices-prediction-1.1 {the worst error from 1.2 V to the supply, an error below 1.2 V left out} -body {
    lassign [::epocharc::devices::prediction $law [law_sweep {1.19 0.2 1.50 0.03 1.70 -0.04}] 25 0.42 1.8] gate error
    list [format %.2f $gate] [format %.4f $error]
} -result {1.70 -0.0400}

test devices-prediction-1.2 {a sweep equal to the law has no error} -body {
    lassign [::epocharc::devices::prediction $law [law_sweep {}] 125 0.42 1.8] gate error
    expr {abs($error) < 1e-6}
} -result 1

test devices-sensitivity-1.1 {the loss of current from -40 to 125 C at full gate} -body {
    set sweep [dict create currents {-40 {high {0.42 {1e-4 2e-4}}} 125 {high {0.42 {1e-4 1.5e-4}}}}]
    set rising [dict create currents {-40 {high {0.42 {1e-4 1.5e-4}}} 125 {high {0.42 {1e-4 2e-4}}}}]
    list [format %.4f [::epocharc::devices::sensitivity $sweep 0.42]] [format %.4f [::epocharc::devices::sensitivity $rising 0.42]]
} -result {0.2500 -0.3333}

# misses

proc judged_run {errors} {
    set predictions [dict map {temperature error} $errors {dict create gate 1.8 error $error}]
    dict create judged {0 50 125} extrapolated {150} flavours [dict create sky130_fd_pr__nfet_01v8 \
        [dict create widths [dict create 0.42 [dict create predictions $predictions]]]]
}

test devices-misses-1.1 {just inside and just past 5% at a judged temperature, either sign} -body {
    lmap error {0.0499 0.0501 -0.0499 -0.0501} {
        ::epocharc::devices::misses [judged_run [list 0 0.01 50 $error 125 0.01 150 0.01]]
    }
} -result {{} {{nfet_01v8/0.42 {the fitted law misses the sweep by +5.0% at 50 C, bound 5%}}} {} {{nfet_01v8/0.42 {the fitted law misses the sweep by -5.0% at 50 C, bound 5%}}}}

test devices-misses-1.2 {beyond 5% only at the extrapolated temperature is no miss} -body {
    ::epocharc::devices::misses [judged_run {0 0.01 50 0.02 125 0.0499 150 0.09}]
} -result {}

test devices-misses-1.3 {misses at two judged temperatures are given in one row} -body {
    ::epocharc::devices::misses [judged_run {0 -0.061 50 0.02 125 0.0501 150 0.09}]
} -result {{nfet_01v8/0.42 {the fitted law misses the sweep by -6.1% at 0 C and +5.0% at 125 C, bound 5%}}}

# fit_devices usage

proc usage_error {script} {
    catch {uplevel 1 $script} message options
    list [lrange [dict get $options -errorcode] 0 1] [lindex [split $message \n] 0]
}

test devices-usage-1.1 {-cells is required, and may not be empty} -setup {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -body {
    list [usage_error {fit_devices}] [usage_error {fit_devices -cells {}}] [usage_error {fit_devices -cells}]
} -result {{{EPOCHARC USAGE} {fit_devices: -cells is required}} {{EPOCHARC USAGE} {fit_devices: -cells is required}} {{EPOCHARC USAGE} {fit_devices: -cells needs a value}}}

test devices-usage-1.2 {the message carries the usage line} -body {
    catch {fit_devices} message
    lindex [split $message \n] 1
} -result {usage: fit_devices -cells cells [-fit temperatures] [-judge temperatures] [-extrapolate temperatures] [-netlists folder] [-jobs count] [-json path] [-report path] [-misses path]}

test devices-usage-1.3 {a temperature off the sweep grid fails} -body {
    list [usage_error {fit_devices -cells sky130_fd_sc_hd__inv_1 -fit {-40 27 85}}] \
        [usage_error {fit_devices -cells sky130_fd_sc_hd__inv_1 -judge {0 155}}] \
        [usage_error {fit_devices -cells sky130_fd_sc_hd__inv_1 -extrapolate -45}] \
        [usage_error {fit_devices -cells sky130_fd_sc_hd__inv_1 -fit {-40 25.0}}]
} -result {{{EPOCHARC USAGE} {fit_devices: -fit temperature '27' is not on the sweep's -40 to 150 C grid}} {{EPOCHARC USAGE} {fit_devices: -judge temperature '155' is not on the sweep's -40 to 150 C grid}} {{EPOCHARC USAGE} {fit_devices: -extrapolate temperature '-45' is not on the sweep's -40 to 150 C grid}} {{EPOCHARC USAGE} {fit_devices: -fit temperature '25.0' is not on the sweep's -40 to 150 C grid}}}

test devices-usage-1.4 {one fit temperature is too few} -body {
    usage_error {fit_devices -cells sky130_fd_sc_hd__inv_1 -fit 25}
} -result {{EPOCHARC USAGE} {fit_devices: -fit needs 2 temperatures}}

test devices-usage-1.5 {a job count of 0 or of no number fails} -body {
    list [usage_error {fit_devices -cells sky130_fd_sc_hd__inv_1 -jobs 0}] \
        [usage_error {fit_devices -cells sky130_fd_sc_hd__inv_1 -jobs two}]
} -result {{{EPOCHARC USAGE} {fit_devices: -jobs must be a positive integer}} {{EPOCHARC USAGE} {fit_devices: -jobs must be a positive integer}}}

test devices-usage-1.6 {an argument more fails} -body {
    usage_error {fit_devices -cells sky130_fd_sc_hd__inv_1 extra}
} -result {{EPOCHARC USAGE} {fit_devices: wrong number of arguments}}

test devices-usage-1.7 {no kit read fails} -setup {
    set saved_kit $::epocharc::kit
    set ::epocharc::kit [dict create]
} -body {
    usage_error {fit_devices -cells sky130_fd_sc_hd__inv_1}
} -cleanup {
    set ::epocharc::kit $saved_kit
} -result {{EPOCHARC NOKIT} {fit_devices: no kit is read (run read_kit first)}}

# one flavour through ngspice

# The cache is a folder of this file's own, emptied here, so that the
# sweep with the product's deck runs ngspice and is not taken from a run
# of other code.
::epocharc::cache::folder [scratch_path cache]
read_kit sky130_fd_sc_hd -corner tt_025C_1v80
set nfet_spec [dict create model sky130_fd_pr__nfet_01v8 type n widths 0.42 vdd [dict get $::epocharc::kit vdd] \
    temperatures [::epocharc::devices::sweep_temperatures] \
    models [::epocharc::models::wrapper $::epocharc::kit {sky130_fd_pr__nfet_01v8 {n 0.42 0.15}}] \
    section [dict get $::epocharc::kit model_section] fitted {-40 25 85} judged {0 50 125} extrapolated 150]

proc logged_temperatures {path} {
    set found [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} [::epocharc::read_text $path]]
    lmap {line value} $found {expr {round($value)}}
}

proc run_job {folder spec} {
    set folder [scratch_path $folder]
    file mkdir $folder
    set saved [pwd]
    cd $folder
    try {
        return [::epocharc::devices::flavour_job $spec]
    } finally {
        cd $saved
    }
}

test devices-job-1.1 {a deck that resets after option temp is refused, naming the sweep file and the temperature} -body {
    failure {run_job reset_after_temp [dict merge $nfet_spec [list template [file join $cases sweep_reset_after_temp.sp]]]}
} -result {reset_after_temp/sweep.data: the sweep asked for -40 C and ngspice ran at 27.000000 C}

test devices-job-1.2 {the product's deck sweeps at every temperature and the law holds within 5%} -body {
    set result [run_job product $nfet_spec]
    set fit [dict get $result widths 0.42]
    set parameters [dict get $fit parameters]
    list [dict get $result cached] [dict keys [dict get $result widths]] [dict keys [dict get $fit predictions]] \
        [lmap {temperature prediction} [dict get $fit predictions] {expr {abs([dict get $prediction error]) <= 0.05}}] \
        [expr {[dict get $parameters alpha_t] < 0}] [expr {[dict get $fit sensitivity] > 0}] \
        [expr {[logged_temperatures [scratch_path product/sweep.log]] eq [::epocharc::devices::sweep_temperatures]}]
} -result {0 0.42 {0 50 125 150} {1 1 1 1} 1 1 1}

test devices-job-1.3 {the same job again takes the sweep from the cache and fits the same law} -body {
    set first [dict get [run_job product $nfet_spec] widths 0.42 parameters]
    set again [run_job product_again $nfet_spec]
    list [dict get $again cached] [expr {[dict get $again widths 0.42 parameters] eq $first}]
} -result {1 1}

cleanupTests
