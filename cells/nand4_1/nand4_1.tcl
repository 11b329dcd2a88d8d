nl::cell_stack nand4_1 nand 4 {wn 1.40 wp 1.00}
