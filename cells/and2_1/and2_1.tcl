# and2_1: X = A&B, drive 1: a nand2 driving an inverter.
#  wn1 0.82, wn2 0.82: nfets of both stages, the widest under the y0 bar
#      (template/complex.tcl: <= 0.825).
#  wp1 1.50, wp2 1.50: the pfets, sized with the nfets for equal rise and fall.
#  Measured (tclsh char/sizing.tcl and2_1 tt_025C_1v80 ..., schematic, slew
#  0.1225 ns, load 8.66 fF), worst arc rise / fall ps, mean Cin fF,
#  for wn1 wp1 / wn2 wp2:
#      0.65 1.00 / 0.65 1.00: 122.6 / 118.0, 2.12   0.82 1.00 / 0.82 1.50: 104.2 / 123.4, 2.37
#      0.82 1.20 / 0.82 1.20: 111.8 / 111.8, 2.59   0.82 1.50 / 0.82 1.50: 106.9 / 107.3, 2.92
#      0.82 2.00 / 0.82 1.30: 113.4 /  96.1, 3.48
nl::cell_andor2 and2_1 and {wn1 0.82 wp1 1.50 wn2 0.82 wp2 1.50}
