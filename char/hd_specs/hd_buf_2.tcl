describe "sky130_fd_sc_hd__buf_2"
drive 2
input A
output X -function "A"
arc A X positive_unate
