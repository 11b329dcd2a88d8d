# aoi21h_1: low-leakage flavour of aoi21_1 (pfet_01v8_hvt): its pins, arcs and footprint
like aoi21_1
describe "Low-leakage AND-OR-INVERT (pfet_01v8_hvt), drive 1: Y = !((A1&A2)|B1)."
