# xnor2_1: Y = !(A ^ B), drive 1: NAND2 (P = !(A&B)) feeding OAI21 (Y = !((A|B) & P)).
nl::cell_xor2 xnor2_1 xnor {wn1 0.82 wp1 1.50  wn2 0.82 wp2 1.50  wn3 0.82 wp3 1.50}
