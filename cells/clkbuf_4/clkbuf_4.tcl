# clkbuf_4: clock buffer, drive 4, rise and fall delay equal at tt.
# Output stage: clkinv_4's (4 fingers of 0.65 / 1.90, balanced on its own).
# First stage: one finger, nfet 0.65; its pfet sets the balance of the whole
# buffer (X rises on stage 1's fall and stage 2's rise).  Measured at
# tt_025C_1v80 (slew 0.1225 ns, 34.6 fF, extracted with R and C,
# char/sweep.tcl), A->X rise / fall delay (ratio):
#   stage 1 pfet 1.00    170.3 / 245.3 ps (0.69)
#   stage 1 pfet 1.50    172.4 / 201.8 ps (0.85)
#   stage 1 pfet 1.90    174.0 / 183.4 ps (0.95)
#   stage 1 pfet 2.10    174.9 / 176.4 ps (0.991)  <- chosen (widest one finger)
#   + nfet 0.63          177.6 / 176.3 ps (1.008)  (slower rise; 0.63 is the floor)
# Drive 4 and 8 (not 2): clkbuf_4 for the tree's branches and leaves and
# clkbuf_8 for its root and trunk (OpenROAD's CTS builds a tree from a root
# buffer and branch buffers); a clkbuf_2 would add little beside buf_2, whose
# rise and fall are already within 3 % (151.7 / 156.0 ps at tt).
nl::cell_buf clkbuf_4 {nf1 1 wn1 0.65 wp1 2.10  nf2 4 wn2 0.65 wp2 1.90}
