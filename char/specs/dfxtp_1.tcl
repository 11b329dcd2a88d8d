# dfxtp_1: positive-edge D flip-flop, Q, drive 1 (template/flop.tcl).
# Liberty ff (IQ; clocked_on CK, next_state D), Q = IQ.
# CK -> Q rising_edge: capture 0 (phase 1), D rises while CK is low (phase 2),
# CK rises (phase 3: Q rises), D falls (phase 4), CK rises (phase 5: Q falls).
describe "Positive-edge D flip-flop, drive 1: Q takes D on the rising edge of CK (C2MOS master-slave)."
footprint dfxtp
drive 1
grid {0 2 3 4 6}
phase 4
nearest_hd sky130_fd_sc_hd__dfxtp_1
input CK -clock 1
input D
output Q -function "IQ"
ff IQ IQN -clocked_on CK -next_state D
arc CK Q non_unate -type rising_edge -stim {CK 0101010 D 0011000} -measure {3 rise 5 fall}
pincap D -when {CK 0}
setup_hold D -related CK -edge rising -out Q
min_pulse CK high -out Q
min_pulse CK low -out Q
verilog {
    reg IQ;
    always @(posedge CK) IQ <= D;
    assign Q = IQ;
}
# D and CK never change in the same vector; the first rising edge defines Q
vectors {
    {CK 0 D 0} {CK 1 D 0} {CK 0 D 0} {CK 0 D 1} {CK 1 D 1} {CK 1 D 0} {CK 0 D 0}
    {CK 1 D 0} {CK 0 D 0} {CK 0 D 1} {CK 1 D 1} {CK 0 D 1} {CK 1 D 1} {CK 0 D 1}
}
tmax 20
