# nand2h_2: low-leakage flavour of nand2_2 (pfet_01v8_hvt): its pins, arcs and footprint
like nand2_2
describe "Low-leakage two-input NAND (pfet_01v8_hvt), drive 2: Y = !(A&B)."
