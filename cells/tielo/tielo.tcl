# tielo: pfet diode W=1.00 holds the gate high; nfet W=0.65 drives LO.
nl::cell_tie tielo lo {wn 0.65 wp 1.00}
