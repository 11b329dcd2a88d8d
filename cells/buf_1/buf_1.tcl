# buf_1: two inv_1 stages (nfet 0.65 / pfet 1.00 each), drive 1.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF, extracted with R and C,
# char/sweep.tcl), A->X rise / fall delay:
#   stage 2 pfet 1.00    141.0 / 141.9 ps  <- chosen: the slower edge is the fastest
#   stage 2 pfet 1.50    123.0 / 149.2 ps     (a wider output pfet loads stage 1)
#   stage 1 pfet 1.50    143.7 / 126.6 ps
# 0.65 is the narrowest nfet with two licons per S/D column (template/builder.tcl),
# so neither stage can be smaller; the cell is the 3-site pitch plus one stage.
nl::cell_buf buf_1 {nf1 1 wn1 0.65 wp1 1.00  nf2 1 wn2 0.65 wp2 1.00}
