nl::cell_gate2f nor2_2 nor {wn 0.65 wp 2.00}
