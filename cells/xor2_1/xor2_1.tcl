# xor2_1: Y = A ^ B, drive 1: NOR2 (N = !(A|B)) feeding AOI21 (Y = !(A&B | N)).
nl::cell_xor2 xor2_1 xor {wn1 0.82 wp1 1.50  wn2 0.82 wp2 1.50  wn3 0.82 wp3 1.50}
