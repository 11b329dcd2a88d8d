describe "sky130_fd_sc_hd__inv_8"
drive 8
input A
output Y -function "!A"
arc A Y negative_unate
