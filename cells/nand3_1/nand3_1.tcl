# nand3_1: Y = !(A&B&C), drive 1.
#  wn 1.40: three nfets in series, the widest the template holds (1.425); the
#      stack row has no bar, so it takes the full height.
#  wp 1.50: each pfet alone pulls Y up; 1.50 is the widest under the Y bar
#      (template/complex.tcl: pfets <= 1.505).
#  Measured (tclsh char/sizing.tcl nand3_1 tt_025C_1v80 ..., schematic, slew
#  0.1225 ns, load 8.66 fF), worst arc rise / fall ps, Cin fF of A:
#      wn 0.65 wp 1.00: 118.1 / 124.7, 2.14    wn 1.40 wp 1.00: 136.4 / 75.6, 3.27
#      wn 1.00 wp 1.00: 126.5 /  92.9, 2.67    wn 1.40 wp 1.50: 108.6 / 77.7, 3.84
#  1.40 / 1.50 has the lowest worst-case delay (for 18 % more Cin than 1.40 / 1.00).
nl::cell_stack nand3_1 nand 3 {wn 1.40 wp 1.50}
