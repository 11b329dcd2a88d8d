# tiehi: constant 1; the output is a pfet drain whose gate is held low by a
# diode-connected nfet, so no signal net ever reaches a gate.
describe "Tie-high: HI = 1 through a pfet whose gate a diode-connected nfet holds low."
footprint tiehi
physical tie
nearest_hd sky130_fd_sc_hd__conb_1
output HI -function "1"
