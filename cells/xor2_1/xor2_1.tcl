# xor2_1: Y = A ^ B, drive 1: NOR2 (N = !(A|B)) feeding AOI21 (Y = !(A&B | N)),
# template/xormux.tcl.  Groups (per device W, nfet / pfet):
#   G0 (B of the NOR)                              0.82 / 1.70
#   G1, G2 (B of the AOI, A of the NOR)            1.05 / 1.73
#   G3, G4 (A of the AOI, N)                       1.05 / 1.73
# 1.05 / 1.73 are the widest the li1 bars under and over the band allow on
# those columns (nfet <= 1.055, pfet <= 1.735).  Y rises through two pfets
# in series (A or B, then N), so the pfets are as wide as the bars let them.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF, extracted with R and C,
# char/sweep.tcl), the slowest of the eight edges (A->Y rise with B low):
#   all 0.82 / 1.50                         207.1 ps
#   G0 0.65/1.50, G1-G4 0.82/1.73           194.0 ps
#   G0 0.82/1.70, G1-G4 1.05/1.73           190.2 ps  <- chosen
#   G0 0.82/2.10, G1-G4 1.05/1.73           193.4 ps
#   all 1.05 / 1.73                         191.5 ps
# Wider nfets only speed the falls (already 102-188 ps) at more input
# capacitance (8.35 fF on A).
nl::cell_xor2 xor2_1 xor {wn1 0.82 wp1 1.70  wn2 1.05 wp2 1.73  wn3 1.05 wp3 1.73}
