nl::cell_stack nand3_1 nand 3 {wn 1.40 wp 1.00}
