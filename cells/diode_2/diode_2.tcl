# diode_2: antenna diode, 2 sites.
nl::cell_diode diode_2 2 {h 1.30}
