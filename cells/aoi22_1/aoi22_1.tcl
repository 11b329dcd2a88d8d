nl::cell_ao aoi22_1 aoi22 {wn 1.30 wp 1.50}
