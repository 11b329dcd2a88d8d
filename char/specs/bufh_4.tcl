# bufh_4: low-leakage flavour of buf_4 (pfet_01v8_hvt): its pins, arcs and footprint
like buf_4
describe "Low-leakage buffer, drive 4 (two inverter stages, pfet_01v8_hvt, stage ratio about 3): X = A."
