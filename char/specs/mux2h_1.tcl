# mux2h_1: low-leakage flavour of mux2_1 (pfet_01v8_hvt): its pins, arcs and footprint
like mux2_1
describe "Low-leakage 2:1 multiplexer (pfet_01v8_hvt), drive 1: X = S ? A1 : A0 (SN = !S; AOI22 Y = !(A0&SN | A1&S); X = !Y)."
