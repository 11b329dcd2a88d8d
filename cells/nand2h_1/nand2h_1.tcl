# nand2h_1: low-leakage flavour of nand2_1 (template/flavour.tcl): nand2_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# pfets 1.00 -> 1.50 (invh_1's): each pfet alone pulls Y up; nand2's Y bar
# runs over the nfets, so the p row holds up to 2.10.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   123.9 / 98.6, 0.258  |  127.8 / 101.6, 0.00672  |  kit nand2_1 150.8 / 112.1, 0.00678
nl::flavour nand2h_1 nand2_1 {hvt 1 wp 1.50}
