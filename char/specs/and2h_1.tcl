# and2h_1: low-leakage flavour of and2_1 (pfet_01v8_hvt): its pins, arcs and footprint
like and2_1
describe "Low-leakage two-input AND (pfet_01v8_hvt), drive 1: X = A&B (a NAND2 driving an inverter)."
