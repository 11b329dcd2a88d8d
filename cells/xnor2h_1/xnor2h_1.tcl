# xnor2h_1: low-leakage flavour of xnor2_1 (template/flavour.tcl): xnor2_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# G0's pfet (the NAND's B) 1.73 -> 2.10, free of the bars; G1, G2 stay at
# the bar's limit (1.73), G3, G4 at 2.10.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   141.8 / 166.2, 0.9  |  160.3 / 193.1, 0.0166  |  kit xnor2_1 191.5 / 196.6, 0.0168
nl::flavour xnor2h_1 xnor2_1 {hvt 1 wp1 2.10}
