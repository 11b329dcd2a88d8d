# bufh_8: low-leakage flavour of buf_8 (template/flavour.tcl): buf_8's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# Both stages' pfets 2.00 -> 2.10, the widest finger.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   175.5 / 194.3, 1.68  |  196.3 / 223.1, 0.0235  |  kit buf_8 186.5 / 197.2, 0.0516
nl::flavour bufh_8 buf_8 {hvt 1 wp1 2.10 wp2 2.10}
