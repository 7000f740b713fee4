# 40 MHz reference clock of vco_ctrl; slow and fast corners with a 5% derate.
current_design vco_ctrl

# CLOCK
create_clock -name ref_clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks ref_clk]
set_clock_transition 0.2 [get_clocks ref_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PINS
# Requests are synchronised inside; 20% of the period each side stands for the pins' wiring.
set_input_delay 5.0 -clock ref_clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 5.0 -clock ref_clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_max_fanout 8 [current_design]
