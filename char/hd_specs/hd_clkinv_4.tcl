describe "sky130_fd_sc_hd__clkinv_4"
drive 4
input A
output Y -function "!A"
arc A Y negative_unate
