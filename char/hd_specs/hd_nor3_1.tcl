describe "sky130_fd_sc_hd__nor3_1"
drive 1
foreach p {A B C} { input $p }
output Y -function "!(A|B|C)"
arc A Y negative_unate -when {B 0 C 0}
