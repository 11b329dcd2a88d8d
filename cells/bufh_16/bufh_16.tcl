# bufh_16: low-leakage flavour of buf_16 (template/flavour.tcl): buf_16's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# Both stages' pfets 2.00 -> 2.10, the widest finger.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   184.2 / 199.9, 3.37  |  207.1 / 226.5, 0.047  |  kit buf_16 189.8 / 199.4, 0.103
nl::flavour bufh_16 buf_16 {hvt 1 wp1 2.10 wp2 2.10}
