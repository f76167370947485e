# SHIM logic constraints

current_design shim_logic

set clk_period 1000
set io_share 0.2

# Clock
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
# Inputs and outputs take a fifth of the period at most; the least delay is zero, so that the
# code may change right at the clock edge and hold is checked with no help from the ports.
set data_inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$clk_period * $io_share}] -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs
set_output_delay -max [expr {$clk_period * $io_share}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
