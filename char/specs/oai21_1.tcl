# oai21_1: OR-AND-INVERT 2-1, drive 1.  Each arc's -when is its first state;
# the characterizer measures every state of A1/A2 that lets B1 switch Y (and
# so for each arc, char::arc_states) and writes the slowest, entry by entry.
describe "OR-AND-INVERT, drive 1: Y = !((A1|A2)&B1)."
footprint oai21
drive 1
nearest_hd sky130_fd_sc_hd__o21ai_1
foreach p {A1 A2 B1} { input $p }
output Y -function "!((A1|A2)&B1)"
arc A1 Y negative_unate -when {A2 0 B1 1}
arc A2 Y negative_unate -when {A1 0 B1 1}
arc B1 Y negative_unate -when {A1 1 A2 0}
