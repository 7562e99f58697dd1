package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set cases [file join $repo tests cases paths]
set checks [::epocharc::read_text [file join $cases checks.txt]]
set nets [::epocharc::read_text [file join $cases nets.txt]]
set alias_nets [::epocharc::read_text [file join $cases alias_nets.txt]]
set cells [file join $cases cells.lib]
set names [lmap index {0 1 2 3 4 5 6 7 8 9 10} {set index pin_$index}]

proc model {cell} {
    ::epocharc::paths::cell_model $::cells $cell
}

# a path launched at 0 whose capture pin OpenSTA reaches at 0.5 ns
proc short_path {} {
    set pins [list \
        [dict create pin r1/CLK instance r1 port CLK cell reg edge rise cap "" slew 0.1 delay 0 time 0] \
        [dict create pin r1/Q instance r1 port Q cell reg edge fall cap 0.002 slew 0.04 delay 0.4 time 0.4] \
        [dict create pin r2/D instance r2 port D cell reg edge fall cap "" slew 0.04 delay 0 time 0.5]]
    dict create launch r1 capture r2 clock clk launch_time 0 capture_time 5 pins $pins arrival 0.5 slack 4.4
}

# a path of the report as check_paths returns it, with ngspice crossings
# at OpenSTA's own times
proc timed_result {path} {
    set values [dict create]
    set position 0
    foreach pin [dict get $path pins] {
        dict set values pin_$position [expr {1e-9 + [dict get $pin time] * 1e-9}]
        incr position
    }
    set first [lindex [dict get $path pins] 1]
    set last [lindex [dict get $path pins] end]
    set result [dict create launch [dict get $path launch] launch_pin [dict get $first port] \
        launch_edge [dict get $first edge] capture [dict get $path capture] capture_pin [dict get $last port] \
        edge [dict get $last edge] deck "" reason "" states 1]
    set result [dict merge $result [::epocharc::paths::compare $path $values]]
    dict set result pass [::epocharc::paths::within [dict get $result error]]
    return $result
}

# verdict of the committed report with count paths asked for each edge
proc verdict {paths count} {
    set found [::epocharc::paths::edge_counts $paths $count]
    set summary [::epocharc::paths::summary tt_025C_1v80 sample.lib [lmap path $paths {timed_result $path}] \
        $found $count]
    list $found [dict get $summary pass] [dict get $summary passed] [dict get $summary asked] \
        [lsearch -all -inline -glob [dict get $summary lines] "*at the capture D*"] [lindex [dict get $summary lines] end]
}

# the net report with a map applied to one block of a net, counted from 1
proc change_block {text net occurrence map} {
    set start -1
    for {set count 0} {$count < $occurrence} {incr count} {
        set start [string first "Net $net\n" $text [expr {$start + 1}]]
        if {$start < 0} {
            error "the report has fewer than $occurrence blocks of net $net"
        }
    }
    set end [string first "\nNet " $text $start]
    if {$end < 0} {
        set end [string length $text]
    }
    string replace $text $start $end-1 [string map $map [string range $text $start $end-1]]
}

# ngspice crossings of the short path: the clock at 1 ns, Q and D together
proc crossings {arrival} {
    set end [expr {1e-9 + $arrival * 1e-9}]
    dict create pin_0 1e-9 pin_1 $end pin_2 $end
}

# reports

test paths-report-1.1 {both paths of the OpenSTA report are read pin by pin} -body {
    set paths [::epocharc::paths::read_checks $checks]
    lmap path $paths {
        list [dict get $path launch] [dict get $path capture] [llength [dict get $path pins]] \
            [dict get [lindex [dict get $path pins] end] edge] [dict get $path arrival] [dict get $path capture_time]
    }
} -result {{pick_reg y_reg 9 rise 0.829873 5.000000} {toggle_reg y_reg 11 fall 0.944944 5.000000}}

