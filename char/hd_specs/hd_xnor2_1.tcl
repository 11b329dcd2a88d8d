describe "sky130_fd_sc_hd__xnor2_1"
drive 1
grid {0 2 3 4 6}
input A
input B
output Y -function "!(A^B)"
arc A Y positive_unate -when {B 1}
