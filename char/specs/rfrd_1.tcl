# rfrd_1: read port on a precharged read bit line (open drain).
# RBL is open drain: the cell pulls it to 0 while RWL & B and releases it
# (high-Z) otherwise: Liberty function 0, three_state !(RWL&B); the arcs are
# three_state_enable fall arcs, measured with the line precharged by an ideal
# switch that opens one phase before the read.
describe "Read port: RBL (precharged) is pulled low while RWL is high and the bit B is 1."
footprint rfrd
drive 1
grid {0 2 3 4 6}
phase 4
input B
input RWL
output RBL -function "0" -three_state "!(RWL&B)"
arc RWL RBL negative_unate -type three_state_enable -when {B 1} -stim {RWL 001} -pull {RBL up 100} -measure {2 fall}
arc B RBL negative_unate -type three_state_enable -when {RWL 1} -stim {B 001} -pull {RBL up 100} -measure {2 fall}
# @RBL: line precharged in that vector
vectors {
    {RWL 0 B 1 @RBL 1} {RWL 0 B 1} {RWL 1 B 1} {RWL 0 B 0 @RBL 1} {RWL 1 B 0} {RWL 0 B 0 @RBL 1} {RWL 0 B 1} {RWL 1 B 1}
}
