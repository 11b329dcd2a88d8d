# buf_2: two-stage buffer, drive 2
describe "Buffer, drive 2 (two inverter stages): X = A."
footprint buf
drive 2
nearest_hd sky130_fd_sc_hd__buf_2
input A
output X -function "A"
arc A X positive_unate
