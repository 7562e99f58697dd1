# yosys -c synth/path_sample.tcl -- LIBERTY DESIGN NETLIST
if {[llength $argv] != 3} {
    error "usage: yosys -c synth/path_sample.tcl -- liberty design netlist"
}
lassign $argv library design netlist
file delete -force $netlist

yosys read_liberty -lib $library
yosys read_verilog $design
yosys hierarchy -check -top path_sample
yosys proc
yosys opt_clean

# The delay stage is a bare connection, which every later pass would remove,
# so its buffer is placed before the hierarchy is flattened.
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X delay_stage
yosys flatten -noscopeinfo
yosys rename -hide w:delay.*

# mapping
yosys opt
yosys techmap
yosys opt
yosys dfflibmap -liberty $library
yosys abc -liberty $library
yosys opt_clean -purge

# instance names from the nets they drive
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__dfrtp_1
yosys rename -wire -suffix _cell
yosys autoname

# Every cell must come from the library. hierarchy -check stops on a cell
# that the library does not define, and the select on any internal cell left
# unmapped, such as a register that dfflibmap found no cell for.
yosys hierarchy -check -top path_sample
yosys select -assert-none t:$*
yosys stat -liberty $library

file mkdir [file dirname $netlist]
yosys write_verilog -noattr $netlist
