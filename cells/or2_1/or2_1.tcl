# or2_1: X = A|B, drive 1: a nor2 driving an inverter.
#  wp1 1.50, wp2 1.50: pfets of both stages, the widest under the y0 bar
#      (template/complex.tcl: <= 1.505); the nor2's series pfets set X's fall.
#  wn1 0.65: the nor2's nfets (each alone pulls y0 down); wn2 1.30: inv_2's.
#  Measured (tclsh char/sizing.tcl or2_1 tt_025C_1v80 ..., schematic, slew
#  0.1225 ns, load 8.66 fF), worst arc rise / fall ps, mean Cin fF,
#  for wn1 wp1 / wn2 wp2:
#      0.65 1.00 / 0.65 1.00: 116.8 / 146.6, 2.13   0.65 1.50 / 0.65 1.50: 109.0 / 138.3, 2.69
#      0.65 1.50 / 1.00 1.50: 113.6 / 128.5, 2.69   0.65 1.50 / 1.30 1.50: 117.5 / 125.4, 2.67
#      0.82 1.50 / 1.00 1.50: 104.1 / 130.6, 2.94
nl::cell_andor2 or2_1 or {wn1 0.65 wp1 1.50 wn2 1.30 wp2 1.50}
