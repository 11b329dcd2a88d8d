# or2_1: two-input OR, drive 1 (nor2 driving an inv_1-sized inverter)
describe "Two-input OR, drive 1: X = A|B (a NOR2 driving an inverter)."
footprint or2
drive 1
nearest_hd sky130_fd_sc_hd__or2_1
input A
input B
output X -function "A|B"
arc A X positive_unate -when {B 0}
arc B X positive_unate -when {A 0}
