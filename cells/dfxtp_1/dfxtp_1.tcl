# dfxtp_1: positive-edge D flip-flop, Q, drive 1 (template/flop.tcl).
# C2MOS master-slave: CKN = !CK, CKB = !CKN; master M = !D while CK is low,
# held while CK is high; slave S = !MN while CK is high, held while CK is low;
# Q = !S through its own inverter, so the output load never reaches the loop.
# No QN: SN would need its own output inverter to keep the slave loop unloaded.
# Per device W, nfet / pfet:
#   every latch and clock device   1.00 / 1.50
#   Is, Iq                         1.00 / 1.50
# Sized by clock-to-Q (tclsh char/sweep.tcl, CK -> Q at tt, input slew
# 0.1225 ns, 8.66 fF, extracted): every device 0.65 / 1.00 352 / 356 ps
# (rise / fall), only Is and Iq 1.00 / 1.50 349 / 368 (S then carries more
# gate), every device 0.85 / 1.30 320 / 329, 1.00 / 1.50 302 / 314, 1.05 /
# 1.70 295 / 305.  1.00 / 1.50 takes 13 % off clock-to-Q for 30 % more CK
# capacitance (3.08 -> 4.02 fF); the last step gains 2-3 % for 6 % more.
# The clock bars over and under the band bound the devices they cross
# (nfet <= 1.055, pfet <= 1.735).  dfrtp_1 and edfxtp_1 keep 0.65 / 1.00:
# their li1 lines beside the bars leave no more height.
nl::cell_dff dfxtp_1 {wn 1.00 wp 1.50 wnq 1.00 wpq 1.50}
