describe "sky130_fd_sc_hd__buf_1"
drive 1
input A
output X -function "A"
arc A X positive_unate
