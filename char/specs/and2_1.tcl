# and2_1: two-input AND, drive 1 (nand2 driving an inv_1-sized inverter)
describe "Two-input AND, drive 1: X = A&B (a NAND2 driving an inverter)."
footprint and2
drive 1
nearest_hd sky130_fd_sc_hd__and2_1
input A
input B
output X -function "A&B"
arc A X positive_unate -when {B 1}
arc B X positive_unate -when {A 1}
