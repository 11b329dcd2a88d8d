# nor2_1: Y = !(A|B), drive 1, for the register-file address predecoders.
#  wn 0.65: each nfet alone pulls Y down: inv_1's nfet (narrowest with two
#      licons per S/D column).
#  wp 1.50: two pfets in series; 1.50 each (0.75 equivalent) is the widest the
#      template allows under the Y bar at y 3.23 (wp <= 1.505, see
#      template/logic.tcl): the pull-up is 0.75x inv_1's, a predecoder line
#      (rising when both inputs fall) is the slower edge and is sized for it.
nl::cell_gate2 nor2_1 nor {wn 0.65 wp 1.50}
