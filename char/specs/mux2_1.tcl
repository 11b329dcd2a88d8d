# mux2_1: 2:1 mux, drive 1 (S inverter, AOI22, output inverter).  S has a
# positive arc (A0 low, A1 high) and a negative one (A0 high, A1 low).  A0's
# and A1's arcs are measured with the other data input low and high
# (char::arc_states), the slower written entry by entry.
describe "2:1 multiplexer, drive 1: X = S ? A1 : A0 (SN = !S; AOI22 Y = !(A0&SN | A1&S); X = !Y)."
footprint mux2
drive 1
nearest_hd sky130_fd_sc_hd__mux2_1
input A0
input A1
input S
output X -function "(A0&!S)|(A1&S)"
arc A0 X positive_unate -when {S 0}
arc A1 X positive_unate -when {S 1}
arc S X positive_unate -when {A0 0 A1 1}
arc S X negative_unate -when {A0 1 A1 0}
