describe "sky130_fd_sc_hd__nand3_1"
drive 1
foreach p {A B C} { input $p }
output Y -function "!(A&B&C)"
arc A Y negative_unate -when {B 1 C 1}
