# aoi21_1: AND-OR-INVERT 2-1, drive 1.  B1's arc is measured with one of A1/A2
# high (the pull-up then runs through B1 and one A pfet: the slower case).
describe "AND-OR-INVERT, drive 1: Y = !((A1&A2)|B1)."
footprint aoi21
drive 1
nearest_hd sky130_fd_sc_hd__a21oi_1
foreach p {A1 A2 B1} { input $p }
output Y -function "!((A1&A2)|B1)"
arc A1 Y negative_unate -when {A2 1 B1 0}
arc A2 Y negative_unate -when {A1 1 B1 0}
arc B1 Y negative_unate -when {A1 1 A2 0}
