# xor2h_1: low-leakage flavour of xor2_1 (pfet_01v8_hvt): its pins, arcs and footprint
like xor2_1
describe "Low-leakage two-input XOR (pfet_01v8_hvt), drive 1: Y = A^B (NOR2 N = !(A|B) feeding AOI21 Y = !(A&B | N))."
