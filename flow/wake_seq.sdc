# wake_seq: 2.56 MHz modulator clock, PD asynchronous

create_clock -name clk -period 390.625 [get_ports {in[0]}]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# outputs drive the macro's buffers to the switches
set_output_delay -clock clk -max 5 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# PD is asynchronous. Its release is synchronised and its assertion acts at once, so its paths
# (to the outputs, the flip-flops' resets and the clock gate) are bounded in delay and have no
# hold check. The bound counts the outputs' 5 ns too.
set_max_delay 10 -from [get_ports {in[1]}] -ignore_clock_latency
set_false_path -hold -from [get_ports {in[1]}]
