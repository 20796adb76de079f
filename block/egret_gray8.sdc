# The block is combinational: a virtual clock times every path from input to output.
create_clock -name vclk -period 5.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
