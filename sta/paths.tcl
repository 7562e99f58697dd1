# sta -no_init -no_splash -exit sta/paths.tcl, with the inputs and the output
# folder named by the EPOCHARC_PATHS_* variables below
foreach name {LIBERTY NETLIST TOP SDC OUT COUNT} {
    if {![info exists ::env(EPOCHARC_PATHS_$name)] || $::env(EPOCHARC_PATHS_$name) eq ""} {
        error "paths.tcl: EPOCHARC_PATHS_$name is not set"
    }
}
set out $::env(EPOCHARC_PATHS_OUT)
set count $::env(EPOCHARC_PATHS_COUNT)
file mkdir $out

read_liberty $::env(EPOCHARC_PATHS_LIBERTY)
read_verilog $::env(EPOCHARC_PATHS_NETLIST)
link_design $::env(EPOCHARC_PATHS_TOP)
read_sdc $::env(EPOCHARC_PATHS_SDC)

# worst register-to-register paths, by the edge at the capture D
set checks [file join $out checks.txt]
file delete -force $checks
foreach edge {-rise_to -fall_to} {
    report_checks -path_delay max -from [all_registers -clock_pins] $edge [all_registers -data_pins] \
        -group_path_count $count -endpoint_path_count $count -fields {slew cap input_pins} \
        -digits 6 -format full >> $checks
}

# every pin on every net, with the port loads of the SDC
set nets [file join $out nets.txt]
file delete -force $nets
foreach net [get_nets *] {
    report_net -digits 6 [get_full_name $net] >> $nets
}
