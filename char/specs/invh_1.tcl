# invh_1: low-leakage (pfet_01v8_hvt) inverter, drive 1 (loads on the table axis scale with the drive)
describe "Low-leakage inverter (pfet_01v8_hvt), drive 1: Y = !A."
footprint inv
drive 1
nearest_hd sky130_fd_sc_hd__inv_1
input A
output Y -function "!A"
arc A Y negative_unate
