set repo [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc
source [file join [file dirname [file normalize [info script]]] synthetic_tables.tcl]

lassign $argv library_path json_path
set short_names [lrange $argv 2 end]
if {$library_path eq "" || $json_path eq "" || ![llength $short_names]} {
    puts stderr "usage: tclsh write_case.tcl LIBRARY JSON CELL ..."
    exit 2
}
set corner tt_025C_1v80
read_kit sky130_fd_sc_hd -corner $corner

# committed extraction where there is one, else the kit netlist kept in the fixtures
set cells {}
foreach short $short_names {
    set cell sky130_fd_sc_hd__$short
    set netlist [file join $repo netlists $cell.spice]
    if {![file exists $netlist]} {
        set netlist [file join $repo tests fixtures sky130_fd_sc_hd $cell.spice]
    }
    define_cell $cell -netlist $netlist
    set ::epocharc::tables($corner,$cell) [synthetic_tables [discover_arcs $cell] $corner]
    lappend cells $cell
}
write_liberty -corner $corner -cells $cells $library_path

set table_type {object {index_1 {list number} index_2 {list number} values {list {list number}}}}
set arc_type {list {object {id string pin string related_pin string timing_type string timing_sense string tables {list string}}}}
set type [list dict [list object [list \
    group {object {kind string names {list string} attributes {dict string}}} \
    pins {dict {dict string}} \
    arcs $arc_type \
    tables [list dict [list dict $table_type]]]]]
set summary {}
foreach cell $cells {
    dict set summary $cell [dict replace $::epocharc::discovery($cell) \
        tables [dict get $::epocharc::tables($corner,$cell) arcs]]
}
::epocharc::write_text $json_path "[::epocharc::json_value $summary $type]\n"
