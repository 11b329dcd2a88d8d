# buf_16: two-stage buffer, drive 16
describe "Buffer, drive 16 (two inverter stages, stage ratio 4): X = A."
footprint buf
drive 16
nearest_hd sky130_fd_sc_hd__buf_16
input A
output X -function "A"
arc A X positive_unate
