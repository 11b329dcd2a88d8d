# oai21_1: drive 1.  The pull-up (pfets) is the slow side, so the p row takes
# the full height and the Y bar runs over the nfets (template/complex.tcl).
#  wp 2.10: the widest pfet the template holds (2.105).
#  wn 0.82: the widest nfet under the Y bar (<= 0.825).
#  Measured (tclsh char/sizing.tcl oai21_1 tt_025C_1v80 ..., schematic, slew
#  0.1225 ns, load 8.66 fF), worst arc rise / fall ps, mean Cin fF:
#      wn 0.65 wp 2.10: 112.0 / 123.9, 3.34    wn 0.82 wp 2.00: 115.8 / 104.2, 3.48
#      wn 0.82 wp 2.10: 113.1 / 105.2, 3.59    wn 1.00 wp 1.50: 135.8 /  88.1, 3.19
#  (wn 1.00 wp 1.50: the other plan, with the bar under pfets <= 1.505.)
nl::cell_ao oai21_1 oai21 {wn 0.82 wp 2.10}
