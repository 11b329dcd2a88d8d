describe "sky130_fd_sc_hd__xor2_1"
drive 1
input A
input B
output X -function "A^B"
arc A X positive_unate -when {B 0}
arc A X negative_unate -when {B 1}
arc B X positive_unate -when {A 0}
arc B X negative_unate -when {A 1}
