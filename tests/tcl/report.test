package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc

set scratch [::epocharc::build_path tests report]
file delete -force $scratch
file mkdir $scratch

proc lines_of {path} {
    lsearch -all -inline -not [split [string trim [::epocharc::read_text $path]] \n] #*
}

proc measured {cell corner grid omitted} {
    return [dict create cell $cell corner $corner arcs {} pins {} grid $grid omitted $omitted]
}

array unset ::epocharc::tables
set ::epocharc::tables(tt_025C_1v80,cell_a) [measured cell_a tt_025C_1v80 {
    Q/CLK/rising_edge {rise {rounds 3 slews 9 loads 9 worst 0.0231 misses {{0.755 0.0874 0.0231} {1.1275 0.0874 0.0207}}}
                       fall {rounds 2 slews 7 loads 7 worst 0.011 misses {}}}
} {D/CLK/hold_rising {confirmation failed: opposite: output leaves the low rail band}}]
set ::epocharc::tables(tt_125C_1v80,cell_b) [measured cell_b tt_125C_1v80 {} \
    {Q/RESET_B/clear "worst error 7.1%\nat 125 C"}]

test report-1.1 {each grid over the limit after the last round is one pending key naming every centre} -body {
    set path [file join $scratch grid.txt]
    list [report_grid $path] [lines_of $path]
} -result {1 {{epocharc:grid:tt_025C_1v80/cell_a/Q/CLK/rising_edge/rise  at tt_025C_1v80, 2 centres miss bilinear interpolation by more than 2% after 3 rounds: 0.755 ns and 0.0874 pF by 2.3%, 1.1275 ns and 0.0874 pF by 2.1%}}}

test report-1.2 {left-out arcs of every corner, a reason kept on one line} -body {
    set path [file join $scratch left_out.txt]
    list [report_left_out $path] [lines_of $path]
} -result {2 {{epocharc:left_out:tt_025C_1v80/cell_a/D/CLK/hold_rising  at tt_025C_1v80, confirmation failed: opposite: output leaves the low rail band} {epocharc:left_out:tt_125C_1v80/cell_b/Q/RESET_B/clear  at tt_125C_1v80, worst error 7.1% at 125 C}}}

test report-1.3 {one corner only} -body {
    set path [file join $scratch left_out_125.txt]
    list [report_left_out -corner tt_125C_1v80 $path] [lindex [lines_of $path] 0 0]
} -result {1 epocharc:left_out:tt_125C_1v80/cell_b/Q/RESET_B/clear}

test report-1.4 {the header names the command} -body {
    string match "# cells and arcs left out of the written libraries, from report_left_out in *" \
        [lindex [split [::epocharc::read_text [file join $scratch left_out.txt]] \n] 0]
} -result 1

test report-1.5 {a cell left out is listed at the corner of the kit read, ahead of the arcs, and loses its discovery} -setup {
    read_kit sky130_fd_sc_hd -corner tt_025C_1v80
} -body {
    set ::epocharc::discovery(cell_c) {}
    leave_out cell_c -reason "cell_c: the latch has\nno delay arc to an output"
    set path [file join $scratch left_out_cells.txt]
    list [report_left_out -corner tt_025C_1v80 $path] [lindex [lines_of $path] 0] \
        [info exists ::epocharc::discovery(cell_c)]
} -cleanup {
    array unset ::epocharc::left_out
    set ::epocharc::kit {}
} -result {2 {epocharc:left_out:tt_025C_1v80/cell_c  at tt_025C_1v80, cell_c: the latch has no delay arc to an output} 0}

test report-1.6 {leaving a cell out needs a reason} -body {
    catch {leave_out -corner tt_025C_1v80 cell_c} message options
    list [lindex [dict get $options -errorcode] 1] [array names ::epocharc::left_out]
} -result {USAGE {}}

test report-1.7 {a cell left out at a named corner is listed at that corner only} -body {
    leave_out -corner tt_125C_1v80 -reason "no delay arc" cell_d
    set hot [file join $scratch left_out_hot.txt]
    set cold [file join $scratch left_out_cold.txt]
    report_left_out -corner tt_125C_1v80 $hot
    report_left_out -corner tt_025C_1v80 $cold
    list [lsearch -all -inline [lines_of $hot] *cell_d*] [lsearch -all -inline [lines_of $cold] *cell_d*]
} -cleanup {
    array unset ::epocharc::left_out
} -result {{{epocharc:left_out:tt_125C_1v80/cell_d  at tt_125C_1v80, no delay arc}} {}}

