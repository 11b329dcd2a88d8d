# nand4_1: four-input NAND, drive 1 (series nfets full height, parallel pfets)
describe "Four-input NAND, drive 1: Y = !(A&B&C&D)."
footprint nand4
drive 1
nearest_hd sky130_fd_sc_hd__nand4_1
foreach p {A B C D} { input $p }
output Y -function "!(A&B&C&D)"
arc A Y negative_unate -when {B 1 C 1 D 1}
arc B Y negative_unate -when {A 1 C 1 D 1}
arc C Y negative_unate -when {A 1 B 1 D 1}
arc D Y negative_unate -when {A 1 B 1 C 1}
