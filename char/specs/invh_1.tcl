# invh_1: low-leakage flavour of inv_1 (pfet_01v8_hvt): its pins, arcs and footprint
like inv_1
describe "Low-leakage inverter (pfet_01v8_hvt), drive 1: Y = !A."
