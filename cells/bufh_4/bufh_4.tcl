# bufh_4: low-leakage buffer, drive 4, pfet_01v8_hvt (sizing key hvt 1):
# invh_1's devices (0.65 / 1.50) driving invh_4's (2 x 1.30 / 2 x 2.10).
# Measured at tt_025C_1v80 (slew 0.1225 ns, 34.6 fF, extracted with R and C,
# one point as char/compare.tcl), A->X rise / fall / mean leakage:
#   buf_4 (svt, 0.65/1.00; 2 x 1.30/2.00)     175.3 / 192.8 ps / 0.93 nW
#   hvt, same sizes                           197.3 / 226.1 ps / 0.014 nW
#   hvt, stage 1 pfet 1.50, stage 2 2 x 2.10  197.0 / 191.9 ps / 0.014 nW  <- chosen
#   hvt, stage 1 0.90/1.70, stage 2 2 x 2.10  179.1 / 184.5 ps / 0.014 nW
# The fall of X follows stage 1's (hvt) pfet: widening it to 1.50 gives back
# buf_4's fall.  The rise of X follows stage 2's pfet, already at the
# template's widest finger; a larger stage 1 (0.90/1.70) would recover most
# of it but raises the input capacitance about 1.6x over buf_4's, so the rise
# is left 12 % slower (equal to sky130_fd_sc_hd__buf_4's 197.3 ps).
nl::flavour bufh_4 buf_4 {hvt 1 wp1 1.50 wp2 2.10}
