describe "sky130_fd_sc_hd__nand2_1"
drive 1
foreach p {A B} { input $p }
output Y -function "!(A&B)"
arc A Y negative_unate -when {B 1}
