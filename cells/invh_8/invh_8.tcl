# invh_8: low-leakage flavour of inv_8 (template/flavour.tcl): inv_8's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# pfets 4 x 2.00 -> 4 x 2.10, the widest finger the template holds.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   122.4 / 87.3, 1.35  |  148.3 / 87.5, 0.0188  |  kit inv_8 149.4 / 88.1, 0.0376
nl::flavour invh_8 inv_8 {hvt 1 wp 2.10}
