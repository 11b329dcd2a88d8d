# nand2_2: two-input NAND, drive 2 (two fingers an input)
describe "Two-input NAND, drive 2: Y = !(A&B)."
footprint nand2
drive 2
nearest_hd sky130_fd_sc_hd__nand2_2
input A
input B
output Y -function "!(A&B)"
arc A Y negative_unate -when {B 1}
arc B Y negative_unate -when {A 1}
