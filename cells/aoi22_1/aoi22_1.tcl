# aoi22_1: drive 1.  The pull-up (pfets) is the slow side, so the p row takes
# the full height and the Y bar runs over the nfets (template/complex.tcl).
#  wp 2.10: the widest pfet the template holds (2.105).
#  wn 0.82: the widest nfet under the Y bar (<= 0.825).
#  Measured (tclsh char/sizing.tcl aoi22_1 tt_025C_1v80 ..., schematic, slew
#  0.1225 ns, load 8.66 fF), worst arc rise / fall ps, mean Cin fF:
#      wn 0.65 wp 2.10: 121.7 / 128.3, 3.32    wn 0.82 wp 2.00: 127.7 / 107.3, 3.47
#      wn 0.82 wp 2.10: 124.6 / 108.4, 3.58    wn 1.00 wp 1.50: 153.1 /  90.2, 3.17
#  (wn 1.00 wp 1.50: the other plan, with the bar under pfets <= 1.505.)
nl::cell_ao aoi22_1 aoi22 {wn 0.82 wp 2.10}
