# oai21h_1: low-leakage flavour of oai21_1 (template/flavour.tcl): oai21_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# yfirst 1: the pull-down stack the other way round (B1 next to Y, the A
# pair next to VGND, as the kit orders it; template/complex.tcl).  With
# oai21_1's order the states with B1 low (Y high) held up to four nfet
# terminals at VDD (per state 0.0067-0.0143 nW against the kit's 0.0034).
# The pfets keep 2.10 (Y's bar stays over the nfets).
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   oai21_1 (svt)                  123.6 / 108.4, 0.388
#   hvt, oai21_1's order           159.1 / 108.8, 0.0115  (1.48x the kit)
#   hvt, yfirst                    173.2 / 109.1, 0.00756  <- chosen
#   hvt, yfirst, wn 0.65           167.7 / 126.7, 0.0075
#   kit o21ai_1                    276.9 / 129.6, 0.00778
nl::flavour oai21h_1 oai21_1 {hvt 1 yfirst 1}
