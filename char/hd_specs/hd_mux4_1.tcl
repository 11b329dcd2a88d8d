describe "sky130_fd_sc_hd__mux4_1"
drive 1
grid {0 2 3 4 6}
foreach p {A0 A1 A2 A3 S0 S1} { input $p }
output X -function "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)"
arc A0 X positive_unate -when {S0 0 S1 0}
