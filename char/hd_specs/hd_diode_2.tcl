describe "sky130_fd_sc_hd__diode_2"
physical antenna
input DIODE
pincap DIODE
