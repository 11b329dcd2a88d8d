# nand4h_1: low-leakage flavour of nand4_1 (pfet_01v8_hvt): its pins, arcs and footprint
like nand4_1
describe "Low-leakage four-input NAND (pfet_01v8_hvt), drive 1: Y = !(A&B&C&D)."
