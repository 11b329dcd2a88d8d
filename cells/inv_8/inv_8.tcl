# inv_8: four fingers of nfet 1.30 / pfet 2.00 (total 5.20 / 8.00).
nl::cell_inv inv_8 {nf 4 wn 1.30 wp 2.00}
