# clkinv_4: clock inverter, drive 4, rise and fall balanced at tt
describe "Clock inverter, drive 4, pfet sized for equal rise and fall delay at tt: Y = !A."
footprint clkinv
drive 4
nearest_hd sky130_fd_sc_hd__clkinv_4
clock_cell -balance 0.02
input A
output Y -function "!A"
arc A Y negative_unate
