# inv_8: inverter, drive 8 (loads on the table axis scale with the drive)
describe "Inverter, drive 8: Y = !A."
footprint inv
drive 8
nearest_hd sky130_fd_sc_hd__inv_8
input A
output Y -function "!A"
arc A Y negative_unate
