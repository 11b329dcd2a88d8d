# bufh_1: low-leakage flavour of buf_1 (template/flavour.tcl): buf_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# Both stages get invh_1's pfet (1.00 -> 1.50): each stage's rise back to
# inv_1's, for the same 5 sites.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   135.6 / 136.0, 0.511  |  138.9 / 148.8, 0.00916  |  kit buf_1 172.3 / 161.6, 0.00923
nl::flavour bufh_1 buf_1 {hvt 1 wp1 1.50 wp2 1.50}
