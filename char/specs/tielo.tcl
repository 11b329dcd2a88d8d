# tielo: constant 0 (mirror of tiehi)
describe "Tie-low: LO = 0 through an nfet whose gate a diode-connected pfet holds high."
footprint tielo
physical tie
nearest_hd sky130_fd_sc_hd__conb_1
output LO -function "0"
