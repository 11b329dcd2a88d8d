# xnor2h_1: low-leakage flavour of xnor2_1 (pfet_01v8_hvt): its pins, arcs and footprint
like xnor2_1
describe "Low-leakage two-input XNOR (pfet_01v8_hvt), drive 1: Y = !(A^B) (NAND2 P = !(A&B) feeding OAI21 Y = !((A|B) & P))."
