describe "sky130_fd_sc_hd__nand4_1"
drive 1
foreach p {A B C D} { input $p }
output Y -function "!(A&B&C&D)"
arc A Y negative_unate -when {B 1 C 1 D 1}
