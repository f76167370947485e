###############################################################################
# Created by write_sdc
###############################################################################
current_design shim_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[0]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
