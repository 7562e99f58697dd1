package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require epocharc
file mkdir [::epocharc::build_path tests libread]
configure -tmpdir [::epocharc::build_path tests libread]

set cases [file join [file dirname [file dirname [file normalize [info script]]]] cases liberty]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "PDK_ROOT-is-not-set"}]
set kit_liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

proc error_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    set message [string map [list "$::cases/" "" "[temporaryDirectory]/" ""] $message]
    return [list [lrange [dict get $options -errorcode] 0 1] $message]
}

# accepted syntax

test libread-good-1 {simple attributes keep their order, quotes removed} -body {
    set library [::epocharc::libread::read_library [file join $cases syntax_good.lib]]
    ::epocharc::libread::simple_attributes $library
} -result {{delay_model table_lookup} {time_unit 1ns} {default_max_transition 1.5} {comment {a : quoted ; string { with } (punctuation)}}}

test libread-good-2 {define and complex attributes, quoted or bare} -body {
    set library [::epocharc::libread::read_library [file join $cases syntax_good.lib]]
    list [::epocharc::libread::attribute_values $library define] \
        [::epocharc::libread::attribute_values $library voltage_map] \
        [::epocharc::libread::attribute $library capacitive_load_unit] \
        [::epocharc::libread::attribute $library technology]
} -result {{{sim_opt timing string} {violation_delay_degrade_pct timing string}} {{VPWR 1.8} {VGND 0.0}} {1.0 pf} cmos}

test libread-good-3 {groups by type and name, after a two-line comment} -body {
    set library [::epocharc::libread::read_library [file join $cases syntax_good.lib]]
    list [lmap cell [::epocharc::libread::groups $library cell] {::epocharc::libread::name $cell}] \
        [::epocharc::libread::attribute [::epocharc::libread::group $library cell cell_b] area] \
        [dict get [::epocharc::libread::group $library operating_conditions] line] \
        [::epocharc::libread::attribute [::epocharc::libread::group $library operating_conditions tt_025C_1v80] voltage]
} -result {{cell_a cell_b} 1e-3 15 1.8000000000}

test libread-good-4 {table with a continued index and continued values} -body {
    set library [::epocharc::libread::read_library [file join $cases syntax_good.lib]]
    set pin [::epocharc::libread::group [::epocharc::libread::group $library cell cell_a] pin Q]
    ::epocharc::libread::table [::epocharc::libread::group [::epocharc::libread::group $pin timing] cell_rise]
} -result {index_1 {0.01 1.5} index_2 {0.0005 0.17} values {{0.1 0.2} {0.3 0.4}}}

test libread-good-5 {group arguments and a string continued over two lines} -body {
    set library [::epocharc::libread::read_library [file join $cases syntax_good.lib]]
    set cell [::epocharc::libread::group $library cell cell_a]
    set table [::epocharc::libread::group $cell statetable]
    list [dict get [::epocharc::libread::group $cell ff] args] [dict get $table args] \
        [regsub -all {\s+} [::epocharc::libread::attribute $table table] " "]
} -result {{IQ IQ_N} {{CLK GATE} M0} {L L : - : L, H - : - : N}}

test libread-good-6 {missing attribute takes the default or fails} -body {
    set library [::epocharc::libread::read_library [file join $cases syntax_good.lib]]
    list [::epocharc::libread::attribute $library nom_voltage 1.8] \
        [error_of {::epocharc::libread::attribute $library nom_voltage}]
} -match glob -result {1.8 {{EPOCHARC LIBERTY} {*syntax_good.lib:2: library (syntax_good) has no nom_voltage}}}

test libread-good-7 {group lookup fails on none and on several} -body {
    set library [::epocharc::libread::read_library [file join $cases syntax_good.lib]]
    list [error_of {::epocharc::libread::group $library cell}] \
        [error_of {::epocharc::libread::group $library cell cell_c}]
} -match glob -result {{{EPOCHARC LIBERTY} {*holds 2 cell groups, expected one}} {{EPOCHARC LIBERTY} {*holds 0 cell (cell_c) groups, expected one}}}

# garbled inputs name the file and line

foreach {name file expected} [list \
    libread-bad-string garbled_string.lib "garbled_string.lib:2: unterminated string" \
    libread-bad-brace garbled_brace.lib "garbled_brace.lib:5: missing \}" \
    libread-bad-comment garbled_comment.lib "garbled_comment.lib:3: unterminated comment" \
    libread-bad-character garbled_character.lib "garbled_character.lib:3: unexpected character '@'" \
    libread-bad-paren garbled_paren.lib "garbled_paren.lib:2: unexpected '\{' in cell (...)" \
    libread-bad-value garbled_value.lib "garbled_value.lib:3: area has no value" \
    libread-bad-extra-brace garbled_extra_brace.lib "garbled_extra_brace.lib:6: unexpected \}" \
    libread-bad-colon garbled_colon.lib "garbled_colon.lib:3: expected : or ( after area" \
] {
    test $name "garbled input fails: $file" -body {
        error_of {::epocharc::libread::read_library [file join $cases $file]}
    } -result [list {EPOCHARC LIBERTY} $expected]
}

test libread-bad-number {a garbled number in a table fails with its line} -body {
    set library [::epocharc::libread::read_library [file join $cases garbled_number.lib]]
    set pin [::epocharc::libread::group [::epocharc::libread::group $library cell a] pin Q]
    error_of {::epocharc::libread::table [::epocharc::libread::group [::epocharc::libread::group $pin timing] cell_rise]}
} -match glob -result {{EPOCHARC LIBERTY} {*garbled_number.lib:7: values of cell_rise: '0.2x' is not a number}}

