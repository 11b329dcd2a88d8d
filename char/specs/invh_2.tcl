# invh_2: low-leakage flavour of inv_2 (pfet_01v8_hvt): its pins, arcs and footprint
like inv_2
describe "Low-leakage inverter (pfet_01v8_hvt), drive 2: Y = !A."
