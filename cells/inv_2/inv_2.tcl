# inv_2: twice inv_1 in one finger: nfet W=1.30, pfet W=2.00 (same 1.54 P/N
# ratio as inv_1).  One tall finger uses the 16-track height instead of width.
nl::cell_inv inv_2 {nf 1 wn 1.30 wp 2.00}
