# bufh_8: low-leakage flavour of buf_8 (pfet_01v8_hvt): its pins, arcs and footprint
like buf_8
describe "Low-leakage buffer (pfet_01v8_hvt), drive 8 (two inverter stages, stage ratio 4): X = A."
