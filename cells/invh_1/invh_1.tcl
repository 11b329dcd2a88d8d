# invh_1: low-leakage unit inverter, pfet_01v8_hvt (sizing key hvt 1: the
# builder draws the hvt pfet and the hvtp band over the nwell half).
# nfet W=0.65 as inv_1 (narrowest with two licons per S/D column).
# pfet W=1.50, widened from inv_1's 1.00: the hvt pfet is weaker, and the
# extra width is free here (same 3 sites; one finger holds up to 2.10).
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF, extracted with R and C,
# one point as char/compare.tcl), A->Y rise / fall / mean leakage:
#   inv_1 (svt, wp 1.00)   119.3 / 87.4 ps / 0.256 nW
#   hvt wp 1.00            149.8 / 87.4 ps / 0.0047 nW  (rise +26 %)
#   hvt wp 1.30            131.7 / 88.6 ps / 0.0046 nW
#   hvt wp 1.50            122.9 / 89.4 ps / 0.0046 nW  <- chosen: rise within 3 % of inv_1
#   hvt wp 2.00            109.7 / 91.3 ps / 0.0045 nW
# 1.50 recovers inv_1's rise; wider only buys rise past inv_1's at more input
# capacitance.  The leakage left is the off nfet (A=0) and the hvt pfet (A=1).
nl::flavour invh_1 inv_1 {hvt 1 wp 1.50}
