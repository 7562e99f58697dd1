# mapping
yosys opt
yosys techmap
yosys opt
yosys dfflibmap -liberty $library
yosys abc -liberty $library
yosys opt_clean -purge

# instance names from the nets they drive
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__df*
yosys rename -wire -suffix _cell
yosys autoname

# Every cell must come from the library. hierarchy -check stops on a cell
# that the library does not define, and the select on any internal cell left
# unmapped, such as a register that dfflibmap found no cell for.
yosys hierarchy -check -top $top
yosys select -assert-none t:$*
yosys stat -liberty $library

file mkdir [file dirname $netlist]
yosys write_verilog -noattr $netlist
