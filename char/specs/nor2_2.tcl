# nor2_2: two-input NOR, drive 2 (two fingers an input)
describe "Two-input NOR, drive 2: Y = !(A|B)."
footprint nor2
drive 2
nearest_hd sky130_fd_sc_hd__nor2_2
input A
input B
output Y -function "!(A|B)"
arc A Y negative_unate -when {B 0}
arc B Y negative_unate -when {A 0}
