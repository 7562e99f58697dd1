set repo [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $repo tcl]
package require epocharc

lassign $argv library_path json_path
set case_names [lrange $argv 2 end]
if {$library_path eq "" || $json_path eq "" || ![llength $case_names]} {
    puts stderr "usage: tclsh write_case.tcl LIBRARY JSON CASE ..."
    exit 2
}
set corner tt_025C_1v80
read_kit sky130_fd_sc_hd -corner $corner

set cells {}
foreach name $case_names {
    set case [::epocharc::read_text [file join [file dirname [file normalize [info script]]] $name.dict]]
    set cell [dict get $case discovery cell]
    set ::epocharc::discovery($cell) [dict get $case discovery]
    set ::epocharc::tables($corner,$cell) [dict get $case tables]
    lappend cells $cell
}
write_liberty -corner $corner -cells $cells $library_path

set arc_type {list {object {pin string related_pin string timing_type string timing_sense string tables {list string}}}}
set type [list dict [list object [list \
    group {object {kind string names {list string} attributes {dict string}}} \
    pins {dict {dict string}} \
    arcs $arc_type]]]
set summary {}
foreach cell $cells {
    dict set summary $cell $::epocharc::discovery($cell)
}
::epocharc::write_text $json_path "[::epocharc::json_value $summary $type]\n"
