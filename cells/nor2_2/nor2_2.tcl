# nor2_2: Y = !(A|B), drive 2, two fingers an input (order A A B B).
#  wp 2.10 per finger: A's two pfets (4.20) in series with B's, the widest the
#      template holds (2.105).
#  wn 0.65 per finger: A's two nfets (1.30, inv_2's) pull Y down.
#  Measured (tclsh char/sizing.tcl nor2_2 tt_025C_1v80 ..., schematic, slew
#  0.1225 ns, load 17.32 fF), worst arc rise / fall ps, Cin fF (mean A, B):
#      wn 0.65 wp 1.00: 167.0 / 83.9, 4.26    wn 0.65 wp 2.10: 109.2 / 92.6, 6.70
#      wn 0.65 wp 1.50: 129.8 / 88.0, 5.36    wn 0.82 wp 2.10: 110.3 / 80.6, 7.21
#  A wider nfet only speeds up the edge that is already the faster one.
nl::cell_gate2f nor2_2 nor {wn 0.65 wp 2.10}
