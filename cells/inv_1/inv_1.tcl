# inv_1: unit inverter.  nfet W=0.65: the narrowest nfet whose S/D columns hold
# two licons each; pfet W=1.00: about 1.5x the nfet for a balanced
# VTC midpoint near VDD/2 (hole mobility ~ 1/2.5 of electrons, offset by sizing).
nl::cell_inv inv_1 {nf 1 wn 0.65 wp 1.00}
