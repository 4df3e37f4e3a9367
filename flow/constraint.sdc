current_design calibrator

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# D[2] is valid from 2 ns after the clock falls until the next fall.
set_input_delay -clock clk -max 12.0 [get_ports d2]
set_input_delay -clock clk -min 10.0 [get_ports d2]
set static_inputs [get_ports {rst_n start c2[*] target[*]}]
set_input_delay -clock clk 4.0 $static_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {d2 rst_n start c2[*] target[*]}]

# OUTPUTS
# TEST, KICK, CLEAR, G and A2 must settle before p2 starts at the falling edge.
set_output_delay -clock clk 10.0 [all_outputs]
set_load 0.02 [all_outputs]
