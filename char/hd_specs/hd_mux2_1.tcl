describe "sky130_fd_sc_hd__mux2_1"
drive 1
input A0
input A1
input S
output X -function "(A0&!S)|(A1&S)"
arc A0 X positive_unate -when {S 0}
arc A1 X positive_unate -when {S 1}
arc S X positive_unate -when {A0 0 A1 1}
arc S X negative_unate -when {A0 1 A1 0}
