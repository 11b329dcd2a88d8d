describe "sky130_fd_sc_hd__clkbuf_4"
drive 4
input A
output X -function "A"
arc A X positive_unate
