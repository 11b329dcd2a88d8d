describe "sky130_fd_sc_hd__inv_1"
drive 1
input A
output Y -function "!A"
arc A Y negative_unate
