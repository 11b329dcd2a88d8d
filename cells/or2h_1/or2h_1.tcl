# or2h_1: low-leakage flavour of or2_1 (template/flavour.tcl): or2_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# pfets stay 1.50: or2's y0 bar runs under the pfets and bounds both stages
# (<= 1.505).
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   137.5 / 148.8, 0.361  |  156.0 / 177.2, 0.011  |  kit or2_1 173.5 / 304.7, 0.0114
nl::flavour or2h_1 or2_1 {hvt 1}
