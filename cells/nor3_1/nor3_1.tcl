# nor3_1: Y = !(A|B|C), drive 1.
#  wp 2.10: three pfets in series, the widest the template holds (2.105).
#  wn 0.65: each nfet alone pulls Y down: inv_1's nfet; the Y bar over the
#      nfets allows up to 0.825, but the rise is the worst edge either way.
#  Measured (tclsh char/sizing.tcl nor3_1 tt_025C_1v80 ..., schematic, slew
#  0.1225 ns, load 8.66 fF), worst arc rise / fall ps, Cin fF of A:
#      wn 0.65 wp 1.50: 185.8 / 94.1, 2.69    wn 0.65 wp 2.10: 153.1 / 100.5, 3.37
#      wn 0.82 wp 2.10: 155.5 / 87.6, 3.62
nl::cell_stack nor3_1 nor 3 {wn 0.65 wp 2.10}
