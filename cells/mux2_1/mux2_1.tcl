# mux2_1: X = S ? A1 : A0, drive 1: SN = !S (Si), AOI22 Y = !(A0&SN | A1&S),
# X = !Y (O); template/xormux.tcl.  Per device W, nfet / pfet:
#   Si          1.05 / 1.50   drives the SN gate pair (2.8 um of gate)
#   AOI22       1.05 / 1.73   the widest the li1 bars allow (1.055 / 1.735)
#   O           1.05 / 2.10   nfet at the bar's bound, pfet the widest finger
# Measured at tt_025C_1v80 (slew 0.1225 ns, 8.66 fF, extracted with R and C,
# char/sweep.tcl), the slowest edge (S->X fall with A0 high, A1 low: through
# Si, the AOI's series pfets and O) and A0->X rise / fall:
#   Si 0.65/1.00, O 0.65/1.00     260.9 ps; A0 186.4 / 190.8 ps
#   Si 0.65/1.00, O 1.05/2.10     259.2 ps; A0 161.3 / 186.2 ps
#   Si 1.05/1.50, O 0.65/1.00     244.0 ps; A0 186.4 / 191.0 ps
#   Si 1.05/1.50, O 1.05/2.10     242.4 ps; A0 161.3 / 186.1 ps  <- chosen
#   Si 1.40/2.10, O 0.65/1.50     243.9 ps (S capacitance 9.0 fF, not 8.0)
#   AOI22 0.82/1.30               274.8 ps
nl::cell_mux2 mux2_1 {wn1 1.05 wp1 1.50  wn2 1.05 wp2 1.73  wn3 1.05 wp3 1.73  wn4 1.05 wp4 2.10}
