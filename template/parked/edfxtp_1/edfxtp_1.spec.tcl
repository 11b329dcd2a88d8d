# edfxtp_1: positive-edge D flip-flop with enable DE, Q, drive 1
# (template/flop.tcl, nl::cell_edf).
# Liberty ff (IQ; clocked_on CK, next_state (D&DE)|(IQ&!DE)), Q = IQ.
# CK -> Q rising_edge with DE high, as dfxtp_1.
describe "Positive-edge D flip-flop with enable, drive 1: Q takes D on the rising edge of CK while DE is high and keeps its value while DE is low (the enable gates the master latch's clock)."
footprint edfxtp
drive 1
grid {0 2 3 4 6}
phase 4
nearest_hd sky130_fd_sc_hd__edfxtp_1
input CK -clock 1
input D
input DE
output Q -function "IQ"
ff IQ IQN -clocked_on CK -next_state "(D&DE)|(IQ&!DE)"
arc CK Q non_unate -type rising_edge -stim {CK 0101010 D 0011000 DE 1} -measure {3 rise 5 fall}
pincap D -when {CK 0 DE 1}
pincap DE -when {CK 0 D 0}
setup_hold D -related CK -edge rising -out Q -when {DE 1}
setup_hold DE -related CK -edge rising -out Q -when {D 1} -prior {DE 1 D 0}
min_pulse CK high -out Q -when {DE 1}
min_pulse CK low -out Q -when {DE 1}
verilog {
    reg IQ;
    always @(posedge CK) if (DE) IQ <= D;
    assign Q = IQ;
}
# at most one input changes per vector; the first enabled edge defines Q
vectors {
    {CK 0 D 0 DE 1} {CK 1 D 0 DE 1} {CK 0 D 0 DE 1} {CK 0 D 1 DE 1} {CK 1 D 1 DE 1}
    {CK 0 D 1 DE 1} {CK 0 D 1 DE 0} {CK 0 D 0 DE 0} {CK 1 D 0 DE 0} {CK 0 D 0 DE 0}
    {CK 0 D 0 DE 1} {CK 1 D 0 DE 1} {CK 0 D 0 DE 1} {CK 0 D 1 DE 1} {CK 0 D 1 DE 0}
    {CK 1 D 1 DE 0} {CK 1 D 1 DE 1} {CK 0 D 1 DE 1} {CK 1 D 1 DE 1} {CK 0 D 1 DE 1}
}
tmax 20
