# xnor2_1: two-input XNOR, drive 1 (NAND2 feeding OAI21).  Each input has a
# negative arc (the other input low) and a positive one (the other high).
describe "Two-input XNOR, drive 1: Y = !(A^B) (NAND2 P = !(A&B) feeding OAI21 Y = !((A|B) & P))."
footprint xnor2
drive 1
nearest_hd sky130_fd_sc_hd__xnor2_1
input A
input B
output Y -function "!(A^B)"
arc A Y negative_unate -when {B 0}
arc A Y positive_unate -when {B 1}
arc B Y negative_unate -when {A 0}
arc B Y positive_unate -when {A 1}
