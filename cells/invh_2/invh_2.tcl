# invh_2: low-leakage flavour of inv_2 (template/flavour.tcl): inv_2's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# pfet 2.00 -> 2.10, the widest finger the template holds (pdiff 2.935..5.04);
# a second finger is inv_4's footprint, so the rest of the rise is not
# bought back.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   118.7 / 84.1, 0.337  |  144.9 / 84.3, 0.00469  |  kit inv_2 142.5 / 83.7, 0.00939
nl::flavour invh_2 inv_2 {hvt 1 wp 2.10}
