package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc
if {![llength [info commands ::epocharc::judge::entry_error]]} {
    source [file join $repo tcl epocharc judge.tcl]
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}
}

# every corner differs and the surface is not bilinear, so swapped axes or
# the wrong interval each give another number (expected values by hand)
set table {
    index_1 {0.1 0.3 0.7}
    index_2 {0.001 0.005 0.013}
    values {{0.02 0.03 0.05} {0.04 0.06 0.11} {0.08 0.13 0.23}}
}

# 7 by 7 as written for sky130_fd_sc_hd
set slews_7 {0.01 0.04 0.08 0.16 0.32 0.64 1.28}
set loads_7 {0.0005 0.0012 0.0029 0.0069 0.0165 0.0393 0.0937}

proc flat {value} {
    list index_1 {0.1 1.0} index_2 {0.001 0.1} values [list [list $value $value] [list $value $value]]
}

proc passes {predicted measured_values} {
    lmap measured $measured_values {
        dict get [::epocharc::judge::entry_error [flat $predicted] {0.1 0.001} $measured] pass
    }
}

proc error_of {difference bound name} {
    dict create difference $difference bound $bound arc $name
}

proc message_of {script} {
    catch {uplevel 1 $script} message
    return $message
}

# entry errors

test judge-entry-1.1 {off the grid in both axes, in the last interval of each} -body {
    set error [::epocharc::judge::entry_error $table {0.6 0.011} 0.17]
    list [near [dict get $error predicted] 0.178125] [near [dict get $error difference] 0.008125] \
        [near [dict get $error ratio] [expr {0.008125 / 0.17}]] [near [dict get $error bound] 0.0085] \
        [dict get $error pass] [dict get $error slew] [dict get $error load]
} -result {1 1 1 1 1 0.6 0.011}

test judge-entry-1.2 {off the grid in the first cell, bounded by 2 ps} -body {
    set error [::epocharc::judge::entry_error $table {0.2 0.002} 0.036]
    list [near [dict get $error predicted] 0.03375] [near [dict get $error difference] -0.00225] \
        [near [dict get $error ratio] -0.0625] [near [dict get $error bound] 0.002] [dict get $error pass]
} -result {1 1 1 1 0}

test judge-entry-1.3 {rows follow the slew} -body {
    list [dict get [::epocharc::judge::entry_error $table {0.3 0.001} 0.04] predicted] \
        [dict get [::epocharc::judge::entry_error $table {0.1 0.005} 0.03] predicted]
} -result {0.04 0.03}

test judge-entry-1.4 {beyond both axes the last intervals are extended} -body {
    near [dict get [::epocharc::judge::entry_error $table {0.9 0.017} 0.35] predicted] 0.3525
} -result 1

test judge-entry-1.5 {a negative delay keeps the sign of its difference in the ratio} -body {
    set error [::epocharc::judge::entry_error [flat -0.09] {0.1 0.001} -0.1]
    list [near [dict get $error ratio] 0.1] [near [dict get $error bound] 0.005] [dict get $error pass]
} -result {1 1 0}

test judge-entry-1.6 {a measured value that is no number fails} -body {
    lmap measured {nan NaN inf -Inf x {} 0.1.2} {
        message_of {::epocharc::judge::entry_error $table {0.2 0.002} $measured}
    }
} -result {{measured value "nan" is not a number} {measured value "NaN" is not a number} {measured value "inf" is not a number} {measured value "-Inf" is not a number} {measured value "x" is not a number} {measured value "" is not a number} {measured value "0.1.2" is not a number}}

test judge-entry-1.7 {a measured zero has no relative error and fails} -body {
    ::epocharc::judge::entry_error $table {0.2 0.002} 0.0
} -returnCodes error -result {measured value at slew 0.2, load 0.002 is zero and has no relative error}

test judge-entry-1.8 {a table without values, or a point without a load, fails} -body {
    list [message_of {::epocharc::judge::entry_error [dict remove $table values] {0.2 0.002} 0.03}] \
        [message_of {::epocharc::judge::entry_error $table {0.2} 0.03}]
} -result {{table has no values} {point "0.2" is not a slew and a load}}

