# clkbufh_4: low-leakage flavour of clkbuf_4 (template/flavour.tcl): clkbuf_4's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# A clock buffer must keep equal rise and fall (clock_cell -balance 0.02,
# char/balance.tcl).  X falls on stage 1's (hvt) pfet, already at the widest
# finger (2.10); the output stage's pfets are narrowed 1.90 -> 1.50 instead,
# which slows X's rise and lightens stage 1's load until the edges agree.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 34.6 fF, extracted with R and C,
# char/sweep.tcl), A->X rise / fall ps (ratio), mean leakage nW:
#   clkbuf_4 (svt)         172.6 / 175.3, 1.66
#   hvt, wp2 1.90 -> 2.10  187.0 / 206.9 (0.90), 0.0223
#   hvt, wp2 1.70          188.7 / 195.4 (0.966), 0.0226
#   hvt, wp2 1.50          191.6 / 189.7 (1.010), 0.0228  <- chosen
#   hvt, wp2 1.30          196.7 / 183.8 (1.070), 0.023
#   kit clkbuf_4           218.1 / 234.2, 0.0231
nl::flavour clkbufh_4 clkbuf_4 {hvt 1 wp2 1.50}
