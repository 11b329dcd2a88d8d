# nor2_1: two-input NOR, drive 1 (decoder predecode gate)
describe "Two-input NOR, drive 1: Y = !(A|B)."
footprint nor2
drive 1
nearest_hd sky130_fd_sc_hd__nor2_1
input A
input B
output Y -function "!(A|B)"
arc A Y negative_unate -when {B 0}
arc B Y negative_unate -when {A 0}
