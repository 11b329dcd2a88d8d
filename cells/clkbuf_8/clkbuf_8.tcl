# clkbuf_8: clock buffer, drive 8, rise and fall delay equal at tt.
# Output stage: eight fingers of 0.65 / 1.70 (clkinv_4's finger narrowed until
# rise and fall agree again after the full extraction of 0135978);
# first stage: two fingers of 0.65 / 2.10 (stage ratio 4, pfet widest finger).
# Measured at tt_025C_1v80 (slew 0.1225 ns, 69.3 fF, extracted with R and C,
# char/sweep.tcl), A->X rise / fall delay (ratio):
#   stage 1 2 x 0.65 / 2 x 1.00   167.4 / 240.1 ps (0.70)
#   stage 1 2 x 0.65 / 2 x 1.50   169.1 / 197.8 ps (0.86)
#   stage 1 2 x 0.65 / 2 x 1.90   170.3 / 179.9 ps (0.95)
#   stage 1 2 x 0.65 / 2 x 2.10   170.9 / 173.1 ps (0.987)  (before 0135978)
#   stage 1 1 x 1.30 / 1 x 2.10   166.6 / 239.6 ps (0.70)
# Re-measured after 0135978 (internal nets get R), stage 1 2 x 0.65 / 2 x 2.10,
# output stage pfets (tclsh char/sweep.tcl clkbuf_8 GENLINE..., same point):
#   wp2 1.90   174.7 / 180.0 ps (0.971)
#   wp2 1.80   174.7 / 177.2 ps (0.986)
#   wp2 1.75   174.7 / 175.8 ps (0.994)
#   wp2 1.70   174.8 / 174.5 ps (1.002)  <- chosen
nl::cell_buf clkbuf_8 {nf1 2 wn1 0.65 wp1 2.10  nf2 8 wn2 0.65 wp2 1.70}
