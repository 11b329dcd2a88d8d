# aoi21h_1: low-leakage flavour of aoi21_1 (template/flavour.tcl): aoi21_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# yfirst 1: the pull-up stack the other way round (B1 next to Y, as the
# kit orders it; template/complex.tcl).  With aoi21_1's order, the states
# with B1 high (Y low) held four or five pfet terminals across the junction
# from the nwell, against the kit's one (per state 0.0137-0.0158 nW against
# 0.0059); the new order puts Y's bar under the pfets, which bounds them to
# 1.50.  nfets stay 0.82 (0.65 gains 1 % of leakage for a 20 % slower fall).
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   aoi21_1 (svt)                  122.1 / 108.0, 0.288
#   hvt, aoi21_1's order, wp 2.10  157.0 / 108.3, 0.0116  (1.56x the kit)
#   hvt, aoi21_1's order, wp 1.50  192.3 / 105.2, 0.0118
#   hvt, yfirst, wp 1.50           206.9 / 115.7, 0.00741  <- chosen
#   hvt, yfirst, wp 1.50, wn 0.65  204.2 / 136.2, 0.00735
#   kit a21oi_1                    266.1 / 124.9, 0.00747
nl::flavour aoi21h_1 aoi21_1 {hvt 1 wp 1.50 yfirst 1}