test judge-entry-1.9 {the error code names the area} -body {
    catch {::epocharc::judge::entry_error $table {0.2 0.002} nan} message options
    dict get $options -errorcode
} -result {EPOCHARC JUDGE}

# bound

test judge-bound-1.1 {5% or 2 ps, in ns} -body {
    list $::epocharc::judge::share $::epocharc::judge::floor \
        [lmap measured {0.1 -0.1 0.04 0.0399 0.0401 0.0} {
            format %.6f [::epocharc::judge::bound $measured]
        }]
} -result {0.05 0.002 {0.005000 0.005000 0.002000 0.002000 0.002005 0.002000}}

test judge-bound-1.2 {5% of the measured value, table above and below, just inside and just past} -body {
    passes 0.1 {0.0953 0.0952 0.1052 0.1053}
} -result {1 0 1 0}

test judge-bound-1.3 {2 ps, table above and below, just inside and just past} -body {
    passes 0.02 {0.01801 0.01799 0.02199 0.02201}
} -result {1 0 1 0}

test judge-bound-1.4 {negative measured values, either side} -body {
    concat [passes -0.1 {-0.0953 -0.0952 -0.1052 -0.1053}] [passes -0.02 {-0.01801 -0.01799 -0.02199 -0.02201}]
} -result {1 0 1 0 1 0 1 0}

test judge-bound-1.5 {the bound is taken from the measured value, not the table} -body {
    list [passes 0.1 0.0952] [passes 0.0952 0.1]
} -result {0 1}

# 0.012 - 0.01 and 0.01 - 0.008 are exactly 0.002 in doubles
test judge-bound-1.6 {an error of exactly the bound passes, either side} -body {
    list [passes 0.012 0.01] [passes 0.008 0.01]
} -result {1 1}

test judge-bound-1.7 {bound refuses a non-number} -body {
    ::epocharc::judge::bound inf
} -returnCodes error -result {measured value "inf" is not a number}

# judging points

test judge-points-1.1 {3 by 3: the edges and their interval centres, rows by slew} -body {
    ::epocharc::judge::judging_points {0.1 0.3 0.7} {0.001 0.005 0.013}
} -result {{0.1 0.001} {0.1 0.003} {0.1 0.005} {0.1 0.009} {0.1 0.013} {0.2 0.001} {0.2 0.013} {0.3 0.001} {0.3 0.013} {0.5 0.001} {0.5 0.013} {0.7 0.001} {0.7 0.003} {0.7 0.005} {0.7 0.009} {0.7 0.013}}

test judge-points-1.2 {7 by 7: 24 grid points and 24 centres, each once, none inside} -body {
    set points [::epocharc::judge::judging_points $slews_7 $loads_7]
    set grid [lmap point $points {
        expr {[lindex $point 0] in $slews_7 && [lindex $point 1] in $loads_7 ? 1 : [continue]}
    }]
    list [llength $points] [llength [lsort -unique $points]] [llength $grid] \
        [expr {{0.32 0.0005} in $points}] [expr {{1.28 0.0665} in $points}] [expr {{0.96 0.0937} in $points}] \
        [expr {{0.32 0.0069} in $points}] [expr {{0.96 0.0665} in $points}]
} -result {48 48 24 1 1 1 0 0}

test judge-points-1.3 {2 by 2: four corners and four centres} -body {
    ::epocharc::judge::judging_points {0.5 1.5} {0.002 0.01}
} -result {{0.5 0.002} {0.5 0.006} {0.5 0.01} {1 0.002} {1 0.01} {1.5 0.002} {1.5 0.006} {1.5 0.01}}

test judge-points-1.4 {the list is the same on every call} -body {
    expr {[::epocharc::judge::judging_points $slews_7 $loads_7] eq [::epocharc::judge::judging_points $slews_7 $loads_7]}
} -result 1

