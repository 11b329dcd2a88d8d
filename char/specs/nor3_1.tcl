# nor3_1: three-input NOR, drive 1 (series pfets full height, parallel nfets)
describe "Three-input NOR, drive 1: Y = !(A|B|C)."
footprint nor3
drive 1
nearest_hd sky130_fd_sc_hd__nor3_1
foreach p {A B C} { input $p }
output Y -function "!(A|B|C)"
arc A Y negative_unate -when {B 0 C 0}
arc B Y negative_unate -when {A 0 C 0}
arc C Y negative_unate -when {A 0 B 0}
