# clkbufh_8: low-leakage flavour of clkbuf_8 (template/flavour.tcl): clkbuf_8's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# Balanced as clkbufh_4: stage 1's pfets stay at 2.10, the output stage's
# narrowed 1.90 -> 1.60 until rise and fall agree (clock_cell -balance 0.02).
# Measured at tt_025C_1v80 (slew 0.1225 ns, 69.3 fF, extracted with R and C,
# char/sweep.tcl), A->X rise / fall ps (ratio), mean leakage nW:
#   clkbuf_8 (svt)         174.7 / 180.0, 3.31
#   hvt, wp2 1.90 -> 2.10  190.9 / 210.0 (0.91), 0.0445
#   hvt, wp2 1.40          196.7 / 188.4 (1.044), 0.0458
#   hvt, wp2 1.50          195.2 / 191.6 (1.019), 0.0456
#   hvt, wp2 1.60          194.1 / 194.7 (0.997), 0.0454  <- chosen
#   kit clkbuf_8           221.7 / 233.5, 0.0462
nl::flavour clkbufh_8 clkbuf_8 {hvt 1 wp2 1.60}
