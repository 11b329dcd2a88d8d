# bufh_2: low-leakage flavour of buf_2 (template/flavour.tcl): buf_2's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# Stage 1 invh_1's pfet (1.50), stage 2 invh_2's (2.10, the widest finger).
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   149.7 / 153.6, 0.593  |  172.5 / 157.7, 0.00927  |  kit buf_2 183.6 / 202.3, 0.0139
nl::flavour bufh_2 buf_2 {hvt 1 wp1 1.50 wp2 2.10}