test libread-bad-missing-file {a missing file fails} -body {
    error_of {::epocharc::libread::read_library [file join $cases no_such.lib]}
} -match glob -result {{EPOCHARC LIBERTY} {*no_such.lib is missing or unreadable}}

test libread-bad-two-attributes {a second value word fails} -body {
    error_of {::epocharc::libread::parse_text "library (a) {\n area : 1.0 2.0;\n}\n" inline}
} -result {{EPOCHARC LIBERTY} {inline:2: unexpected '2.0' in the value of area}}

test libread-bad-outside {an attribute outside any group fails} -body {
    error_of {::epocharc::libread::parse_text "area : 1.0;\n" inline}
} -result {{EPOCHARC LIBERTY} {inline:1: attribute area outside any group}}

# kit library, header and one cell

test libread-kit-1 {the kit header and one cell are read from the whole library} -body {
    array unset ::epocharc::cached_texts
    set header [::epocharc::libread::read_header $kit_liberty]
    set cell [::epocharc::libread::read_cell $kit_liberty sky130_fd_sc_hd__dfrtp_1]
    list [::epocharc::libread::name $header] [::epocharc::libread::name $cell] \
        [llength [::epocharc::libread::groups $cell pin]]
} -result {sky130_fd_sc_hd__tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1 4}

test libread-kit-2 {header holds no cell and ends at the last library attribute} -body {
    set header [::epocharc::libread::read_header $kit_liberty]
    list [llength [::epocharc::libread::groups $header cell]] \
        [::epocharc::libread::attribute $header switching_power_split_model] \
        [llength [::epocharc::libread::attribute_values $header voltage_map]]
} -result {0 true 8}

test libread-kit-3 {one cell holds its own groups only, with kit line numbers} -body {
    set cell [::epocharc::libread::read_cell $kit_liberty sky130_fd_sc_hd__dfrtp_1]
    set lines [exec grep -n {cell ("sky130_fd_sc_hd__dfrtp_1")} $kit_liberty]
    list [lmap pin [::epocharc::libread::groups $cell pin] {::epocharc::libread::name $pin}] \
        [::epocharc::libread::attribute $cell area] \
        [expr {[dict get $cell line] == [lindex [split $lines :] 0]}]
} -result {{CLK D Q RESET_B} 25.024000000 1}

test libread-kit-4 {the last cell of a file and a cell that is absent} -body {
    regexp {"([^"]+)"} [exec grep {^    cell (} $kit_liberty | tail -1] -> last
    set cell [::epocharc::libread::read_cell $kit_liberty $last]
    list [expr {[::epocharc::libread::name $cell] eq $last}] \
        [error_of {::epocharc::libread::read_cell $kit_liberty sky130_fd_sc_hd__nocell_1}]
} -match glob -result {1 {{EPOCHARC LIBERTY} {*: no cell sky130_fd_sc_hd__nocell_1}}}

test libread-kit-5 {a cell whose group is cut off fails} -body {
    set text [::epocharc::read_text [file join $cases syntax_good.lib]]
    set path [makeFile [string range $text 0 [string first "statetable" $text]-1] cut.lib]
    error_of {::epocharc::libread::read_cell $path cell_a}
} -cleanup {
    removeFile cut.lib
} -result [list {EPOCHARC LIBERTY} "cut.lib:45: missing \}"]

test libread-kit-5.1 {a cell named inside an earlier comment is passed over} -body {
    set text "library (l) \{\n/* moved:\ncell (cell_a) \{ area : 9;\n*/\n  cell (cell_a) \{\n    area : 2;\n  \}\n\}\n"
    set path [makeFile $text commented.lib]
    set cell [::epocharc::libread::read_cell $path cell_a]
    ::epocharc::libread::attribute $cell area
} -cleanup {
    removeFile commented.lib
} -result 2

test libread-kit-5.2 {a cell named only inside a comment is missing} -body {
    set path [makeFile "library (l) \{\n/*\ncell (cell_a) \{ \}\n*/\n\}\n" only_comment.lib]
    error_of {::epocharc::libread::read_cell $path cell_a}
} -cleanup {
    removeFile only_comment.lib
} -match glob -result {{EPOCHARC LIBERTY} {*: no cell cell_a}}

test libread-kit-6 {the whole kit library parses, every cell with an area} -body {
    set library [::epocharc::libread::read_library $kit_liberty]
    set cells [::epocharc::libread::groups $library cell]
    set without_area [lmap cell $cells {
        if {[::epocharc::libread::has_attribute $cell area]} continue
        ::epocharc::libread::name $cell
    }]
    list [expr {[llength $cells] > 400}] $without_area
} -result {1 {}}

# number format

test libread-number-1 {at least 7 significant digits, fixed notation} -body {
    lmap value {0.1224745 1e-5 0.000123456789 25 -0.0 12345678 1.8000000000 -0.0704 0.1748757} {
        ::epocharc::libread::format_number $value
    }
} -result {0.1224745 0.00001 0.0001234568 25.0 0.0 12345678.0 1.8 -0.0704 0.1748757}

test libread-number-2 {not a number fails} -body {
    list [error_of {::epocharc::libread::format_number 0.2x}] \
        [error_of {::epocharc::libread::numbers "0.1, , 0.3, abc" "test list"}]
} -result {{{EPOCHARC LIBERTY} {not a number: '0.2x'}} {{EPOCHARC LIBERTY} {test list: 'abc' is not a number}}}

cleanupTests
