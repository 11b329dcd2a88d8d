# nand3h_1: low-leakage flavour of nand3_1 (template/flavour.tcl): nand3_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# nfets 1.40 -> 0.82: the leakage left is the nfet stack's and the hvt
# pfets' junctions, and only narrower nfets bring it under the kit's; the
# fall (the fast edge) pays for it, still faster than the kit's.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   nand3_1 (svt)         110.5 / 92.5, 0.225
#   hvt wn 1.40           138.1 / 92.8, 0.0079  (1.03x the kit)
#   hvt wn 1.00           135.8 / 114.2, 0.00769
#   hvt wn 0.82           134.6 / 131.5, 0.00765  <- chosen
#   hvt wn 1.40 wp 1.30   148.2 / 91.2, 0.00794
#   kit nand3_1           163.5 / 147.8, 0.00768
nl::flavour nand3h_1 nand3_1 {hvt 1 wn 0.82}
