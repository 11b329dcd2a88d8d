# buf_8: two-stage buffer, drive 8
describe "Buffer, drive 8 (two inverter stages, stage ratio 4): X = A."
footprint buf
drive 8
nearest_hd sky130_fd_sc_hd__buf_8
input A
output X -function "A"
arc A X positive_unate
