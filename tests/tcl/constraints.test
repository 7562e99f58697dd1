package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set cases [file join $repo tests cases constraints]

proc entries {file} {
    lmap table [::epocharc::constraints::library_tables [file join $::cases $file]] {
        list [::epocharc::constraints::entry_name $table] [dict get $table value]
    }
}

proc searched {value side} {
    dict create value $value side $side floor 0 runs 13
}

# bound

test constraints-bound-1.1 {5% of the second search, either side, just inside and just past} -body {
    lmap written {0.20999 0.21001 0.19001 0.18999} {
        dict get [::epocharc::constraints::compare $written 0.2] pass
    }
} -result {1 0 1 0}

test constraints-bound-1.2 {2 ps near zero, either side, just inside and just past} -body {
    lmap written {0.01199 0.01201 0.00801 0.00799 0.00199 0.00201 -0.00199 -0.00201} {
        set measured [expr {$written > 0.005 ? 0.01 : 0.0}]
        dict get [::epocharc::constraints::compare $written $measured] pass
    }
} -result {1 0 1 0 1 0 1 0}

test constraints-bound-1.3 {a negative hold is bounded by its size} -body {
    set compared [::epocharc::constraints::compare -0.12824 -0.12736]
    list [format %.3f [expr {1000 * [dict get $compared difference]}]] \
        [format %.3f [expr {1000 * [dict get $compared limit]}]] [dict get $compared pass]
} -result {-0.880 6.368 1}

test constraints-bound-1.4 {the bound is taken from the second search, not the table} -body {
    list [dict get [::epocharc::constraints::compare 0.1 0.0952] pass] \
        [dict get [::epocharc::constraints::compare 0.0952 0.1] pass]
} -result {0 1}

test constraints-bound-1.5 {a value that is no number fails} -body {
    lmap pair {{0.1 nan} {x 0.1} {0.1 {}} {Inf 0.1}} {
        catch {::epocharc::constraints::compare {*}$pair} message
        set message
    }
} -result {{'nan' is not a constraint value} {'x' is not a constraint value} {'' is not a constraint value} {'Inf' is not a constraint value}}

# side states

test constraints-slowest-1.1 {the largest value is the table's side state, in either order} -body {
    set high [searched 0.12 RESET_B=1]
    set low [searched 0.10 RESET_B=0]
    list [dict get [::epocharc::constraints::slowest [list $high $low]] side] \
        [dict get [::epocharc::constraints::slowest [list $low $high]] side]
} -result {RESET_B=1 RESET_B=1}

test constraints-slowest-1.2 {negative values, in either order} -body {
    set near [searched -0.05 A=1]
    set far [searched -0.25 A=0]
    list [dict get [::epocharc::constraints::slowest [list $near $far]] side] \
        [dict get [::epocharc::constraints::slowest [list $far $near]] side]
} -result {A=1 A=1}

test constraints-slowest-1.3 {equal values keep the first} -body {
    dict get [::epocharc::constraints::slowest [list [searched 0.1 first] [searched 0.1 second]]] side
} -result first

test constraints-slowest-1.4 {no side state, or one without a value, fails} -body {
    list [catch {::epocharc::constraints::slowest {}} one] $one \
        [catch {::epocharc::constraints::slowest [list [searched 0.1 A=1] [searched "" A=0]]} two] $two
} -result {1 {no side state was searched} 1 {side state A=0 has no value}}

# tables read from a written library

test constraints-read-1.1 {the middle entry of every constraint and pulse-width table, indices from the template or the table} -body {
    entries tables.lib
} -result {{{sky130_fd_sc_hd__dfrtp_1 CLK CLK min_pulse_width rise_constraint at 0.5 ns} 0.85} {{sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising rise_constraint at 0.5 ns, 0.5 ns} 0.22} {{sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising fall_constraint at 0.6 ns, 0.7 ns} -0.22}}

test constraints-read-1.2 {a table whose template the library lacks fails} -body {
    entries no_template.lib
} -returnCodes error -match glob -result {*uses template vio_4_4_1, which the library defines 0 times}

test constraints-read-1.3 {a row shorter than its index fails} -body {
    entries short_row.lib
} -returnCodes error -match glob -result {*setup_rising rise_constraint has a row of 2 values for 3 slews}

