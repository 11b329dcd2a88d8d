# nand2_1: two-input NAND, drive 1
describe "Two-input NAND, drive 1: Y = !(A&B)."
footprint nand2
drive 1
nearest_hd sky130_fd_sc_hd__nand2_1
input A
input B
output Y -function "!(A&B)"
arc A Y negative_unate -when {B 1}
arc B Y negative_unate -when {A 1}
