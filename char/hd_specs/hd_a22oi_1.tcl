describe "sky130_fd_sc_hd__a22oi_1"
drive 1
foreach p {A1 A2 B1 B2} { input $p }
output Y -function "!((A1&A2)|(B1&B2))"
arc A1 Y negative_unate -when {A2 1 B1 1 B2 0}
