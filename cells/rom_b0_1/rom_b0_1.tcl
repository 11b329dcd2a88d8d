# rom_b0_1: contact-programmed ROM bit storing 0 (its source mcon grounds the bit).
# nfet W=0.65: the narrowest nfet whose S/D columns hold two licons each; one
# bit's pull-down only has to move a precharged bit line, so no wider device.
nl::cell_rom rom_b0_1 0 {wn 0.65}
