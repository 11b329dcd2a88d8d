# invh_4: low-leakage (pfet_01v8_hvt) inverter, drive 4 (loads on the table axis scale with the drive)
describe "Low-leakage inverter (pfet_01v8_hvt), drive 4: Y = !A."
footprint inv
drive 4
nearest_hd sky130_fd_sc_hd__inv_4
input A
output Y -function "!A"
arc A Y negative_unate
