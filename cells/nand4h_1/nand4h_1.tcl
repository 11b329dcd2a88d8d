# nand4h_1: low-leakage flavour of nand4_1 (template/flavour.tcl): nand4_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# nfets 1.40 -> 0.75, the widest that brings the leakage under the kit's
# (pfets are at the Y bar's limit, and narrower ones leak more); the fall
# pays for it and ends 2 % slower than the kit's.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   nand4_1 (svt)         116.2 / 108.2, 0.153
#   hvt wn 1.40           146.1 / 108.6, 0.00829  (1.03x the kit)
#   hvt wn 1.00           143.7 / 138.7, 0.00809
#   hvt wn 0.82           142.6 / 164.0, 0.008054 (the kit: 0.008052)
#   hvt wn 0.75           142.2 / 177.4, 0.00803  <- chosen
#   hvt wn 0.65           141.4 / 203.8, 0.00799
#   kit nand4_1           164.9 / 173.3, 0.00805
nl::flavour nand4h_1 nand4_1 {hvt 1 wn 0.75}
