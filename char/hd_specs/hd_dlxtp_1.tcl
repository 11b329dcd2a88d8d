describe "sky130_fd_sc_hd__dlxtp_1"
drive 1
grid {0 2 3 4 6}
phase 4
input D
input GATE -clock 1
output Q -function "IQ"
latch IQ IQN -enable GATE -data D
arc D Q positive_unate -when {GATE 1}
