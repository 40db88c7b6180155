current_design sequencer

create_clock -name clk -period 500 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BENCH SIDE
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs] ;# buf_2 input and its wire

# ASYNCHRONOUS CONTROLS
# en and rst_n clear every register at any time. A release near a clock edge is
# absorbed by the two-flop synchroniser, and the counter sees no gated edge until
# a period later, so removal is left untimed and only the spread of the clear is
# bounded.
set controls [get_ports {en rst_n}]
set_input_delay 0 -clock clk $controls
set_max_delay 5 -ignore_clock_latency -from $controls
set_false_path -hold -from $controls

# OUTPUTS
# hold and dvalid are read by the filter and the receiver without a clock, so
# they need only settle well inside the period.
set outputs [get_ports {hold dvalid}]
set_output_delay -max 100 -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
