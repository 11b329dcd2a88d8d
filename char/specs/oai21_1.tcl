# oai21_1: OR-AND-INVERT 2-1, drive 1.  B1's arc is measured with one of A1/A2
# high (the pull-down then runs through B1 and one A nfet: the slower case).
describe "OR-AND-INVERT, drive 1: Y = !((A1|A2)&B1)."
footprint oai21
drive 1
nearest_hd sky130_fd_sc_hd__o21ai_1
foreach p {A1 A2 B1} { input $p }
output Y -function "!((A1|A2)&B1)"
arc A1 Y negative_unate -when {A2 0 B1 1}
arc A2 Y negative_unate -when {A1 0 B1 1}
arc B1 Y negative_unate -when {A1 1 A2 0}
