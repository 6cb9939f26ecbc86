###############################################################################
# Created by write_sdc
###############################################################################
current_design holdoff
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 2.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_transition 0.1000 [get_ports {sense}]
set_false_path -hold\
    -from [list [get_ports {sense}]]