test judge-points-1.5 {centres carry no float noise} -body {
    ::epocharc::judge::judging_points {0.1 0.2} {0.1 0.2}
} -result {{0.1 0.1} {0.1 0.15} {0.1 0.2} {0.15 0.1} {0.15 0.2} {0.2 0.1} {0.2 0.15} {0.2 0.2}}

test judge-points-1.6 {a 1 by N or N by 1 table fails} -body {
    list [message_of {::epocharc::judge::judging_points {0.1} {0.001 0.005}}] \
        [message_of {::epocharc::judge::judging_points {0.1 0.3} {0.001}}]
} -result {{index_1 has a single point, so the table has no edge to judge} {index_2 has a single point, so the table has no edge to judge}}

test judge-points-1.7 {an empty, repeated, falling or garbled index fails} -body {
    list [message_of {::epocharc::judge::judging_points {} {0.001 0.005}}] \
        [message_of {::epocharc::judge::judging_points {0.1 0.3} {}}] \
        [message_of {::epocharc::judge::judging_points {0.1 0.3 0.3} {0.001 0.005}}] \
        [message_of {::epocharc::judge::judging_points {0.1 0.3} {0.005 0.001}}] \
        [message_of {::epocharc::judge::judging_points {0.1 nan} {0.001 0.005}}]
} -result {{index_1 is empty} {index_2 is empty} {index_1 is not strictly increasing at 0.3} {index_2 is not strictly increasing at 0.001} {index_1 holds a non-number "nan"}}

# judging rows

test judge-rows-1.1 {3 by 3: rows grouped by their load count} -body {
    ::epocharc::judge::judging_rows [::epocharc::judge::judging_points {0.1 0.3 0.7} {0.001 0.005 0.013}]
} -result {{2 {{0.2 {0.001 0.013}} {0.3 {0.001 0.013}} {0.5 {0.001 0.013}}}} {5 {{0.1 {0.001 0.003 0.005 0.009 0.013}} {0.7 {0.001 0.003 0.005 0.009 0.013}}}}}

test judge-rows-1.2 {7 by 7: eleven rows of 2 loads and two of 13, all 48 points kept} -body {
    set groups [::epocharc::judge::judging_rows [::epocharc::judge::judging_points $slews_7 $loads_7]]
    set total 0
    foreach group $groups {
        foreach row [lindex $group 1] {
            if {[llength [lindex $row 1]] != [lindex $group 0]} {
                error "row $row is in group [lindex $group 0]"
            }
            incr total [llength [lindex $row 1]]
        }
    }
    list [lmap group $groups {list [lindex $group 0] [llength [lindex $group 1]]}] $total
} -result {{{2 11} {13 2}} 48}

test judge-rows-1.3 {points in any order, a repeated point once} -body {
    ::epocharc::judge::judging_rows {{1.5 0.01} {0.5 0.006} {1.5 0.002} {0.5 0.002} {1 0.01} {0.5 0.01} {1 0.002} {1.5 0.006} {1 0.002}}
} -result {{2 {{1 {0.002 0.01}}}} {3 {{0.5 {0.002 0.006 0.01}} {1.5 {0.002 0.006 0.01}}}}}

test judge-rows-1.4 {no points, or a garbled point, fails} -body {
    list [message_of {::epocharc::judge::judging_rows {}}] \
        [message_of {::epocharc::judge::judging_rows {{0.1 0.001} {0.2}}}] \
        [message_of {::epocharc::judge::judging_rows {{0.1 0.001} {0.2 x}}}]
} -result {{no points to judge} {point "0.2" is not a slew and a load} {point "0.2 x" is not a slew and a load}}

# worst

test judge-worst-1.1 {the largest share of the bound wins, not the largest difference, in either order} -body {
    set wide [error_of 0.004 0.005 wide]
    set narrow [error_of -0.003 0.002 narrow]
    list [dict get [::epocharc::judge::worst [list $wide $narrow]] arc] \
        [dict get [::epocharc::judge::worst [list $narrow $wide]] arc]
} -result {narrow narrow}

