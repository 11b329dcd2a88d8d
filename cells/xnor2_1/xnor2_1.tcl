# xnor2_1: Y = !(A ^ B), drive 1: NAND2 (P = !(A&B)) feeding OAI21
# (Y = !((A|B) & P)), the dual of xor2_1 (template/xormux.tcl).  Groups
# (per device W, nfet / pfet):
#   G0 (B of the NAND)                             1.05 / 1.73
#   G1, G2 (B of the OAI, A of the NAND)           1.05 / 1.73
#   G3, G4 (A of the OAI, P)                       1.05 / 2.10
# G1-G4 nfets and G1, G2 pfets at the widest the li1 bars allow (nfet <=
# 1.055, pfet <= 1.735); G3, G4 pfets (no bar crosses them) at the widest
# finger, 2.10: Y rises through the OAI's series pfets B then A.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF, extracted with R and C,
# char/sweep.tcl), the slowest of the eight edges (B->Y rise with A low):
#   all 0.82 / 1.50                         186.5 ps
#   chosen                                  172.6 ps
#   G0 pfet 1.00                            182.7 ps (B->Y fall with A high)
#   G0 nfet 1.40                            172.7 ps
nl::cell_xor2 xnor2_1 xnor {wn1 1.05 wp1 1.73  wn2 1.05 wp2 1.73  wn3 1.05 wp3 2.10}
