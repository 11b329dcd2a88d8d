describe "sky130_fd_sc_hd__inv_2"
drive 2
input A
output Y -function "!A"
arc A Y negative_unate
