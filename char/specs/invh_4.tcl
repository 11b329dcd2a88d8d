# invh_4: low-leakage flavour of inv_4 (pfet_01v8_hvt): its pins, arcs and footprint
like inv_4
describe "Low-leakage inverter (pfet_01v8_hvt), drive 4: Y = !A."