test judge-worst-1.2 {a negative difference counts by its size, in either order} -body {
    set low [error_of -0.006 0.005 low]
    set high [error_of 0.0055 0.005 high]
    list [dict get [::epocharc::judge::worst [list $low $high]] arc] \
        [dict get [::epocharc::judge::worst [list $high $low]] arc]
} -result {low low}

test judge-worst-1.3 {equal shares keep the first, extra keys kept} -body {
    list [::epocharc::judge::worst [list [error_of 0.002 0.002 first] [error_of -0.004 0.004 second]]] \
        [dict get [::epocharc::judge::worst [list [error_of -0.004 0.004 second] [error_of 0.002 0.002 first]]] arc]
} -result {{difference 0.002 bound 0.002 arc first} second}

test judge-worst-1.4 {entry_error results compare directly} -body {
    set errors [list [::epocharc::judge::entry_error $table {0.6 0.011} 0.17] \
        [::epocharc::judge::entry_error $table {0.2 0.002} 0.036]]
    dict get [::epocharc::judge::worst $errors] slew
} -result 0.2

test judge-worst-1.5 {no errors, or one without a bound, fails} -body {
    list [message_of {::epocharc::judge::worst {}}] \
        [message_of {::epocharc::judge::worst {{difference 0.001}}}] \
        [message_of {::epocharc::judge::worst {{difference nan bound 0.002}}}]
} -result {{no errors to compare} {error "difference 0.001" has no difference or bound} {error "difference nan bound 0.002" has a garbled difference or bound}}

# arc classes

test judge-class-1.1 {every delay and slew table} -body {
    list [::epocharc::judge::arc_class rising_edge rise cell_rise] \
        [::epocharc::judge::arc_class rising_edge fall cell_fall] \
        [::epocharc::judge::arc_class combinational rise rise_transition] \
        [::epocharc::judge::arc_class combinational fall fall_transition]
} -result {rising_edge/rise/delay rising_edge/fall/delay combinational/rise/slew combinational/fall/slew}

test judge-class-1.2 {a garbled table, edge or timing type fails} -body {
    list [message_of {::epocharc::judge::arc_class rising_edge rise cell_rse}] \
        [message_of {::epocharc::judge::arc_class setup_rising rise rise_constraint}] \
        [message_of {::epocharc::judge::arc_class rising_edge up cell_rise}] \
        [message_of {::epocharc::judge::arc_class {} rise cell_rise}] \
        [message_of {::epocharc::judge::arc_class rising/edge rise cell_rise}]
} -result {{table "cell_rse" is not a delay or slew table} {table "rise_constraint" is not a delay or slew table} {edge "up" is neither rise nor fall} {timing type "" is garbled} {timing type "rising/edge" is garbled}}

# histogram

