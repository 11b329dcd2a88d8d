# cam_bit_1: CAM bit -- lat_we_1 storage plus an XNOR compare on the match
# line ML (open drain, precharged): pulled to 0 while (SL & !IQ) | (SL_N & IQ),
# released (high-Z) otherwise.
describe "CAM bit: stores D while WE is high; ML (precharged) falls when the search lines mismatch the stored bit."
footprint cam_bit
drive 1
grid {0 2 3 4 6}
phase 4
nearest_hd sky130_fd_sc_hd__xnor2_1
input D
input WE -clock 1
input SL
input SL_N
output ML -function "0" -three_state "!((SL&IQN)|(SL_N&IQ))"
latch IQ IQN -enable WE -data D
# stored 0 (written in phase 1), ML released in phase 3, SL rises in phase 4
arc SL ML negative_unate -type three_state_enable -stim {WE 01000 D 00000 SL 00001} -pull {ML up 11100} -measure {4 fall}
# stored 1, SL_N rises
arc SL_N ML negative_unate -type three_state_enable -stim {WE 01000 D 11111 SL_N 00001} -pull {ML up 11100} -measure {4 fall}
pincap D -when {WE 0} -pull {ML up 111}
pincap WE -when {D 0} -pull {ML up 111}
verilog {
    reg IQ;
    always @* if (WE) IQ = D;
    assign ML = ((SL & !IQ) | (SL_N & IQ)) ? 1'b0 : 1'bz;
}
vectors {
    {WE 1 D 0 SL 0 SL_N 0 @ML 1} {WE 0 D 0 SL 0 SL_N 0 @ML 1} {WE 0 D 0 SL 0 SL_N 0} {WE 0 D 0 SL 1 SL_N 0}
    {WE 0 D 0 SL 0 SL_N 0 @ML 1} {WE 0 D 0 SL 0 SL_N 1}
    {WE 0 D 1 SL 0 SL_N 0 @ML 1} {WE 1 D 1 SL 0 SL_N 0 @ML 1} {WE 0 D 1 SL 0 SL_N 0 @ML 1} {WE 0 D 1 SL 0 SL_N 1}
    {WE 0 D 1 SL 0 SL_N 0 @ML 1} {WE 0 D 1 SL 1 SL_N 0}
}
# the stored bit is read on ML with SL high, SL_N low (ML = IQ) and ML pulled
# up by a resistor (char/seq.tcl): setup/hold of D to WE's fall, WE's pulse
setup_hold D -related WE -edge falling -out ML -when {SL 1 SL_N 0} -pullup ML
min_pulse WE high -out ML -when {SL 1 SL_N 0} -pullup ML
# D driven by buf_4 (the macro's column write driver): with inv_1 on D no WE
# pulse writes a 1 (D is pulled to ~0.35 V through the pass device against the
# storage; char/latch_write.tcl, UNMET lat-we-pulse)
driver buf_4
