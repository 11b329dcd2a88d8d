# bufh_4: low-leakage (pfet_01v8_hvt) two-stage buffer, drive 4
describe "Low-leakage buffer, drive 4 (two inverter stages, pfet_01v8_hvt, stage ratio about 3): X = A."
footprint buf
drive 4
nearest_hd sky130_fd_sc_hd__buf_4
input A
output X -function "A"
arc A X positive_unate
