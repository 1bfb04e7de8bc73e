# bist_seq at the 1.024 MHz sampling clock
current_design bist_seq

set clk_period 976.5625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pins driven and loaded by kit cells
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DOUT is valid from 50 ns after the rising edge; the sequencer takes it on the falling edge
set_input_delay 60 -clock clk [get_ports dout]

# TM and RSTN come from the tester at any time and pass two-flop synchronisers
set_input_delay 0 -clock clk [get_ports {tm rstn}]
set_false_path -from [get_ports {tm rstn}]

# The switch decoder takes TE, TP and RST in the phase after the falling edge that launches them,
# and the tester reads PASS and DONE on a later cycle; 100 ns is kept in hand before the rising edge
set_output_delay 100 -clock clk [all_outputs]
