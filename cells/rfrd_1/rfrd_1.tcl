# rfrd_1: read port.  Two series nfets of W=0.65 (the narrowest with two
# licons per S/D column).  A 0.65/0.15 stack of two discharges a 4-row read
# bit line by well over 100 mV within a 1 ns read window (char/array measures
# the swing); a wider stack would only add RBL junction load per row.
nl::cell_rfrd rfrd_1 {wn 0.65}
