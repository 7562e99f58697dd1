# The clock stays ideal, so every register pin sees it at time 0 with the
# clock transition below.
create_clock -name clk -period 5 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

set_input_transition 0.1 [all_inputs -no_clocks]
set_load 0.005 [all_outputs]
