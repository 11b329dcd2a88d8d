# or2h_1: low-leakage flavour of or2_1 (pfet_01v8_hvt): its pins, arcs and footprint
like or2_1
describe "Low-leakage two-input OR (pfet_01v8_hvt), drive 1: X = A|B (a NOR2 driving an inverter)."
