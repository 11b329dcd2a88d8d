describe "sky130_fd_sc_hd__clkbuf_8"
drive 8
input A
output X -function "A"
arc A X positive_unate
