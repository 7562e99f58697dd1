# yosys -c synth/paths.tcl -- LIBERTY DESIGN NETLIST TOP
if {[llength $argv] != 4} {
    error "usage: yosys -c synth/paths.tcl -- liberty design netlist top"
}
lassign $argv library design netlist top
file delete -force $netlist

yosys read_liberty -lib $library
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys flatten -noscopeinfo

source [file join [file dirname [info script]] path_map.tcl]
