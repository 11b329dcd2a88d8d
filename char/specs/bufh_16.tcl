# bufh_16: low-leakage flavour of buf_16 (pfet_01v8_hvt): its pins, arcs and footprint
like buf_16
describe "Low-leakage buffer (pfet_01v8_hvt), drive 16 (two inverter stages, stage ratio 4): X = A."
