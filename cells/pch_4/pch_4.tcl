# pch_4: precharge header, drive 4: Z pulled to VPWR while CLK is low.
nl::cell_pch pch_4 {nf 2 wp 2.00}
