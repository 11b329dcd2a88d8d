# and2h_1: low-leakage flavour of and2_1 (template/flavour.tcl): and2_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# pfets 1.50 -> 2.10 in both stages: and2's y0 bar runs over the nfets, so
# the p row holds the full 2.10.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   139.2 / 127.7, 0.736  |  151.2 / 144.2, 0.0116  |  kit and2_1 192.8 / 205.3, 0.0127
nl::flavour and2h_1 and2_1 {hvt 1 wp1 2.10 wp2 2.10}
