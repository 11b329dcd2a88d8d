# clkbuf_8: clock buffer, drive 8, rise and fall balanced at tt
describe "Clock buffer, drive 8 (two inverter stages, pfets sized for equal rise and fall delay at tt): X = A."
footprint clkbuf
drive 8
nearest_hd sky130_fd_sc_hd__clkbuf_8
clock_cell -balance 0.02
input A
output X -function "A"
arc A X positive_unate
