# fill_2: 2 site(s) of rails, wells and implant bands only.
nl::cell_fill fill_2 2
