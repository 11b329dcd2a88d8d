# aoi22_1: AND-OR-INVERT 2-2, drive 1.  Each arc's -when is its first state;
# the characterizer measures every state of the other pair that lets the pin
# switch Y (char::arc_states) and writes the slowest, entry by entry.
describe "AND-OR-INVERT, drive 1: Y = !((A1&A2)|(B1&B2))."
footprint aoi22
drive 1
nearest_hd sky130_fd_sc_hd__a22oi_1
foreach p {A1 A2 B1 B2} { input $p }
output Y -function "!((A1&A2)|(B1&B2))"
arc A1 Y negative_unate -when {A2 1 B1 1 B2 0}
arc A2 Y negative_unate -when {A1 1 B1 1 B2 0}
arc B1 Y negative_unate -when {B2 1 A1 1 A2 0}
arc B2 Y negative_unate -when {B1 1 A1 1 A2 0}
