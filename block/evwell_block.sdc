# The block has no register yet, so a virtual clock times port to port.
set clk_period 2.0
create_clock -name vclk -period $clk_period

set_input_delay 0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_driving_cell -lib_cell ev_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
