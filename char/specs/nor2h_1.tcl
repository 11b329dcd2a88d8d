# nor2h_1: low-leakage flavour of nor2_1 (pfet_01v8_hvt): its pins, arcs and footprint
like nor2_1
describe "Low-leakage two-input NOR (pfet_01v8_hvt), drive 1: Y = !(A|B)."
