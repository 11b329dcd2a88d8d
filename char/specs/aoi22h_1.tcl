# aoi22h_1: low-leakage flavour of aoi22_1 (pfet_01v8_hvt): its pins, arcs and footprint
like aoi22_1
describe "Low-leakage AND-OR-INVERT (pfet_01v8_hvt), drive 1: Y = !((A1&A2)|(B1&B2))."
