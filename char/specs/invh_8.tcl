# invh_8: low-leakage flavour of inv_8 (pfet_01v8_hvt): its pins, arcs and footprint
like inv_8
describe "Low-leakage inverter (pfet_01v8_hvt), drive 8: Y = !A."
