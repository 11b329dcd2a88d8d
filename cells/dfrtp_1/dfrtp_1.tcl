# dfrtp_1: positive-edge D flip-flop with asynchronous active-low reset
# RESET_B (Q = 0 while it is low), Q, drive 1 (template/flop.tcl, nl::cell_dfr).
# dfxtp_1's C2MOS latches with NAND2 storage gates (MN = !(M & RESET_B),
# SN = !(S & RESET_B)), an input inverter and Q = !SN.  Per device W,
# nfet / pfet:
#   every latch, clock, NAND and input device   0.65 / 1.00
#   Iq (output)                                 0.65 / 1.00
# As dfxtp_1: the narrowest two-licon nfet; the li1 lines under and over
# the clock bars bound the rows (nfet <= 0.65: its columns end 0.20 under
# the SN line; pfet <= 1.00 over the MN line).
nl::cell_dfr dfrtp_1 {wn 0.65 wp 1.00 wnq 0.65 wpq 1.00}
