# dfxtp_1: positive-edge D flip-flop, Q, drive 1 (template/flop.tcl).
# C2MOS master-slave: CKN = !CK, CKB = !CKN; master M = !D while CK is low,
# held while CK is high; slave S = !MN while CK is high, held while CK is low;
# Q = !S through its own inverter, so the output load never reaches the loop.
# No QN: SN would need its own output inverter to keep the slave loop unloaded.
# Per device W, nfet / pfet:
#   every latch and clock device   0.65 / 1.00
#   Is, Iq                         0.65 / 1.00
# 0.65 is the narrowest nfet with two licons per S/D column; the latch
# devices see no outside load, and the clock bars over and under the band
# bound them anyway (nfet <= 1.055, pfet <= 1.735).
nl::cell_dff dfxtp_1 {wn 0.65 wp 1.00 wnq 0.65 wpq 1.00}
