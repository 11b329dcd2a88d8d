# nand2_1: Y = !(A&B), drive 1.
#  wn 0.82: two nfets in series; 0.82 each (0.41 equivalent) is the widest the
#      template allows under the Y bar at y 1.53 (wn <= 0.825, see
#      template/logic.tcl); the pull-down is 0.65x inv_1's.
#  wp 1.00: each pfet alone pulls Y up: inv_1's pfet.
nl::cell_gate2 nand2_1 nand {wn 0.82 wp 1.00}
