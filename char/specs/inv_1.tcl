# inv_1: inverter, drive 1 (loads on the table axis scale with the drive)
describe "Inverter, drive 1: Y = !A."
footprint inv
drive 1
nearest_hd sky130_fd_sc_hd__inv_1
input A
output Y -function "!A"
arc A Y negative_unate
