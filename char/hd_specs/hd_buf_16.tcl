describe "sky130_fd_sc_hd__buf_16"
drive 16
input A
output X -function "A"
arc A X positive_unate
