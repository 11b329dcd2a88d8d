# clkbufh_4: low-leakage flavour of clkbuf_4 (pfet_01v8_hvt): its pins, arcs and footprint
like clkbuf_4
describe "Low-leakage clock buffer (pfet_01v8_hvt), drive 4 (two inverter stages, output-stage pfets sized for equal rise and fall delay at tt): X = A."
