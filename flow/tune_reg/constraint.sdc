# Timing constraints of tune_reg

current_design tune_reg

# Clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# load passes the synchroniser and the words are held for four periods after
# its rise, so these paths are bounded to one period with no hold check. rst_n
# is bounded the same way.
set asynchronous_inputs [get_ports {rst_n load g1_in[*] g2_in[*]}]
set_max_delay 20.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Code outputs
# The filter takes g1 and g2 as static levels, so the outputs are bounded to one
# period and have no hold check.
set_max_delay 20.0 -ignore_clock_latency -to [all_outputs]
set_false_path -hold -to [all_outputs]
