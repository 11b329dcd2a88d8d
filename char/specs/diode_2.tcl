# diode_2: antenna diode (n+ diffusion in the pwell, 0.56 x 1.30 um); no logic.
describe "Antenna diode: DIODE is the cathode of an n+/pwell junction (0.73 um2) to VNB; it clamps a routed net that charges below VNB and leaves it alone between VGND and VPWR."
footprint diode
physical antenna
nearest_hd sky130_fd_sc_hd__diode_2
input DIODE
pincap DIODE
