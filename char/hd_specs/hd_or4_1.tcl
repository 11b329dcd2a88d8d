describe "sky130_fd_sc_hd__or4_1"
drive 1
grid {0 2 3 4 6}
foreach p {A B C D} { input $p }
output X -function "A|B|C|D"
arc A X positive_unate
