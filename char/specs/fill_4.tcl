# fill_4: filler, 4 site(s): rails, wells and implant bands only
describe "Filler, 4 site(s): rails, wells and implant bands; no devices."
footprint fill
physical filler
nearest_hd sky130_fd_sc_hd__fill_4
