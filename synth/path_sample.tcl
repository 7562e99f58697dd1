# yosys -c synth/path_sample.tcl -- LIBERTY DESIGN NETLIST [TOP]
if {[llength $argv] ni {3 4}} {
    error "usage: yosys -c synth/path_sample.tcl -- liberty design netlist \[top\]"
}
lassign $argv library design netlist top
if {$top eq ""} {
    set top path_sample
}
file delete -force $netlist

yosys read_liberty -lib $library
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys opt_clean

# The delay stage is a bare connection, which every later pass would remove,
# so its buffer is placed before the hierarchy is flattened.
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X delay_stage
yosys flatten -noscopeinfo
yosys rename -hide w:delay.*

source [file join [file dirname [info script]] path_map.tcl]
