# invh_4: low-leakage inverter, drive 4, pfet_01v8_hvt (sizing key hvt 1).
# Two fingers as inv_4 (nfet 2 x 1.30); pfet 2 x 2.10, the widest finger the
# template holds (pdiff 2.935..5.04: Wp <= 2.105), so the hvt pfet's weaker
# drive is taken as a slower rise, not bought back with a third finger.
# Measured at tt_025C_1v80 (slew 0.1225 ns, 34.6 fF, extracted with R and C,
# one point as char/compare.tcl), A->Y rise / fall / mean leakage / area:
#   inv_4 (svt, 2 x 2.00)          117.5 / 82.9 ps / 0.674 nW  / 10.01 um2
#   hvt 2 x 2.00                   145.9 / 82.9 ps / 0.0094 nW / 10.01
#   hvt 2 x 2.10                   142.5 / 83.2 ps / 0.0094 nW / 10.01  <- chosen
#   hvt 3 fingers (0.87 / 2.00)    124.9 / 89.6 ps / 0.0136 nW / 12.51
# A third finger would bring the rise to within 6 % of inv_4 but costs a
# site (+25 % area), +44 % leakage, more input capacitance and a slower fall;
# 2 x 2.10 still rises faster than sky130_fd_sc_hd__inv_4 (149.1 ps at the
# same point), which is the cell this family stands beside.
nl::flavour invh_4 inv_4 {hvt 1 wp 2.10}
