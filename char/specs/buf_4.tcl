# buf_4: two-stage buffer, drive 4
describe "Buffer, drive 4 (two inverter stages, stage ratio 4): X = A."
footprint buf
drive 4
nearest_hd sky130_fd_sc_hd__buf_4
input A
output X -function "A"
arc A X positive_unate
