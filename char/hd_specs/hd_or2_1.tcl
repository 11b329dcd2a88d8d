describe "sky130_fd_sc_hd__or2_1"
drive 1
foreach p {A B} { input $p }
output X -function "A|B"
arc A X positive_unate -when {B 0}
