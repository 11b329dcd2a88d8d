# pch_4: precharge header, drive 4: Z pulled to VPWR while CLK is low.
#   nf 2 wp 2.00  the pull-up of inv_4 (two fingers of 2.00 sharing Z), so a line
#             that an inv_4 could drive is precharged as fast.  No nfet, no keeper:
#             the line's evaluating and sense cells carry those (README).
nl::cell_pch pch_4 {nf 2 wp 2.00}
