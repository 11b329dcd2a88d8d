# oai22h_1: low-leakage flavour of oai22_1 (template/flavour.tcl): oai22_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# pfets stay 2.10 (full height), the widest the template holds.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   141.0 / 146.6, 0.373  |  178.6 / 144.0, 0.012  |  kit o22ai_1 296.9 / 148.3, 0.0123
nl::flavour oai22h_1 oai22_1 {hvt 1}
