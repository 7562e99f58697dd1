set repo [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

lassign $argv json_path
set cells [lrange $argv 1 end]
if {$json_path eq "" || ![llength $cells]} {
    puts stderr "usage: tclsh discovery_json.tcl JSON CELL ..."
    exit 2
}

set summary {}
foreach cell $cells {
    define_cell -netlist [file join $repo netlists $cell.spice] $cell
    dict set summary $cell [discover_arcs $cell]
}
set arc_type {list {object {pin string related_pin string timing_type string timing_sense string tables {list string}}}}
set type [list dict [list object [list \
    group {object {kind string names {list string} attributes {dict string}}} \
    pins {dict {dict string}} \
    arcs $arc_type]]]
::epocharc::write_text $json_path "[::epocharc::json_value $summary $type]\n"
