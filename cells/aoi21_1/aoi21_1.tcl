nl::cell_ao aoi21_1 aoi21 {wn 1.30 wp 1.50}
