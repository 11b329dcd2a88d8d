# inv_4: two fingers of inv_2's devices (nfet 2 x 1.30, pfet 2 x 2.00).
# Two fingers share one drain column, halving the output diffusion capacitance.
nl::cell_inv inv_4 {nf 2 wn 1.30 wp 2.00}
