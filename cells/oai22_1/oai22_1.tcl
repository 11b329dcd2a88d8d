nl::cell_ao oai22_1 oai22 {wn 1.30 wp 1.50}