test paths-report-1.2 {stages pair each cell input with its output} -body {
    set path [lindex [::epocharc::paths::read_checks $checks] 1]
    lmap stage [::epocharc::paths::stages $path] {
        list [dict get $stage instance] [dict get $stage from] [dict get $stage from_edge] [dict get $stage to] \
            [dict get $stage to_edge] [dict get $stage delay]
    }
} -result {{toggle_reg CLK rise Q fall 0.395719} {toggle_n_cell A fall Y rise 0.066367} {gated_cell B rise Y fall 0.046427} {probe_cell A1 fall X fall 0.326758} {delayed_cell A fall X fall 0.109673}}

test paths-report-1.3 {a report without an Endpoint line fails} -body {
    ::epocharc::paths::read_checks [regsub -line {^Endpoint: .*$} $checks ""]
} -returnCodes error -match glob -result {the path at checks line 1 has no Endpoint}

test paths-report-1.4 {a report cut before its slack fails} -body {
    ::epocharc::paths::read_checks [string range $checks 0 [string last \n $checks [string first "library setup time" $checks]]]
} -returnCodes error -result {the path at checks line 1 has no slack}

test paths-report-1.5 {a report without the data arrival line fails} -body {
    ::epocharc::paths::read_checks [regsub -all -line {^.*data arrival time\n} $checks ""]
} -returnCodes error -match glob -result {checks line *: a second launch clock line}

