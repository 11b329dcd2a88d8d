# tiehi: nfet diode W=0.65 holds the gate low; pfet W=1.00 drives HI.
# The output never sees a gate directly (ESD-safe tie-off).
nl::cell_tie tiehi hi {wn 0.65 wp 1.00}
