package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

set cases [file join $repo tests cases constraints]

proc tables {file} {
    ::epocharc::constraints::library_tables [file join $::cases $file]
}

proc named {file} {
    lmap table [tables $file] {
        list [::epocharc::constraints::table_name $table] [dict get $table index_1] [dict get $table index_2]
    }
}

# a 3 by 2 table whose corners all differ
set table [dict create index_1 {0.01 0.5 1.5} index_2 {0.1 0.3} values {{1.0 2.0} {4.0 7.0} {11.0 19.0}}]

# bound and band

test constraints-bound-1.1 {5% of ngspice's value, either side, just inside and just past} -body {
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

test constraints-bound-1.3 {the bound is taken from ngspice's value, not the table's} -body {
    list [dict get [::epocharc::constraints::compare 0.1 0.0952] pass] \
        [dict get [::epocharc::constraints::compare 0.0952 0.1] pass]
} -result {0 1}

test constraints-bound-1.4 {a value that is no number fails} -body {
    lmap pair {{0.1 nan} {x 0.1} {0.1 {}} {Inf 0.1}} {
        catch {::epocharc::constraints::compare {*}$pair} message
        set message
    }
} -result {{'nan' is not a constraint value} {'x' is not a constraint value} {'' is not a constraint value} {'Inf' is not a constraint value}}

test constraints-band-1.1 {the band is 5% over 1.05 of the table value, or 2 ps near zero, either sign} -body {
    lmap value {0.21 -0.21 0.042 0.041 0.0 -0.03} {
        format %.4f [expr {1000 * [::epocharc::constraints::band $value]}]
    }
} -result {10.0000 10.0000 2.0000 2.0000 2.0000 2.0000}

test constraints-band-1.2 {a limit at the band's high edge or just inside its low edge lies within 5% of itself, one just past the low edge does not} -body {
    set written 0.21
    set band [::epocharc::constraints::band $written]
    list [dict get [::epocharc::constraints::compare $written [expr {$written + $band}]] pass] \
        [dict get [::epocharc::constraints::compare $written [expr {$written - 0.99 * $band}]] pass] \
        [dict get [::epocharc::constraints::compare $written [expr {$written - 1.01 * $band}]] pass]
} -result {1 1 0}

test constraints-band-1.3 {a garbled value fails} -body {
    list [catch {::epocharc::constraints::band nan} one] $one [catch {::epocharc::constraints::band x} two] $two
} -result {1 {'nan' is not a constraint value} 1 {'x' is not a constraint value}}

# side states

test constraints-slowest-1.1 {the largest value is the table's side state, in either order} -body {
    set high [dict create value 0.12 side RESET_B=1]
    set low [dict create value 0.10 side RESET_B=0]
    list [dict get [::epocharc::constraints::slowest [list $high $low]] side] \
        [dict get [::epocharc::constraints::slowest [list $low $high]] side]
} -result {RESET_B=1 RESET_B=1}

test constraints-slowest-1.2 {negative values, in either order} -body {
    set near [dict create value -0.05 side A=1]
    set far [dict create value -0.25 side A=0]
    list [dict get [::epocharc::constraints::slowest [list $near $far]] side] \
        [dict get [::epocharc::constraints::slowest [list $far $near]] side]
} -result {A=1 A=1}

test constraints-slowest-1.3 {equal values keep the first} -body {
    dict get [::epocharc::constraints::slowest [list {value 0.1 side first} {value 0.1 side second}]] side
} -result first

test constraints-slowest-1.4 {no side state, or one without a value, fails} -body {
    list [catch {::epocharc::constraints::slowest {}} one] $one \
        [catch {::epocharc::constraints::slowest {{value 0.1 side A=1} {value "" side A=0}}} two] $two
} -result {1 {no side state was searched} 1 {side state A=0 has no value}}

# tables read from a written library

test constraints-read-1.1 {every constraint and pulse-width table, indices from the template or the table} -body {
    named tables.lib
} -result {{{sky130_fd_sc_hd__dfrtp_1 CLK CLK min_pulse_width rise_constraint} {0.01 0.5 1.5} {}} {{sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising rise_constraint} {0.01 0.5 1.5} {0.01 0.5 1.5}} {{sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising fall_constraint} {0.02 0.6 1.6} {0.03 0.7 1.7}}}

test constraints-read-1.2 {a table whose template the library lacks fails} -body {
    tables no_template.lib
} -returnCodes error -match glob -result {*uses template vio_4_4_1, which the library defines 0 times}

test constraints-read-1.3 {a row shorter than its index fails} -body {
    tables short_row.lib
} -returnCodes error -match glob -result {*setup_rising rise_constraint has a row of 2 values for 3 slews}

test constraints-read-1.4 {a library without constraint tables gives none, and check_constraints refuses it} -setup {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -body {
    list [tables no_tables.lib] \
        [catch {check_constraints -corner tt_025C_1v80 -library [file join $cases no_tables.lib]} message] \
        [string match "*holds no constraint or pulse-width table" $message]
} -result {{} 1 1}

test constraints-read-1.5 {a missing library fails} -body {
    list [catch {tables none.lib} message] [string match "*none.lib*" $message]
} -result {1 1}

test constraints-read-1.6 {a pulse row of the wrong length, or a table without its second index, fails} -body {
    list [catch {::epocharc::constraints::checked_table {index_1 {1 2 3} index_2 {} values {{a b}}} 1 t} one] $one \
        [catch {::epocharc::constraints::checked_table {index_1 {1 2} index_2 {} values {{a b} {c d}}} 0 t} two] $two \
        [catch {::epocharc::constraints::checked_table {index_1 {1 2} index_2 {1 2} values {{a b}}} 0 t} three] $three
} -result {1 {t is not one row over its 3 slews} 1 {t has no index_2} 1 {t has 1 rows for 2 slews}}

# points of the gate

test constraints-value-1.1 {a table is read as STA reads it, off the grid in both axes and in the last interval} -body {
    lmap point {{0.01 0.1} {0.255 0.2} {1.0 0.25} {1.5 0.3}} {
        format %.4f [::epocharc::constraints::table_value $::table $point]
    }
} -result {1.0000 3.5000 11.6250 19.0000}

test constraints-value-1.2 {a pulse-width row, off the grid and in its last interval} -body {
    set row {index_1 {0.01 0.5 1.5} index_2 {} values {{0.2 0.8 2.5}}}
    lmap slew {0.01 0.255 1.0 1.5} {format %.4f [::epocharc::constraints::table_value $row [list $slew]]}
} -result {0.2000 0.5000 1.6500 2.5000}

test constraints-points-1.1 {every grid entry and the centre of every cell, the last ones included} -body {
    lmap item [::epocharc::constraints::dense_points $::table] {
        list [dict get $item point] [dict get $item place] [format %.4f [dict get $item value]]
    }
} -result {{{0.01 0.1} entry 1.0000} {{0.01 0.3} entry 2.0000} {{0.5 0.1} entry 4.0000} {{0.5 0.3} entry 7.0000} {{1.5 0.1} entry 11.0000} {{1.5 0.3} entry 19.0000} {{0.255 0.2} centre 3.5000} {{1 0.2} centre 10.2500}}

test constraints-points-1.2 {a pulse-width row has its entries and the centre of each interval} -body {
    lmap item [::epocharc::constraints::dense_points {index_1 {0.01 0.5 1.5} index_2 {} values {{0.2 0.8 2.5}}}] {
        list [dict get $item point] [dict get $item place]
    }
} -result {{0.01 entry} {0.5 entry} {1.5 entry} {0.255 centre} {1 centre}}

test constraints-points-1.3 {the gate's own entry lies nearest 0.5 ns on both slews, and first in a pulse row} -body {
    list [dict get [::epocharc::constraints::anchor_point $::table] point] \
        [dict get [::epocharc::constraints::anchor_point {index_1 {0.01 0.1325 0.255 0.5 1.5} index_2 {0.01 0.6}
            values {{1 2} {3 4} {5 6} {7 8} {9 10}}}] point] \
        [dict get [::epocharc::constraints::anchor_point {index_1 {0.01 0.5 1.5} index_2 {} values {{0.2 0.8 2.5}}}] point]
} -result {{0.5 0.3} {0.5 0.6} 0.01}

# points outside their band, searched

# check_job with the decisions and searches stood in for: each point at
# or below 1 ns of related slew is outside, and side state 2 is slower
proc stubbed_check {kind} {
    rename ::epocharc::char::decide_points ::saved_decide
    rename ::epocharc::char::search_points ::saved_search
    proc ::epocharc::char::decide_points {spec name points log_var} {
        dict map {point figures} $points {
            set outside [expr {[lindex $point 0] <= 1.0}]
            dict create within [expr {!$outside}] side [expr {$outside ? "high" : ""}] runs 3 high [expr {!$outside}] low 1
        }
    }
    proc ::epocharc::char::search_points {spec name predictions log_var {first ""}} {
        set values [dict create]
        dict for {key value} $predictions {
            dict set values $key [expr {$value + ([lindex $key end] == 2 ? 0.008 : 0.004)}]
        }
        dict create values $values floors {} calls [dict size $predictions]
    }
    set here [pwd]
    cd [makeDirectory job]
    try {
        set spec [dict create kind $kind stimuli {one two} sides {A=0 A=1} \
            points [::epocharc::constraints::dense_points $::table]]
        set result [::epocharc::constraints::check_job $spec]
    } finally {
        cd $here
        removeDirectory job
        rename ::epocharc::char::decide_points {}
        rename ::epocharc::char::search_points {}
        rename ::saved_decide ::epocharc::char::decide_points
        rename ::saved_search ::epocharc::char::search_points
    }
    return $result
}

test constraints-job-1.1 {a point outside its band is searched in every side state and takes the slowest} -body {
    set result [stubbed_check constraint]
    set verdicts [dict get $result verdicts]
    list [dict get $result ok] [dict get $result runs] \
        [format %.4f [dict get $verdicts {0.5 0.3} measured]] [dict get $verdicts {0.5 0.3} side] \
        [dict exists $verdicts {1.5 0.3} measured] [dict get $verdicts {1.5 0.3} within]
} -result {1 24 7.0080 A=1 0 1}

test constraints-job-1.2 {a miss line gives the table, ngspice's value, the side state, the difference and the bound} -body {
    set item [dict create point {0.1 0.01} place case value -0.02843]
    list [::epocharc::constraints::miss_line $item {measured -0.01768 side RESET_B=1}] \
        [::epocharc::constraints::miss_line $item {measured -0.02900 side RESET_B=1}]
} -result {{  at 0.1 ns, 0.01 ns (case): table -0.02843 ns, ngspice -0.01768 ns (RESET_B=1), difference -10.75 ps, bound 2.00 ps, FAIL} {  at 0.1 ns, 0.01 ns (case): table -0.02843 ns, ngspice -0.02900 ns (RESET_B=1), difference +0.57 ps, bound 2.00 ps, pass}}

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

test constraints-command-1.3 {a garbled case, a case naming no table, a case with the wrong slews fails} -setup {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -body {
    set library [file join $cases tables.lib]
    set table {sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising rise_constraint}
    lmap case [list {tt_025C_1v80 cell} [list tt_025C_1v80 {*}[lreplace $table 4 4 hold] 0.1 0.1] \
            [list tt_025C_1v80 {*}$table 0.1 {}] [list tt_025C_1v80 {*}$table 0.1 -0.2]] {
        catch {check_constraints -corner tt_025C_1v80 -library $library -cases [list $case]} message
        string map [list $library LIB] [lindex [split $message \n] 0]
    }
} -result {{check_constraints: case 'tt_025C_1v80 cell' is not a corner, a cell, pins, a timing type, a table and its slews} {check_constraints: case 'tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising hold 0.1 0.1' names no table of LIB} {check_constraints: case 'tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising rise_constraint 0.1 {}' gives 1 slews for its table} {check_constraints: case 'tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising rise_constraint 0.1 -0.2' has a slew '-0.2'}}

# in ngspice

test constraints-command-1.4 {a table entry far from its limit is outside the bound, with ngspice's value} -setup {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -body {
    set result [check_constraints -corner tt_025C_1v80 -library [file join $cases recovery_off.lib] -jobs 2]
    set lines [dict get $result lines]
    set middle [lsearch -inline -glob $lines "  at 0.5 ns, 0.5 ns (entry): table 0.80000 ns, ngspice *"]
    regexp {ngspice (\S+) ns} $middle -> measured
    list [dict get $result pass] [expr {[dict get $result passed] < [dict get $result total]}] \
        [expr {abs($measured - -0.2228) < 0.005}] [string match "*, FAIL" $middle]
} -result {0 1 1 1}

# The coarse 125 C hold table of the sample built before the grids were
# refined: its first cell's interpolation at a 0.1 ns clock and a 0.01 ns
# data edge lets a register capture new data 11 ps too late. The case
# stays, and the gate must fail it.
test constraints-command-1.5 {a coarse hold table fails the gate at 125 C between its grid entries} -setup {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -body {
    set case {tt_125C_1v80_scaled sky130_fd_sc_hd__dfrtp_1 D CLK hold_rising rise_constraint 0.1 0.01}
    set result [check_constraints -corner tt_125C_1v80_scaled -library [file join $cases hold_coarse.lib] \
        -cases [list $case] -jobs 2]
    set line [lsearch -inline -glob [dict get $result lines] "  at 0.1 ns, 0.01 ns (case): *"]
    regexp {table (\S+) ns, ngspice (\S+) ns} $line -> written measured
    list [dict get $result pass] [format %.5f $written] [expr {abs($measured - -0.0177) < 0.001}] \
        [string match "*, FAIL" $line]
} -result {0 -0.02843 1 1}

cleanupTests
