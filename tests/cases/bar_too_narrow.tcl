# A generator that must fail: nand3 pfets of 1.60 leave no room for the li1
# Y bar under them (template/complex.tcl: pfets <= 1.505).
nl::cell_stack bar_gen nand 3 {wn 1.40 wp 1.60}
