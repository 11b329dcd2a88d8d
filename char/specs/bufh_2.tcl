# bufh_2: low-leakage flavour of buf_2 (pfet_01v8_hvt): its pins, arcs and footprint
like buf_2
describe "Low-leakage buffer (pfet_01v8_hvt), drive 2 (two inverter stages): X = A."
