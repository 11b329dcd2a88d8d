# nor2h_1: low-leakage flavour of nor2_1 (template/flavour.tcl): nor2_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# pfets stay 1.50: the series stack is already the widest under the Y bar
# (wp <= 1.505, template/logic.tcl).
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   141.1 / 92.2, 0.212  |  181.8 / 92.3, 0.00658  |  kit nor2_1 246.7 / 93.2, 0.00671
nl::flavour nor2h_1 nor2_1 {hvt 1}
