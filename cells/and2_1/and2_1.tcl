nl::cell_andor2 and2_1 and {wn1 0.65 wp1 1.00 wn2 0.65 wp2 1.00}
