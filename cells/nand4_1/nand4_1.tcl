# nand4_1: Y = !(A&B&C&D), drive 1.
#  wn 1.40: four nfets in series, the widest the template holds (1.425).
#  wp 1.50: each pfet alone pulls Y up; the widest under the Y bar (<= 1.505).
#  Measured (tclsh char/sizing.tcl nand4_1 tt_025C_1v80 ..., schematic, slew
#  0.1225 ns, load 8.66 fF), worst arc rise / fall ps, Cin fF of A:
#      wn 1.00 wp 1.00: 135.1 / 111.6, 2.67    wn 1.40 wp 1.00: 148.6 / 90.7, 3.27
#      wn 1.40 wp 1.50: 116.2 /  93.6, 3.83
#  Four wide nodes (one pad each) make it 8 sites.
nl::cell_stack nand4_1 nand 4 {wn 1.40 wp 1.50}
