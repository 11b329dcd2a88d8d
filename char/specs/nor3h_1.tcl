# nor3h_1: low-leakage flavour of nor3_1 (pfet_01v8_hvt): its pins, arcs and footprint
like nor3_1
describe "Low-leakage three-input NOR (pfet_01v8_hvt), drive 1: Y = !(A|B|C)."