test judge-histogram-1.1 {bin edges, both overflow bins, median and worst} -body {
    join [::epocharc::judge::histogram_lines {combinational/rise/delay calibrated} \
        {-0.01 -0.0099 0.0 0.0099 0.01 -0.1 -0.1001 0.0999 0.1 0.25 -0.5}] \n
} -result {combinational/rise/delay calibrated
11 entries, median +0.00%, worst -50.00%
  (-inf, -10%)  ##  2
  [-10%,  -9%)  #   1
  [ -1%,   0%)  ##  2
  [  0%,   1%)  ##  2
  [  1%,   2%)  #   1
  [  9%,  10%)  #   1
  [ 10%, +inf)  ##  2}

test judge-histogram-1.2 {every 1% edge lands in the bin it opens} -body {
    set ratios {}
    for {set k -10} {$k < 10} {incr k} {
        lappend ratios [expr {$k / 100.0}]
    }
    set lines [::epocharc::judge::histogram_lines edges $ratios]
    list [llength $lines] [lindex $lines 2] [lindex $lines 9] [lindex $lines 12] [lindex $lines end]
} -result {22 {  [-10%,  -9%)  #  1} {  [ -3%,  -2%)  #  1} {  [  0%,   1%)  #  1} {  [  9%,  10%)  #  1}}

test judge-histogram-1.3 {worst by size, either sign and order, median of an even count} -body {
    list [lindex [::epocharc::judge::histogram_lines a {0.03 -0.04 0.01 0.02}] 1] \
        [lindex [::epocharc::judge::histogram_lines b {-0.03 0.04 0.01 0.02}] 1]
} -result {{4 entries, median +1.50%, worst -4.00%} {4 entries, median +1.50%, worst +4.00%}}

test judge-histogram-1.4 {long bars are scaled to 50 characters} -body {
    set lines [::epocharc::judge::histogram_lines wide [concat [lrepeat 200 0.005] [lrepeat 2 0.015]]]
    list [llength $lines] [regexp -all {#} [lindex $lines 2]] [lindex $lines 3]
} -result [list 4 50 "  \[  1%,   2%)  #[string repeat { } 49]  2"]

test judge-histogram-1.5 {no ratio gives the title and no entries} -body {
    ::epocharc::judge::histogram_lines {rising_edge/fall/slew fits_only} {}
} -result {{rising_edge/fall/slew fits_only} {no entries}}

test judge-histogram-1.6 {a ratio that is no number fails} -body {
    lmap ratios {{0.01 nan} {inf} {0.01 x}} {
        message_of {::epocharc::judge::histogram_lines t $ratios}
    }
} -result {{relative error "nan" is not a number} {relative error "inf" is not a number} {relative error "x" is not a number}}

# form

proc results {calibrated fits_only} {
    dict create calibrated [dict create pass $calibrated worst {}] fits_only [dict create pass $fits_only worst {}]
}

test judge-form-1.1 {calibrated first, then fits_only, else the arc is left out} -body {
    lmap pair {{1 1} {1 0} {0 1} {0 0}} {
        ::epocharc::judge::pick_form [results {*}$pair]
    }
} -result {calibrated calibrated fits_only {}}

test judge-form-1.2 {the order of the dictionary does not matter} -body {
    ::epocharc::judge::pick_form [dict create fits_only {pass 1 worst {}} calibrated {pass 1 worst {}}]
} -result calibrated

test judge-form-1.3 {a missing form, or a garbled pass, fails} -body {
    list [message_of {::epocharc::judge::pick_form [dict remove [results 1 1] calibrated]}] \
        [message_of {::epocharc::judge::pick_form [dict remove [results 1 1] fits_only]}] \
        [message_of {::epocharc::judge::pick_form {}}] \
        [message_of {::epocharc::judge::pick_form [dict create calibrated {pass yes} fits_only {pass 1}]}] \
        [message_of {::epocharc::judge::pick_form [dict create calibrated {worst {}} fits_only {pass 1}]}] \
        [message_of {::epocharc::judge::pick_form "calibrated"}]
} -result {{no result for form calibrated} {no result for form fits_only} {no result for form calibrated} {form calibrated has no pass of 0 or 1} {form calibrated has no pass of 0 or 1} {form results "calibrated" are not a dictionary}}

# a storage cell whose clocked arc misses

test judge-clocked-1.1 {a clocked arc left out is named, a data arc left out or a clocked arc written is not} -body {
    set found {arcs {{id Q/GATE_N/falling_edge timing_type falling_edge} {id Q/D/combinational timing_type combinational}
        {id D/GATE_N/setup_rising timing_type setup_rising}}}
    list [::epocharc::judge::clocked_misses $found {Q/GATE_N/falling_edge {chosen {}} Q/D/combinational {chosen calibrated}}] \
        [::epocharc::judge::clocked_misses $found {Q/GATE_N/falling_edge {chosen fits_only} Q/D/combinational {chosen {}}}] \
        [::epocharc::judge::clocked_misses $found {Q/D/combinational {chosen calibrated}}]
} -result {Q/GATE_N/falling_edge {} {}}

test judge-clocked-1.2 {a rising_edge arc counts as clocked too} -body {
    ::epocharc::judge::clocked_misses {arcs {{id Q/CLK/rising_edge timing_type rising_edge}}} {Q/CLK/rising_edge {chosen {}}}
} -result Q/CLK/rising_edge

cleanupTests
