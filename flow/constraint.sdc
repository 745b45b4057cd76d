create_clock -name phi1 -period 25.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks phi1]
# PINS AGAINST PHI1
set_input_delay 5.0 -clock phi1 [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 5.0 -clock phi1 [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
