describe "sky130_fd_sc_hd__inv_4"
drive 4
input A
output Y -function "!A"
arc A Y negative_unate
