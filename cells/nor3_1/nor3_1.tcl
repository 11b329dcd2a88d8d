nl::cell_stack nor3_1 nor 3 {wn 0.65 wp 2.10}
