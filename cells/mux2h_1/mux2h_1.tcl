# mux2h_1: low-leakage flavour of mux2_1 (template/flavour.tcl): mux2_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# The S inverter's pfet 1.50 -> 2.10 (free of the bars); S/A1 and A0/SN
# stay at the bar's limit (1.73), the output inverter at 2.10.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   164.0 / 191.3, 1.08  |  178.0 / 225.0, 0.0211  |  kit mux2_1 211.5 / 333.0, 0.022
nl::flavour mux2h_1 mux2_1 {hvt 1 wp1 2.10}
