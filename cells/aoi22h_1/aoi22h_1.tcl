# aoi22h_1: low-leakage flavour of aoi22_1 (template/flavour.tcl): aoi22_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# pfets stay 2.10 (full height), the widest the template holds.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   132.2 / 108.5, 0.366  |  170.1 / 109.0, 0.0118  |  kit a22oi_1 354.1 / 138.4, 0.012
nl::flavour aoi22h_1 aoi22_1 {hvt 1}
