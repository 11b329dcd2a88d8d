# nand2_2: Y = !(A&B), drive 2, two fingers an input (order A A B B).
#  wn 1.00 per finger: A's two nfets (2.00) in series with B's (2.00).
#  wp 2.00 per finger: A's two pfets (4.00) or B's pull Y up.
#  Measured (tclsh char/sizing.tcl nand2_2 tt_025C_1v80 ..., schematic, slew
#  0.1225 ns, load 17.32 fF), worst arc rise / fall ps, Cin fF (mean A, B):
#      wn 0.65 wp 1.00: 111.6 / 99.6, 4.24    wn 1.00 wp 1.50: 95.3 / 77.6, 6.38
#      wn 1.00 wp 1.00: 116.8 / 75.9, 5.27    wn 1.30 wp 1.50: 98.5 / 65.4, 7.28
#      wn 1.00 wp 2.00:  83.2 / 79.3, 7.49
#  1.00 / 2.00: the fastest worst edge, rise and fall within 5 %.
nl::cell_gate2f nand2_2 nand {wn 1.00 wp 2.00}