test report-1.8 {a cell cannot be left out without a kit read or a corner named} -body {
    catch {leave_out -reason "no delay arc" cell_e} message options
    list [dict get $options -errorcode] $message [array names ::epocharc::left_out]
} -result {{EPOCHARC NOKIT} {leave_out: no kit is read (run read_kit first)} {}}

test report-1.9 {a garbled corner name fails and leaves nothing out} -body {
    catch {leave_out -corner tt_125_1v80 -reason "no delay arc" cell_e} message options
    list [dict get $options -errorcode] [array names ::epocharc::left_out]
} -result {{EPOCHARC CORNER} {}}

test report-1.10 {the usage names the corner} -body {
    ::epocharc::cmd_usage leave_out
} -result {usage: leave_out [-corner corner] -reason text cell}

test report-2.1 {a grid entry without its misses fails} -setup {
    set saved $::epocharc::tables(tt_025C_1v80,cell_a)
    dict unset ::epocharc::tables(tt_025C_1v80,cell_a) grid Q/CLK/rising_edge rise misses
} -body {
    report_grid [file join $scratch broken.txt]
} -cleanup {
    set ::epocharc::tables(tt_025C_1v80,cell_a) $saved
} -returnCodes error -match glob -result {*misses*}

# constraint grids

proc with_constraint_grids {script} {
    set measured [measured cell_e tt_125C_1v80 {} {}]
    dict set measured constraint_grid {
        D/CLK/setup_rising {
            rise_constraint {rounds 6 related 9 constrained 7 misses {{0.5 ns, 0.01 ns by +1.23 ps on 1.25 ps}
                {0.755 ns, 0.0874 ns above its share}}}
            fall_constraint {rounds 2 related 5 constrained 5 misses {}}
        }
        RESET_B/CLK/recovery_rising {rise_constraint {rounds 4 related 5 constrained 1 misses {}}}
    }
    set ::epocharc::tables(tt_125C_1v80,cell_e) $measured
    try {
        return [uplevel 1 $script]
    } finally {
        unset ::epocharc::tables(tt_125C_1v80,cell_e)
    }
}

test report-3.1 {a constraint table that misses after the last round is one key with the corner first, naming every point} -body {
    with_constraint_grids {
        set path [file join $scratch constraint_grid.txt]
        list [report_grid -corner tt_125C_1v80 $path] [lines_of $path]
    }
} -result [list 1 [list "epocharc:grid:tt_125C_1v80/cell_e/D/CLK/setup_rising/rise_constraint  at tt_125C_1v80,\
    2 points miss their share of the 5% or 2 ps bound less [format %g [expr {$::epocharc::refine::margin * 1e12}]] ps\
    after 6 rounds: 0.5 ns, 0.01 ns by +1.23 ps on 1.25 ps, 0.755 ns, 0.0874 ns above its share"]]

test report-3.2 {constraint tables without misses write nothing beside the lines of the tables that miss} -body {
    with_constraint_grids {
        set path [file join $scratch all_grids.txt]
        list [report_grid $path] [lmap line [lines_of $path] {lindex $line 0}]
    }
} -result {2 {epocharc:grid:tt_025C_1v80/cell_a/Q/CLK/rising_edge/rise epocharc:grid:tt_125C_1v80/cell_e/D/CLK/setup_rising/rise_constraint}}

test report-3.3 {a constraint grid without its misses fails} -body {
    with_constraint_grids {
        dict unset ::epocharc::tables(tt_125C_1v80,cell_e) constraint_grid D/CLK/setup_rising fall_constraint misses
        report_grid [file join $scratch broken_constraint.txt]
    }
} -returnCodes error -match glob -result {*misses*}

test report-2.2 {usage} -body {
    catch {report_left_out} message options
    lindex [dict get $options -errorcode] 1
} -result USAGE

cleanupTests