test paths-report-1.6 {an unknown line fails} -body {
    ::epocharc::paths::read_checks [string map {"clock network delay (ideal)" "clock network delay (ideal) extra"} $checks]
} -returnCodes error -match glob -result {checks line 9: cannot read *extra"}

test paths-report-1.7 {a garbled number fails} -body {
    ::epocharc::paths::read_checks [string map {0.395719 0.3957l9} $checks]
} -returnCodes error -match glob -result {checks line 11: cannot read *}

test paths-report-1.8 {an empty report fails} -body {
    ::epocharc::paths::read_checks "\n\n"
} -returnCodes error -result {the OpenSTA report holds no path}

test paths-report-1.9 {a propagated clock is refused} -body {
    ::epocharc::paths::read_checks [string map {"(ideal)" "(propagated)"} $checks]
} -returnCodes error -match glob -result {*the clock is propagated, and the check needs an ideal clock}

test paths-report-2.0 {a report of one edge only is a miss for every path of the other} -body {
    verdict [lrange [::epocharc::paths::read_checks $checks] 0 0] 1
} -result {{rise 1 fall 0} 0 1 2 {{fall at the capture D: 0 of 1 paths in the OpenSTA report, FAIL}} {tt_025C_1v80: 1 of 2 paths within 10% of ngspice}}

test paths-report-2.1 {a path whose pins do not alternate input and output fails} -body {
    set text [string map {"0.002366    0.040387    0.395719    0.395719 v pick_reg/Q"
        "            0.040387    0.395719    0.395719 v pick_reg/Q"} $checks]
    ::epocharc::paths::read_checks $text
} -returnCodes error -match glob -result {*pick_reg/Q drives the next stage but has no load}

test paths-report-2.2 {a data arrival 1.5e-4 ns past the time at the capture pin fails} -body {
    ::epocharc::paths::read_checks [::epocharc::read_text [file join $cases arrival_over.txt]]
} -returnCodes error -result {the path at checks line 1: the data arrival time differs from the time at y_reg/D}

test paths-report-2.3 {a data arrival 0.99e-4 ns past the time at the capture pin is read} -body {
    set path [lindex [::epocharc::paths::read_checks [::epocharc::read_text [file join $cases arrival_under.txt]]] 0]
    list [dict get $path arrival] [dict get [lindex [dict get $path pins] end] time]
} -result {0.829972 0.829873}

# paths to each capture edge

test paths-count-1.1 {the one-path report fails when four paths are asked for} -body {
    verdict [::epocharc::paths::read_checks $checks] 4
} -result {{rise 1 fall 1} 0 2 8 {{rise at the capture D: 1 of 4 paths in the OpenSTA report, FAIL} {fall at the capture D: 1 of 4 paths in the OpenSTA report, FAIL}} {tt_025C_1v80: 2 of 8 paths within 10% of ngspice}}

test paths-count-1.2 {the one-path report passes when one path is asked for} -body {
    verdict [::epocharc::paths::read_checks $checks] 1
} -result {{rise 1 fall 1} 1 2 2 {} {tt_025C_1v80: 2 of 2 paths within 10% of ngspice}}

test paths-count-1.3 {one path short of two on each edge fails} -body {
    verdict [::epocharc::paths::read_checks $checks] 2
} -result {{rise 1 fall 1} 0 2 4 {{rise at the capture D: 1 of 2 paths in the OpenSTA report, FAIL} {fall at the capture D: 1 of 2 paths in the OpenSTA report, FAIL}} {tt_025C_1v80: 2 of 4 paths within 10% of ngspice}}

test paths-count-1.4 {a report with more paths to an edge than asked for fails} -body {
    set paths [::epocharc::paths::read_checks $checks]
    ::epocharc::paths::edge_counts [linsert $paths 0 [lindex $paths 1]] 1
} -returnCodes error -result {the OpenSTA report has 2 paths to a fall at the capture D, and 1 were asked for}

test paths-count-1.5 {a path that misses fails the corner with every path reported} -body {
    set paths [::epocharc::paths::read_checks $checks]
    set results [lmap path $paths {timed_result $path}]
    lset results 1 [dict replace [lindex $results 1] pass 0 error 12.0]
    set summary [::epocharc::paths::summary tt_025C_1v80 sample.lib $results [dict create rise 1 fall 1] 1]
    list [dict get $summary pass] [dict get $summary passed] [lindex [dict get $summary lines] end]
} -result {0 1 {tt_025C_1v80: 1 of 2 paths within 10% of ngspice}}

test paths-nets-1.1 {every pin of a net is read, port loads in library units} -body {
    set read [::epocharc::paths::read_nets $nets]
    list [dict size $read] [lmap pin [dict get $read toggle_n loads] {dict get $pin pin}] \
        [lmap pin [dict get $read probe loads] {list [dict get $pin kind] [dict get $pin pin]}] \
        [dict get [lindex [dict get $read probe loads] end] cap]
} -result {14 {gated_cell/B toggle_reg/D} {{instance delayed_cell/A} {port probe}} 0.005}

test paths-nets-1.2 {a net whose pins differ from its counts fails} -body {
    ::epocharc::paths::read_nets [string map {" toggle_reg/D input" " toggle_reg/D input\n extra_reg/D input"} $nets]
} -returnCodes error -match glob -result {nets line *: cannot read*}

test paths-nets-1.3 {a net without its load section fails} -body {
    ::epocharc::paths::read_nets [regsub {Load pins\n gated_cell/B[^\n]*\n toggle_reg/D[^\n]*\n} $nets ""]
} -returnCodes error -result {net toggle_n lists 1 drivers and 0 loads, its counts say 1 and 2}

test paths-nets-1.4 {a garbled port load fails} -body {
    ::epocharc::paths::read_nets [string map {"port pin 0.005000" "port pin 0.00x"} $nets]
} -returnCodes error -match glob -result {nets line *: "0.00x" is not a load}

test paths-nets-1.5 {a min-max port load gives the greater in either order} -body {
    lmap text {0.001683-0.001879 0.001879-0.001683 0.001879-0.001879 0.005 1e-3-2.5e-3 2.5e-3-1e-3 ""} {
        ::epocharc::paths::load_value $text here
    }
} -result {0.001879 0.001879 0.001879 0.005 0.0025 0.0025 0.0}

test paths-nets-1.6 {a cut or doubled range is not a load} -body {
    lmap text {0.001683- -0.001879 0.001-0.002-0.003 0.001--0.002} {
        catch {::epocharc::paths::load_value $text here} message
        set message
    }
} -result {{here: "0.001683-" is not a load} {here: "-0.001879" is not a load} {here: "0.001-0.002-0.003" is not a load} {here: "0.001--0.002" is not a load}}

# nets with several names

test paths-nets-2.1 {a net reported under each of its names is read once} -body {
    set read [::epocharc::paths::read_nets $alias_nets]
    set pins [::epocharc::paths::pin_nets $read]
    list [lsort [dict keys $read]] [lmap pin [dict get $read copy loads] {dict get $pin pin}] \
        [lmap pin [dict get $read enable loads] {dict get $pin pin}] \
        [dict get $pins watch] [dict get $pins through] [dict get $pins launch_reg/D]
} -result {{clk copy enable launch mixed rst_n y} {copy launch_reg/D mixed_cell/B watch} {mixed_cell/A through} copy enable copy}

test paths-nets-2.2 {the same pins under another net name are merged into the first} -body {
    set read [::epocharc::paths::read_nets [change_block $alias_nets copy 2 {"Net copy" "Net watch"}]]
    list [lsort [dict keys $read]] [llength [dict get $read copy loads]]
} -result {{clk copy enable launch mixed rst_n y} 4}

test paths-nets-2.3 {a net reported twice with other pins fails} -body {
    lmap pin {mixed_cell/C mixed_cell/A} {
        catch {::epocharc::paths::read_nets [change_block $alias_nets copy 2 [list mixed_cell/B $pin]]} message
        set message
    }
} -result {{nets line 62: net copy is reported twice with other pins} {nets line 62: net copy is reported twice with other pins}}

test paths-nets-2.4 {a net that shares a pin with another but lists others fails} -body {
    set line " launch_reg/D input (sky130_fd_sc_hd__dfrtp_1) 0.001857-0.002075"
    ::epocharc::paths::read_nets [change_block $alias_nets mixed 1 [list "loads: 1" "loads: 2" "pins: 2" "pins: 3" \
        "Load pins\n" "Load pins\n$line\n"]]
} -returnCodes error -result {nets line 79: net mixed shares pins with net copy but lists other pins}

test paths-nets-2.5 {a pin listed twice on one net fails} -body {
    ::epocharc::paths::read_nets [string map {" y_reg/D input (sky130_fd_sc_hd__dfrtp_1) 0.001857-0.002075" " y_reg/D input (sky130_fd_sc_hd__dfrtp_1) 0.001857-0.002075\n y_reg/D input (sky130_fd_sc_hd__dfrtp_1) 0.001857-0.002075"} $alias_nets]
} -returnCodes error -result {net mixed lists a pin twice}

# stimulus from the cell functions

test paths-state-1.1 {a multiplexer stage is held on the input that the path enters} -body {
    list [::epocharc::paths::side_values [model mux2] A0 X rise rise] \
        [::epocharc::paths::side_values [model mux2] S X rise rise] \
        [::epocharc::paths::side_values [model mux2] S X fall rise] \
        [::epocharc::paths::side_values [model nand2] B Y fall rise]
} -result {{A1 0 S 0} {A0 0 A1 1} {A0 1 A1 0} {A 1}}

test paths-state-1.8 {every side state that lets a stage follow is listed} -body {
    list [::epocharc::paths::side_states [model mux2] A1 X fall fall] \
        [::epocharc::paths::side_states [model nand2] A Y rise fall]
} -result {{{A0 0 S 1} {A0 1 S 1}} {{B 1}}}

test paths-state-1.9 {side states combine over the stages, and more than the limit fails} -body {
    set pins [list \
        [dict create cell dfrtp port CLK edge rise] [dict create cell dfrtp port Q edge rise] \
        [dict create cell mux2 port A1 edge rise] [dict create cell mux2 port X edge rise] \
        [dict create cell mux2 port S edge fall] [dict create cell mux2 port X edge fall] \
        [dict create cell dfrtp port D edge fall]]
    set path [dict create launch r1 pins $pins]
    set models [dict create mux2 [model mux2] dfrtp [model dfrtp]]
    set combinations [::epocharc::paths::side_combinations $path $models]
    set count [llength $combinations]
    set saved $::epocharc::paths::side_limit
    set ::epocharc::paths::side_limit [expr {$count - 1}]
    set refused [catch {::epocharc::paths::side_combinations $path $models} message]
    set ::epocharc::paths::side_limit $saved
    list $combinations $refused [string match "*more than 1 combinations*" $message]
} -result {{{{A0 0 S 1} {A0 0 A1 1}} {{A0 1 S 1} {A0 0 A1 1}}} 1 1}

test paths-state-1.2 {a stage that cannot follow its input fails} -body {
    ::epocharc::paths::side_values [model follows_a] B X rise rise
} -returnCodes error -result {no side state of follows_a makes X rise after B rise}

test paths-state-1.3 {the launch register toggles D with its clear and preset held off} -body {
    list [::epocharc::paths::launch_values [model dfrtp] CLK Q rise] \
        [::epocharc::paths::launch_values [model dfrtp] CLK Q fall] \
        [::epocharc::paths::launch_values [model dfsbp] CLK Q_N rise]
} -result {{pin D before 0 after 1 sides {RESET_B 1}} {pin D before 1 after 0 sides {RESET_B 1}} {pin D before 1 after 0 sides {SET_B 1}}}

test paths-state-1.4 {a register clocked on the falling edge cannot launch} -body {
    ::epocharc::paths::launch_values [model dfrbn] CLK_N Q rise
} -returnCodes error -result {dfrbn is not clocked on the rising edge of CLK_N}

test paths-state-1.5 {a latch cannot launch} -body {
    ::epocharc::paths::launch_values [model dlxtp] GATE Q rise
} -returnCodes error -result {dlxtp launches a path but is not a flip-flop}

test paths-state-1.6 {a load copy keeps its clear off} -body {
    list [::epocharc::paths::quiet_values [model dfrtp] D] [::epocharc::paths::quiet_values [model dfsbp] D] \
        [::epocharc::paths::quiet_values [model mux2] S]
} -result {{RESET_B 1} {SET_B 1} {A0 0 A1 0}}

test paths-state-1.7 {a clock ramp spans the slew over the 20 to 80% thresholds} -body {
    set kit [dict create vdd 1.8 thresholds [dict create slew_lower_rise 20 slew_upper_rise 80 \
        slew_lower_fall 20 slew_upper_fall 80 slew_derate 1 input_rise 50 output_fall 50]]
    list [format %.6g [::epocharc::paths::ramp $kit 0.1 rise]] [::epocharc::paths::level $kit input rise] \
        [::epocharc::paths::level $kit output fall]
} -result {1.66667e-10 0.9 0.9}

# logs

test paths-log-1.1 {a log at the corner's temperature gives every measure} -body {
    set values [::epocharc::paths::read_log [::epocharc::read_text [file join $cases path_25C_log.txt]] $names 25.0]
    list [dict size $values] [dict get $values pin_10]
} -result {11 5.902074e-09}

test paths-log-1.2 {a log at 27 C is refused at a 25 C corner} -body {
    ::epocharc::paths::read_log [::epocharc::read_text [file join $cases path_27C_log.txt]] $names 25.0
} -returnCodes error -result {ngspice ran at 27.000000 C, the corner is at 25.0 C}

test paths-log-1.3 {a log without the analysis temperature is refused} -body {
    set text [regsub -line {^Doing analysis.*$} [::epocharc::read_text [file join $cases path_25C_log.txt]] ""]
    ::epocharc::paths::read_log $text $names 25.0
} -returnCodes error -result {the log shows no analysis temperature}

test paths-log-1.4 {a missing measure fails} -body {
    set text [regsub -line {^pin_7 .*$} [::epocharc::read_text [file join $cases path_25C_log.txt]] ""]
    ::epocharc::paths::read_log $text $names 25.0
} -returnCodes error -result {measure pin_7 is missing from the log}

test paths-log-1.5 {a garbled measure fails} -body {
    set text [regsub -line {^(pin_7 +=).*$} [::epocharc::read_text [file join $cases path_25C_log.txt]] {\1 failed}]
    ::epocharc::paths::read_log $text $names 25.0
} -returnCodes error -result {measure pin_7 is "failed", not a number}

test paths-log-1.6 {an ngspice error fails whatever was measured} -body {
    set text "[::epocharc::read_text [file join $cases path_25C_log.txt]]\nError: measure  pin_3  when(WHEN) : out of interval\n"
    ::epocharc::paths::read_log $text $names 25.0
} -returnCodes error -match glob -result {ngspice reported: Error: measure*}

# comparison

test paths-compare-1.1 {a path 9.99% slow in OpenSTA passes} -body {
    set result [::epocharc::paths::compare [short_path] [crossings [expr {0.5 / 1.0999}]]]
    list [format %.2f [dict get $result error]] [::epocharc::paths::within [dict get $result error]]
} -result {9.99 1}

test paths-compare-1.2 {a path 10.01% slow in OpenSTA fails} -body {
    set result [::epocharc::paths::compare [short_path] [crossings [expr {0.5 / 1.1001}]]]
    list [format %.2f [dict get $result error]] [::epocharc::paths::within [dict get $result error]]
} -result {10.01 0}

test paths-compare-1.3 {a path fast in OpenSTA is bounded alike} -body {
    lmap factor {0.9001 0.8999} {
        set result [::epocharc::paths::compare [short_path] [crossings [expr {0.5 / $factor}]]]
        list [format %.2f [dict get $result error]] [::epocharc::paths::within [dict get $result error]]
    }
} -result {{-9.99 1} {-10.01 0}}

test paths-compare-1.4 {stages are compared one by one} -body {
    set values [dict create pin_0 1e-9 pin_1 1.5e-9 pin_2 1.5e-9]
    set stage [lindex [dict get [::epocharc::paths::compare [short_path] $values] stages] 0]
    list [dict get $stage instance] [format %.4f [dict get $stage spice]] [format %.1f [dict get $stage error]]
} -result {r1 0.5000 -20.0}

test paths-compare-1.5 {a missing crossing fails} -body {
    ::epocharc::paths::compare [short_path] [dict create pin_0 1e-9 pin_1 1.5e-9]
} -returnCodes error -result {no ngspice time for r2/D}

test paths-compare-1.6 {a capture crossing ahead of the clock fails} -body {
    ::epocharc::paths::compare [short_path] [dict create pin_0 1e-9 pin_1 0.9e-9 pin_2 0.9e-9]
} -returnCodes error -result {ngspice gives a delay of -0.1 ns, which cannot be compared}

test paths-compare-1.7 {the worst path is the largest error, in either order} -body {
    set first [dict create error 3.0]
    set second [dict create error -7.5]
    set failed [dict create error ""]
    list [::epocharc::paths::worst [list $first $second $failed]] [::epocharc::paths::worst [list $second $failed $first]]
} -result {1 0}

test paths-compare-1.9 {the slowest side state is the latest arrival, in either order} -body {
    set early [dict create spice 0.71]
    set late [dict create spice 0.75]
    list [::epocharc::paths::slowest [list $early $late]] [::epocharc::paths::slowest [list $late $early]] \
        [::epocharc::paths::slowest [list $late $late]]
} -result {1 0 0}

test paths-compare-1.8 {a missing error is never within the bound} -body {
    list [::epocharc::paths::within ""] [::epocharc::paths::within nan] [::epocharc::paths::within inf] \
        [::epocharc::paths::worst [list [dict create error nan] [dict create error 2.0]]]
} -result {0 0 0 1}

# decks

read_kit sky130_fd_sc_hd -corner tt_025C_1v80
set kit $::epocharc::kit
set library [file join $repo liberty hd_sample__tt_025C_1v80.lib]

test paths-deck-1.1 {a deck clocks the launch register twice and loads every pin on the path's nets} -setup {
    set folder [makeDirectory deck]
    set path [lindex [::epocharc::paths::read_checks $checks] 1]
    set read [::epocharc::paths::read_nets $nets]
    set models [dict create]
    foreach name {dfrtp_1 inv_1 nand2_1 mux2_1 buf_1} {
        set cell sky130_fd_sc_hd__$name
        define_cell -netlist [file join $repo netlists $cell.spice] $cell
        dict set models $cell [::epocharc::paths::cell_model $library $cell]
    }
} -body {
    set deck [::epocharc::paths::write_deck $kit $path $read $models cells.spice 2 $folder]
    set text [::epocharc::read_text [dict get $deck deck]]
    list [file tail [dict get $deck deck]] [llength [dict get $deck names]] \
        [regexp -line {^\.temp 25} $text] \
        [regexp -line {^vclock n_clk 0 PWL\(0 0 1e-10 0 2.66667e-10 1.8 } $text] \
        [regexp -line {^vlaunch_data launch_data 0 PWL\(0 1.8 1.35e-09 1.8 1.51667e-09 0\)$} $text] \
        [regexp -line {^xtoggle_reg n_clk launch_data vpwr vgnd vgnd vpwr vpwr n_toggle } $text] \
        [regexp -line {^xgated_cell vpwr n_toggle_n } $text] \
        [regexp -all -line {^xload[0-9]+_} $text] \
        [regexp -line {^xload[0-9]+_toggle_reg n_clk n_toggle_n vpwr } $text] \
        [regexp -line {^xload[0-9]+_y_reg n_clk n_delayed vpwr } $text] \
        [regexp -line {^cload_probe n_probe 0 5e-15$} $text] \
        [regexp -all -line {^meas tran pin_[0-9]+ when v\(n_[a-z_]+\)=0.9 (rise|fall)=1 from=3.85e-09$} $text]
} -result {path_2.sp 11 1 1 1 1 1 2 1 1 1 11}

test paths-deck-1.2 {the clock falls at half the period and rises and falls again one period on} -setup {
    set folder [makeDirectory deck]
    set path [lindex [::epocharc::paths::read_checks $checks] 1]
    set read [::epocharc::paths::read_nets $nets]
    set models [dict create]
    foreach name {dfrtp_1 inv_1 nand2_1 mux2_1 buf_1} {
        set cell sky130_fd_sc_hd__$name
        define_cell -netlist [file join $repo netlists $cell.spice] $cell
        dict set models $cell [::epocharc::paths::cell_model $library $cell]
    }
} -body {
    set deck [::epocharc::paths::write_deck $kit $path $read $models cells.spice 2 $folder]
    regexp -line {^vclock n_clk 0 PWL\((.*)\)$} [::epocharc::read_text [dict get $deck deck]] -> points
    set points
} -result {0 0 1e-10 0 2.66667e-10 1.8 2.6e-09 1.8 2.76667e-09 0 5.1e-09 0 5.26667e-09 1.8 7.6e-09 1.8 7.76667e-09 0}

test paths-deck-1.3 {a deck on a net with several names loads each of its pins once} -setup {
    set folder [makeDirectory alias_deck]
    set paths [::epocharc::paths::read_checks [::epocharc::read_text [file join $cases alias_checks.txt]]]
    set read [::epocharc::paths::read_nets $alias_nets]
    set models [dict create]
    foreach name {dfrtp_1 inv_1 nand2_1} {
        set cell sky130_fd_sc_hd__$name
        define_cell -netlist [file join $repo netlists $cell.spice] $cell
        dict set models $cell [::epocharc::paths::cell_model $library $cell]
    }
} -body {
    set path [lindex $paths 2]
    set text [::epocharc::read_text [dict get [::epocharc::paths::write_deck $kit $path $read $models cells.spice 3 \
        $folder] deck]]
    list [::epocharc::paths::edge_counts $paths 2] [dict get $path capture] [dict get [lindex [dict get $path pins] end] edge] \
        [regexp -all -inline -line {^cload_\S+ \S+ 0 \S+$} $text] [regexp -all -inline -line {^xload\S+ \S+ \S+} $text] \
        [regexp -line {^xmixed_cell vpwr n_copy vgnd vgnd vpwr vpwr n_mixed } $text]
} -result {{rise 2 fall 2} y_reg fall {{cload_copy n_copy 0 5e-15} {cload_watch n_copy 0 5e-15}} {{xload1_launch_reg n_clk n_copy} {xload2_y_reg n_clk n_mixed}} 1}

test paths-command-1.1 {check_paths needs its library, takes no words and counts in whole numbers} -body {
    lmap arguments {{-corner tt_025C_1v80} {-corner tt_025C_1v80 -library x.lib extra}
            {-corner tt_025C_1v80 -library x.lib -paths 0}} {
        catch {check_paths {*}$arguments} message
        lindex [split $message \n] 0
    }
} -result {{check_paths: -library is required} {check_paths: wrong number of arguments} {check_paths: -paths must be a positive integer}}

test paths-command-1.2 {check_paths refuses a corner other than the kit's} -body {
    check_paths -corner tt_100C_1v80 -library x.lib
} -returnCodes error -result {check_paths: the kit is read at tt_025C_1v80, not at tt_100C_1v80}

test paths-command-1.3 {check_paths names a missing design or constraint file and a bad top module} -body {
    set base [list -corner tt_025C_1v80 -library $library]
    lmap arguments [list {-design nodesign.v} {-constraints none.sdc} {-top 9bad} {-top ""} {-design}] {
        catch {check_paths {*}$base {*}$arguments} message
        lindex [split $message \n] 0
    }
} -match glob -result {{check_paths: design */nodesign.v is missing} {check_paths: constraints */none.sdc is missing} {check_paths: -top "9bad" is not a module name} {check_paths: -top "" is not a module name} {check_paths: -design needs a value}}

test paths-command-1.4 {the usage names every key} -body {
    catch {check_paths -corner tt_025C_1v80 -library x.lib -netlist n} message
    lindex [split $message \n] end
} -result {usage: check_paths -corner corner -library path [-netlists folder] [-paths count] [-jobs count] [-design file] [-top module] [-constraints file]}

# mapping

# dfrtp_1 without its ff group, written from the committed library
proc strip_flop {text} {
    set cell [string first {cell ("sky130_fd_sc_hd__dfrtp_1")} $text]
    set start [string first "ff (" $text $cell]
    if {$cell < 0 || $start < 0} {
        error "no ff group of dfrtp_1"
    }
    set depth 0
    for {set index [string first "\{" $text $start]} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string replace $text $start $index]
                }
            }
        }
    }
    error "the ff group of dfrtp_1 does not end"
}

