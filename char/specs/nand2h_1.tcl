# nand2h_1: low-leakage flavour of nand2_1 (pfet_01v8_hvt): its pins, arcs and footprint
like nand2_1
describe "Low-leakage two-input NAND (pfet_01v8_hvt), drive 1: Y = !(A&B)."
