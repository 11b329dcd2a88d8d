# dfrtp_1: positive-edge D flip-flop with asynchronous active-low reset
# RESET_B, Q, drive 1 (template/flop.tcl).
# Liberty ff (IQ; clocked_on CK, next_state D, clear !RESET_B), Q = IQ.
# CK -> Q rising_edge as dfxtp_1; RESET_B -> Q clear: capture 1 (phase 1),
# RESET_B falls (phase 3: Q falls), rises again (phase 4).
describe "Positive-edge D flip-flop with asynchronous active-low reset, drive 1: Q takes D on the rising edge of CK; Q = 0 while RESET_B is low."
footprint dfrtp
drive 1
grid {0 2 3 4 6}
# phase 6 ns: Iq (0.65 / 1.00, bounded by the li1 lines) takes Q to 150 fF
# more slowly than 4 ns allow (measured: 1.61 V at the end of a 4 ns phase, tt)
phase 6
nearest_hd sky130_fd_sc_hd__dfrtp_1
input CK -clock 1
input D
input RESET_B
output Q -function "IQ"
ff IQ IQN -clocked_on CK -next_state D -clear !RESET_B
arc CK Q non_unate -type rising_edge -stim {CK 0101010 D 0011000 RESET_B 1} -measure {3 rise 5 fall}
arc RESET_B Q positive_unate -type clear -stim {CK 01000 D 1 RESET_B 11101} -measure {3 fall}
pincap D -when {CK 0 RESET_B 1}
setup_hold D -related CK -edge rising -out Q -when {RESET_B 1}
recovery_removal RESET_B -related CK -edge rising -out Q -active 0 -state 0
min_pulse CK high -out Q -when {RESET_B 1}
min_pulse CK low -out Q -when {RESET_B 1}
min_pulse RESET_B low -out Q
verilog {
    reg IQ;
    always @(posedge CK or negedge RESET_B)
        if (!RESET_B) IQ <= 1'b0; else IQ <= D;
    assign Q = IQ;
}
# at most one input changes per vector; reset first defines Q
vectors {
    {RESET_B 0 CK 0 D 0} {RESET_B 1 CK 0 D 0} {RESET_B 1 CK 0 D 1} {RESET_B 1 CK 1 D 1}
    {RESET_B 1 CK 0 D 1} {RESET_B 0 CK 0 D 1} {RESET_B 1 CK 0 D 1} {RESET_B 1 CK 1 D 1}
    {RESET_B 1 CK 1 D 0} {RESET_B 0 CK 1 D 0} {RESET_B 1 CK 1 D 0} {RESET_B 1 CK 0 D 0}
    {RESET_B 1 CK 1 D 0} {RESET_B 1 CK 0 D 0}
}
tmax 20
