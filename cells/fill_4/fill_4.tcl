# fill_4: 4 site(s) of rails, wells and implant bands only.
nl::cell_fill fill_4 4
