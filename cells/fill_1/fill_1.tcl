# fill_1: 1 site(s) of rails, wells and implant bands only.
nl::cell_fill fill_1 1