proc map {library} {
    set netlist [file join [temporaryDirectory] mapped.v]
    set status [catch {exec yosys -q -c [file join $::repo synth path_sample.tcl] -- $library \
        [file join $::repo tests cases designs path_sample.v] $netlist 2>@1} output]
    list $status [file exists $netlist] $output
}

test paths-map-1.1 {the path design maps onto the sample library's cells alone} -body {
    lassign [map $library] status written output
    set text [::epocharc::read_text [file join [temporaryDirectory] mapped.v]]
    list $status $written [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} $text]]
} -result {0 1 {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__nand2_1}}

test paths-map-1.3 {a design of its own maps onto library cells and keeps its assigns} -body {
    set netlist [file join [temporaryDirectory] alias.v]
    exec yosys -q -c [file join $repo synth paths.tcl] -- $library \
        [file join $repo tests cases designs path_alias.v] $netlist path_alias 2>@1
    set text [::epocharc::read_text $netlist]
    list [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} $text]] \
        [lsort [regexp -all -inline -line {^\s*assign \S+ = \S+;$} $text]]
} -cleanup {
    file delete [file join [temporaryDirectory] alias.v]
} -result {{sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} {{  assign launch_n = copy;} {  assign through = enable;} {  assign watch = copy;}}}

test paths-map-1.2 {the mapping fails where dfrtp_1 has no ff group} -body {
    set copy [makeFile [strip_flop [::epocharc::read_text $library]] no_flop.lib]
    lassign [map $copy] status written output
    list $status $written [regexp {_DFF_PN0_} $output]
} -result {1 0 1}

cleanupTests
