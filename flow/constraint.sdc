current_design selftest

# CLOCK
create_clock -name clk -period 62.5 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# OUTPUTS
# The tester reads COUNT, PASS and DONE once DONE is high; 20% of the period is left outside.
set_output_delay -max 12.5 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# ASYNCHRONOUS INPUTS
# SLICE is the oscillator and TE and PD are pins: each goes through a synchroniser or clears the
# counter at once, so it is bounded rather than timed to CLK, and has no hold check.
set async_inputs [get_ports {SLICE TE PD}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# WINDOW
# WIN_LO and WIN_HI are held by the tester from before TE rises until DONE, at least 24 oscillator
# periods: one clock period is a loose bound, and they have no hold check.
set window [get_ports {WIN_LO[*] WIN_HI[*]}]
set_input_delay 0 -clock clk $window
set_max_delay 62.5 -ignore_clock_latency -from $window
set_false_path -hold -from $window
