nl::cell_gate2f nand2_2 nand {wn 1.30 wp 1.00}
