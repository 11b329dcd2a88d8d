# rom_b1_1: contact-programmed ROM bit storing 1: the same layout as rom_b0_1
# without the source mcon, so BL stays precharged when WL rises.
# nfet W=0.65 (as rom_b0_1: both bits must load WL alike).
nl::cell_rom rom_b1_1 1 {wn 0.65}
