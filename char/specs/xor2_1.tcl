# xor2_1: two-input XOR, drive 1 (NOR2 feeding AOI21).  Each input has a
# positive arc (the other input low) and a negative one (the other high),
# as the kit's xor2_1 has.
describe "Two-input XOR, drive 1: Y = A^B (NOR2 N = !(A|B) feeding AOI21 Y = !(A&B | N))."
footprint xor2
drive 1
nearest_hd sky130_fd_sc_hd__xor2_1
input A
input B
output Y -function "A^B"
arc A Y positive_unate -when {B 0}
arc A Y negative_unate -when {B 1}
arc B Y positive_unate -when {A 0}
arc B Y negative_unate -when {A 1}
