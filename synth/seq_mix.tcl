# yosys -c synth/seq_mix.tcl -- LIBERTY DESIGN BANK NETLIST [clockgate | extract CELL]
set usage "usage: yosys -c synth/seq_mix.tcl -- liberty design bank netlist \[clockgate | extract cell\]"
lassign $argv library design bank netlist method cell
set counts [dict create "" 4 clockgate 5 extract 6]
if {![dict exists $counts $method] || [llength $argv] != [dict get $counts $method]} {
    error $usage
}
file delete -force $netlist

yosys read_liberty -lib $library
yosys read_verilog -icells $design
yosys hierarchy -check -top $bank
yosys proc
yosys opt
yosys techmap
yosys opt

# clock gate on the shared enable
if {$method eq "clockgate"} {
    yosys clockgate -liberty $library
}

# dfflibmap passes over a flip-flop whose next_state is neither a pin nor
# the enable form, so the scan register is found by extract, matched against
# the cell as read_liberty builds it from its own ff group
if {$method eq "extract"} {
    yosys design -push
    yosys read_liberty -ignore_miss_func $library
    yosys delete =* =$cell %d
    yosys proc
    yosys opt
    yosys techmap
    yosys opt
    yosys design -stash needle
    yosys design -pop
    yosys extract -map %needle
}

yosys dfflibmap -liberty $library
yosys opt_clean
yosys stat

# A bank passes as library cells alone. hierarchy -check stops on a cell
# type that the library does not define, and the select on any Yosys cell
# left over, such as a register that no library cell took or an inverter
# for a pin of the other polarity.
yosys hierarchy -check -top $bank
yosys select -assert-none t:$*

file mkdir [file dirname $netlist]
yosys write_json $netlist
