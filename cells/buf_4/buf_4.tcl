# buf_4: first stage inv_1 (nfet 0.65 / pfet 1.00), second stage inv_4
# (2 fingers of 1.30 / 2.00).  Stage ratio 4: near the fanout-of-4 optimum.
nl::cell_buf buf_4 {nf1 1 wn1 0.65 wp1 1.00  nf2 2 wn2 1.30 wp2 2.00}
