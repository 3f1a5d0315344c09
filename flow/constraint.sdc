create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# kit buffers drive every input
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# processor, synchronous to clk; both go through synchronisers
set_input_delay -max 2000 -clock clk [get_ports {rst_n rearm}]
set_input_delay -min 0 -clock clk [get_ports {rst_n rearm}]

# analog flag, asynchronous
# two-flop synchroniser: bound, no hold
set_input_delay 0 -clock clk [get_ports flag_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports flag_n]
set_false_path -hold -from [get_ports flag_n]

# to kit buffers at the analog cell
# load: buf_8 input and wire
set_output_delay -max 2000 -clock clk [get_ports {det_rst code[*] done armed armed_valid}]
set_output_delay -min 0 -clock clk [get_ports {det_rst code[*] done armed armed_valid}]
set_load 0.01 [all_outputs]

# processor interrupt, asynchronous
# clock only as reference, bound from flag_n and done
set_output_delay 0 -clock clk [get_ports event_n]
set_max_delay 5 -to [get_ports event_n]
