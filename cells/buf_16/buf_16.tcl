# buf_16: first stage inv_4 (2 x 1.30 / 2.00), second stage inv_16
# (8 x 1.30 / 2.00).  Stage ratio 4.
nl::cell_buf buf_16 {nf1 2 wn1 1.30 wp1 2.00  nf2 8 wn2 1.30 wp2 2.00}
