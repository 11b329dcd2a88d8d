# lat_we_1: write-enabled latch bit (transparent while WE is high).
# OpenSTA model: a Liberty latch (IQ; enable WE, data D), Q = IQ;
#   D -> Q combinational positive_unate (transparent, WE high);
#   WE -> Q rising_edge: Q rises (D = 1 stored) and falls (D = 0 stored).
# setup_falling / hold_falling of D to WE (3 x 3 tables, D driven by inv_1)
# and WE's min_pulse_width_high (WE through buf_4, D through inv_1): char/seq.tcl
# (the array bench measures them its own way: char/reports/array_*.md).
describe "Write-enabled latch bit: Q follows D while WE is high and holds while WE is low."
footprint lat_we
drive 1
grid {0 2 3 4 6}
phase 4
nearest_hd sky130_fd_sc_hd__dlxtp_1
input D
input WE -clock 1
output Q -function "IQ"
latch IQ IQN -enable WE -data D
arc D Q positive_unate -when {WE 1}
# write 0, close, D up, open (Q rises), close, D down, open (Q falls)
arc WE Q non_unate -type rising_edge -stim {WE 01001001 D 00011100} -measure {4 rise 7 fall}
verilog {
    reg IQ;
    always @* if (WE) IQ = D;
    assign Q = IQ;
}
# D and WE never change in the same vector
vectors {
    {WE 1 D 0} {WE 0 D 0} {WE 0 D 1} {WE 1 D 1} {WE 0 D 1} {WE 0 D 0} {WE 1 D 0} {WE 1 D 1} {WE 0 D 1}
}
setup_hold D -related WE -edge falling -out Q
min_pulse WE high -out Q
# 20 ps steps: at 100 ps the WE->Q write energy moved by 5 % between two
# circuits (measured at ss: 22.5 / 22.6 fJ at 100 ps, 21.78 / 21.79 fJ at 20 ps)
tmax 20
