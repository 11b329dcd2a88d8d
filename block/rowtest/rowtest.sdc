# rowtest constraints: a combinational block timed against a virtual clock.
# 2.0 ns is a target for eight stages (inv_1 ... buf_16) driving 20 fF.
create_clock -name vclk -period 2.0
set_input_delay  0.20 -clock vclk [all_inputs]
set_output_delay 0.20 -clock vclk [all_outputs]
set_input_transition 0.10 [all_inputs]
set_load 0.020 [all_outputs]
