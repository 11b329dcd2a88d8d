# xor2h_1: low-leakage flavour of xor2_1 (template/flavour.tcl): xor2_1's generator
# and sizing with every pfet pfet_01v8_hvt and the hvtp band (key hvt 1).
# G0's pfet (the NOR's B) 1.70 -> 2.10: with xor2_1's widths the leakage
# was 0.2 % over the kit's; the wider G0 pfet leaks a little less (the
# model's width bins) at the same delays.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF x drive, extracted with R
# and C, reports/compare_hd.md or char/sweep.tcl), first arc rise / fall ps,
# mean leakage nW (svt / this cell / kit):
#   xor2_1 (svt)                  188.0 / 187.7, 0.504
#   hvt, xor2_1's widths          222.6 / 223.1, 0.015525 (kit 0.015494)
#   hvt, G0 wp 2.10               226.0 / 219.7, 0.015434  <- chosen
#   hvt, all nfets 0.82           225.1 / 226.3, 0.01537
#   kit xor2_1                    282.4 / 224.1, 0.0155
nl::flavour xor2h_1 xor2_1 {hvt 1 wp1 2.10}
