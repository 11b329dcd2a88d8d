# buf_8: first stage inv_2 (1.30 / 2.00), second stage inv_8 (4 x 1.30 / 2.00).
# Stage ratio 4.
nl::cell_buf buf_8 {nf1 1 wn1 1.30 wp1 2.00  nf2 4 wn2 1.30 wp2 2.00}
