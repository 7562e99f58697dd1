package require tcltest
namespace import ::tcltest::*
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return ok
}

# delays of one table at four temperatures, 2 slews by 2 loads
proc measured {values} {
    dict create arcs [dict create Y/A/combinational [dict create cell_fall [dict create values $values]]]
}

# the pick

test picks-slowest-1.1 {hot slower and cold slower, each in both orders} -body {
    list [::epocharc::picks::slowest {-40 0.30 25 0.31 85 0.33 125 0.35}] \
        [::epocharc::picks::slowest {125 0.35 85 0.33 25 0.31 -40 0.30}] \
        [::epocharc::picks::slowest {-40 0.36 25 0.31 85 0.33 125 0.35}] \
        [::epocharc::picks::slowest {125 0.35 85 0.33 25 0.31 -40 0.36}]
} -result {125 125 -40 -40}

test picks-slowest-1.2 {a tie keeps the first of equals in the order given} -body {
    list [::epocharc::picks::slowest {-40 0.35 25 0.31 85 0.33 125 0.35}] \
        [::epocharc::picks::slowest {125 0.35 85 0.33 25 0.31 -40 0.35}]
} -result {-40 125}

test picks-slowest-1.3 {a middle temperature can be slowest, and a negative delay is compared as a number} -body {
    list [::epocharc::picks::slowest {-40 0.30 25 0.36 85 0.33 125 0.35}] \
        [::epocharc::picks::slowest {-40 -0.020 25 -0.010 85 -0.015 125 -0.012}]
} -result {25 25}

test picks-slowest-1.4 {nothing, an odd list, a garbled delay or temperature fails} -body {
    list [failure {::epocharc::picks::slowest {}}] [failure {::epocharc::picks::slowest {-40 0.3 25}}] \
        [lindex [failure {::epocharc::picks::slowest {-40 0.3 25 nan}}] 1] \
        [lindex [failure {::epocharc::picks::slowest {-40 0.3 warm 0.31}}] 1]
} -result {{{EPOCHARC PICK} {no delays by temperature to pick from: }} {{EPOCHARC PICK} {no delays by temperature to pick from: -40 0.3 25}} {the delay at 25 C is 'nan'} {the delay at warm C is '0.31'}}

# a table whose pick changes across it, as dlxtn_1 D to Q fall does: hot at a
# fast edge and heavy load, cold at a slow edge and light load

test picks-table-1.1 {the pick of each entry, changing across the table} -body {
    set tables [list -40 [measured {{0.20 0.50} {0.90 1.10}}] 25 [measured {{0.21 0.52} {0.85 1.12}}] \
        85 [measured {{0.22 0.55} {0.80 1.13}}] 125 [measured {{0.23 0.57} {0.78 1.13}}]]
    ::epocharc::picks::table_picks $tables cell_fall Y/A/combinational
} -result {{125 125} {-40 85}}

test picks-table-1.2 {another grid at one temperature, or a missing table, fails} -body {
    set good [measured {{0.20 0.50} {0.90 1.10}}]
    list [failure {::epocharc::picks::table_picks [list -40 $good 25 [measured {{0.21 0.52 0.60} {0.85 1.12 1.2}}]] \
            cell_fall Y/A/combinational}] \
        [failure {::epocharc::picks::table_picks [list -40 $good 25 [measured {{0.21 0.52}}]] cell_fall Y/A/combinational}] \
        [failure {::epocharc::picks::table_picks [list -40 $good 25 $good] cell_rise Y/A/combinational}]
} -result {{{EPOCHARC PICK} {Y/A/combinational cell_fall at 25 C has another grid}} {{EPOCHARC PICK} {Y/A/combinational cell_fall at 25 C has another grid}} {{EPOCHARC PICK} {Y/A/combinational has no cell_rise at -40 C}}}

test picks-usage-1.1 {report_picks needs its corners} -body {
    list [failure {report_picks -from tt_025C_1v80 -calibration {tt_n40C_1v80 tt_085C_1v80} out.txt}] \
        [lindex [failure {report_picks -corner tt_125C_1v80_scaled -from tt_025C_1v80 out.txt}] 0]
} -match glob -result {{{EPOCHARC USAGE report_picks} {report_picks: -corner is required*}} {EPOCHARC USAGE report_picks}}

cleanupTests
