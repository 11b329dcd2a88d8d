# inv_2: inverter, drive 2 (loads on the table axis scale with the drive)
describe "Inverter, drive 2: Y = !A."
footprint inv
drive 2
nearest_hd sky130_fd_sc_hd__inv_2
input A
output Y -function "!A"
arc A Y negative_unate
