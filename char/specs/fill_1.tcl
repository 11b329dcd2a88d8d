# fill_1: filler, 1 site(s): rails, wells and implant bands only
describe "Filler, 1 site(s): rails, wells and implant bands; no devices."
footprint fill
physical filler
nearest_hd sky130_fd_sc_hd__fill_1
