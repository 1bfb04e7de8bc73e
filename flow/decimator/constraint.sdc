# Decimation filter at the 1.024 MHz sampling clock
current_design decimator

set clk_period 976.5625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pins driven and loaded by kit cells
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DOUT is valid from 50 ns after the rising edge; the filter takes it on the falling edge
set_input_delay 60 -clock clk [get_ports dout]

# MODE and RSTN come from outside at any time and pass two-flop synchronisers
set_input_delay 0 -clock clk [get_ports {mode[*] rstn}]
set_false_path -from [get_ports {mode[*] rstn}]

# The internal clear comes from a flop on the falling edge and releases the data path's resets, so it keeps no
# exception and gets recovery and removal checks

# The digital side may take WORD, VALID and SETTLING at the rising edge after the falling edge that launches
# them; 100 ns is kept in hand before it
set_output_delay 100 -clock clk [all_outputs]
