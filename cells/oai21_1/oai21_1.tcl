nl::cell_ao oai21_1 oai21 {wn 1.30 wp 1.50}
