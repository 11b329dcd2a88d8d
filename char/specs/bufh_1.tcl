# bufh_1: low-leakage flavour of buf_1 (pfet_01v8_hvt): its pins, arcs and footprint
like buf_1
describe "Low-leakage buffer (pfet_01v8_hvt), drive 1 (two inverter stages): X = A."
