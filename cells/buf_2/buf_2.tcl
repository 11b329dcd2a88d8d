# buf_2: inv_1 (nfet 0.65 / pfet 1.00) driving inv_2 (one tall finger of
# 1.30 / 2.00: the 16-track height holds it without extra width), drive 2,
# stage ratio 2.  Measured at tt_025C_1v80 (slew 0.1225 ns, 17.3 fF, extracted
# with R and C, char/sweep.tcl), A->X rise / fall delay:
#   stage 1 pfet 1.00, stage 2 pfet 2.00   151.7 / 156.0 ps  <- chosen
#   stage 1 pfet 1.50                      154.1 / 136.9 ps  (rise, the slower edge, worse)
#   stage 2 pfet 2.10                      149.6 / 157.3 ps  (fall worse)
nl::cell_buf buf_2 {nf1 1 wn1 0.65 wp1 1.00  nf2 1 wn2 1.30 wp2 2.00}
