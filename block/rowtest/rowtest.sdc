# rowtest constraints: the register chains clocked by clk; the combinational
# lanes timed against the same clock through input and output delays.
# 2.0 ns is a target for eight stages (inv_1 ... buf_16) driving 20 fF.
create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay  0.20 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.20 -clock clk [all_outputs]
set_input_transition 0.10 [all_inputs]
set_load 0.020 [all_outputs]
