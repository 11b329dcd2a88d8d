describe "sky130_fd_sc_hd__a21oi_1"
drive 1
foreach p {A1 A2 B1} { input $p }
output Y -function "!((A1&A2)|B1)"
arc A1 Y negative_unate -when {A2 1 B1 0}
