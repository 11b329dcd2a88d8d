# nor2h_2: low-leakage flavour of nor2_2 (pfet_01v8_hvt): its pins, arcs and footprint
like nor2_2
describe "Low-leakage two-input NOR (pfet_01v8_hvt), drive 2: Y = !(A|B)."
