# nand3_1: three-input NAND, drive 1 (series nfets full height, parallel pfets)
describe "Three-input NAND, drive 1: Y = !(A&B&C)."
footprint nand3
drive 1
nearest_hd sky130_fd_sc_hd__nand3_1
foreach p {A B C} { input $p }
output Y -function "!(A&B&C)"
arc A Y negative_unate -when {B 1 C 1}
arc B Y negative_unate -when {A 1 C 1}
arc C Y negative_unate -when {A 1 B 1}
