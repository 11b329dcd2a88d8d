# nand2h_2: low-leakage flavour of nand2_2 (template/flavour.tcl): nand2_2's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# pfets 2.00 -> 2.10, the widest finger the template holds.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   91.1 / 94.6, 0.678  |  112.0 / 95.5, 0.0133  |  kit nand2_2 150.3 / 117.0, 0.0136
nl::flavour nand2h_2 nand2_2 {hvt 1 wp 2.10}
