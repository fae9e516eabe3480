current_design stophop_ctrl

# clocks
# The platform's synthesis takes ABC's delay target from a line that starts with "set clk_period".
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name div -period $clk_period [get_ports div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The divided clock reaches the clk domain only through the Gray count and its two-stage
# synchroniser, so the two clocks are asynchronous.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks div]

# ports
set data_inputs [get_ports {early addr[*] wdata[*] we}]
set_input_delay -clock clk -max 2.0 $data_inputs
set_input_delay -clock clk -min 0.1 $data_inputs
# preset and pump_en leave on the falling edge but keep the rising-edge output delay, because the
# PFD and the filter must see them settled before the next rising reference edge.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The reset is asserted at once and released through a two-stage synchroniser in each clock
# domain, so its own path to the first stages is not timed.
set_false_path -from [get_ports rst_n]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
