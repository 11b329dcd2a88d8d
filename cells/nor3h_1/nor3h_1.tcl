# nor3h_1: low-leakage flavour of nor3_1 (template/flavour.tcl): nor3_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# pfets stay 2.10 (series stack, full height), the widest the template holds.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   150.6 / 97.9, 0.16  |  196.9 / 98.0, 0.00758  |  kit nor3_1 395.1 / 103.9, 0.00785
nl::flavour nor3h_1 nor3_1 {hvt 1}
