current_design band_search

# CLOCKS
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
create_clock -name clk_div -period 2.762 [get_ports clk_div]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The reference and the divided VCO share no source. Three paths cross, and each
# is safe by design: the window state bit into window_meta (two flops on clk_div),
# the clear state bit into the counter's asynchronous resets (released while the
# counter holds), and the count into the reference domain (read while the counter
# has been still for at least 15 clk_div cycles).
set_clock_groups -asynchronous -group clk_ref -group clk_div

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set data_inputs [get_ports {target[*] override_en code_override[*] window_short}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk_ref -max 6.25 $data_inputs
set_input_delay -clock clk_ref -min 0 $data_inputs
set_output_delay -clock clk_ref -max 6.25 [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]

# rst_n asserts asynchronously and is released through reset_meta and reset_n,
# and cal_start is sampled by start_meta and start_sync. en joins rst_n and opens
# the clock gate, whose latch takes it while clk_ref is low, so the logic leaves
# reset through the same two flops. None of them comes from the reference
# domain, so none keeps a timed path from its port.
set asynchronous_inputs [get_ports {rst_n en cal_start}]
set_input_delay -clock clk_ref 0 $asynchronous_inputs
set_false_path -from $asynchronous_inputs