test constraints-read-1.4 {a library without constraint tables gives none, and check_constraints refuses it} -setup {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -body {
    list [entries no_tables.lib] \
        [catch {check_constraints -corner tt_025C_1v80 -library [file join $cases no_tables.lib]} message] \
        [string match "*holds no constraint or pulse-width table" $message]
} -result {{} 1 1}

test constraints-read-1.5 {a missing library fails} -body {
    list [catch {entries none.lib} message] [string match "*none.lib*" $message]
} -result {1 1}

test constraints-read-1.6 {middle entries of other table sizes} -body {
    list [::epocharc::constraints::middle_entry {index_1 {1 2 3 4 5} index_2 {1 2} values {{a b} {c d} {e f} {g h} {i j}}} 0 t] \
        [::epocharc::constraints::middle_entry {index_1 {1 2} index_2 {} values {{a b}}} 1 t]
} -result {{related_slew 3 constrained_slew 1 value e row 2 column 0} {related_slew 1 constrained_slew {} value a row 0 column {}}}

test constraints-read-1.7 {a pulse row of the wrong length fails} -body {
    ::epocharc::constraints::middle_entry {index_1 {1 2 3} index_2 {} values {{a b}}} 1 t
} -returnCodes error -result {t is not one row over its 3 slews}

# brackets

test constraints-bracket-1.1 {0.3 ns about the table value, the reference at the 2 ns end} -body {
    lassign [::epocharc::constraints::brackets constraint -1e-10 ""] ends wide
    list [lmap value [dict values $ends] {format %.3g $value}] [dict values $wide]
} -result {{5e-11 -2.5e-10} {2e-9 -2e-9}}

test constraints-bracket-1.2 {a pulse bracket stops at the ramp length} -body {
    lassign [::epocharc::constraints::brackets pulse [expr {0.5e-9 / 0.6}] 0.5] ends wide
    list [format %.4g [dict get $ends pass]] [format %.6g [dict get $ends fail]] [format %.6g [dict get $ends floor]]
} -result {9.833e-10 8.33334e-10 8.33334e-10}

test constraints-bracket-1.3 {a pulse width far below the ramp length fails} -body {
    ::epocharc::constraints::brackets pulse 0.5e-9 0.5
} -returnCodes error -match glob -result {the written pulse width 0.5 ns lies more than 0.15 ns below the ramp length}

# the command

test constraints-command-1.1 {check_constraints needs its corner and library, and counts in whole numbers} -setup {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -body {
    lmap arguments {{-corner tt_025C_1v80} {-library x.lib} {-corner tt_025C_1v80 -library x.lib extra}
            {-corner tt_025C_1v80 -library x.lib -jobs 0}} {
        catch {check_constraints {*}$arguments} message
        lindex [split $message \n] 0
    }
} -result {{check_constraints: -library is required} {check_constraints: -corner is required} {check_constraints: wrong number of arguments} {check_constraints: -jobs must be a positive integer}}

test constraints-command-1.2 {check_constraints refuses a corner other than the kit's, and a missing library} -setup {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -body {
    list [catch {check_constraints -corner tt_100C_1v80 -library x.lib} one] $one \
        [catch {check_constraints -corner tt_025C_1v80 -library [file join $cases none.lib]} two] \
        [string match "*none.lib is missing" $two]
} -result {1 {check_constraints: the kit is read at tt_025C_1v80, not at tt_100C_1v80} 1 1}

test constraints-command-1.3 {a table whose value lies outside the bracket is a miss} -setup {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -body {
    set result [check_constraints -corner tt_025C_1v80 -library [file join $cases recovery_off.lib] -jobs 1]
    set only [lindex [dict get $result results] 0]
    list [dict get $result pass] [dict get $result passed] [dict get $only measured] \
        [string match "*both ends of the bracket pass*" [dict get $only reason]] \
        [string match "*recovery_rising rise_constraint at 0.5 ns, 0.5 ns: FAIL, side state *both ends of the bracket pass*" \
            [lindex [dict get $result lines] 1]]
} -result {0 0 0 1 1}

test constraints-report-1.1 {a report line gives both values, the difference and the bound} -body {
    set table [dict create cell c pin D related_pin CLK timing_type hold_rising table fall_constraint \
        related_slew 0.5 constrained_slew 0.5]
    set result [dict merge [::epocharc::constraints::compare -0.12824 -0.12736] [dict create table $table \
        written -0.12824 value -0.12736 measured 1 floor 0 side RESET_B=1 states 1]]
    lindex [::epocharc::constraints::report_lines tt_025C_1v80 x.lib [list $result]] 1
} -result {c D CLK hold_rising fall_constraint at 0.5 ns, 0.5 ns: table -0.12824 ns, second bisection -0.12736 ns (RESET_B=1, slowest of 1 side state), difference -0.88 ps, bound 6.37 ps, pass}

test constraints-report-1.2 {a difference that rounds to zero prints without its sign} -body {
    lmap value {-0.004 0.004 -0.006 0.006} {::epocharc::constraints::signed $value}
} -result {+0.00 +0.00 -0.01 +0.01}

cleanupTests
