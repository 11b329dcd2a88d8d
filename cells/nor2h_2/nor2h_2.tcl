# nor2h_2: low-leakage flavour of nor2_2 (template/flavour.tcl): nor2_2's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# pfets stay 2.10, the widest finger the template holds.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   117.8 / 92.3, 0.494  |  149.9 / 92.4, 0.0129  |  kit nor2_2 260.0 / 94.0, 0.0134
nl::flavour nor2h_2 nor2_2 {hvt 1}
