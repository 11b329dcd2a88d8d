# buf_1: two-stage buffer, drive 1
describe "Buffer, drive 1 (two inverter stages): X = A."
footprint buf
drive 1
nearest_hd sky130_fd_sc_hd__buf_1
input A
output X -function "A"
arc A X positive_unate
