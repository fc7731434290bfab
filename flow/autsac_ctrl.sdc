# Timing of the control logic: 50 MHz with a 5 % derate, at the slow and fast corners of the flow
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# dout comes from the latch's hold stage, which decides within 5 ns of each strobe edge, rising and
# falling; 8 ns leaves it margin, and it holds for at least 1 ns after the next strobe. The falling
# edge's delay is added to the rising one's, so the half-clock paths into both capture flops are timed.
# start comes from the array's sequencer on the same clock.
set_input_delay -max 8.0 -clock clk [get_ports dout]
set_input_delay -min 1.0 -clock clk [get_ports dout]
set_input_delay -max 8.0 -clock clk -clock_fall -add_delay [get_ports dout]
set_input_delay -min 1.0 -clock clk -clock_fall -add_delay [get_ports dout]
set_input_delay -max 4.0 -clock clk [get_ports {start rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {start rst_n}]

# The channel's transistor buffers take az, samp, en and ramp_run; the code goes to the column readout
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
