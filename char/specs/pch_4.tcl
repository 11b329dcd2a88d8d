# pch_4: precharge header, drive 4.  Z is pulled to VPWR while CLK is low and
# left to the line while CLK is high: Liberty three_state "CLK", function 1,
# CLK -> Z three_state_enable (rise only), measured with the line pulled low
# by an ideal switch while CLK is high.
describe "Precharge header, drive 4: Z is pulled to VPWR while CLK is low, released while CLK is high."
footprint pch
drive 4
grid {0 2 3 4 6}
phase 8
input CLK -clock 1
output Z -function "1" -three_state "CLK"
arc CLK Z negative_unate -type three_state_enable -stim {CLK 01110} -pull {Z down 00100} -measure {4 rise}
# Verilog: the line's charge lives in the model (iverilog has no trireg): while
# CLK is high the header holds the line weakly at the value it had (1, or 0
# once something pulled it low), as the line's capacitance does; a plain wire
# shared with open-drain cells then reads as the silicon, never z.  Yosys
# (SYNTHESIS) sees only the header; Verilator is told the hold is a latch.
verilog {
    assign Z = CLK ? 1'bz : 1'b1;
    `ifndef SYNTHESIS
    // verilator lint_off LATCH
    // verilator lint_off UNOPTFLAT
    reg line;
    always @(CLK or Z)
        if (CLK === 1'b0) line = 1'b1;
        else if (Z === 1'b0) line = 1'b0;
    assign (weak1, weak0) Z = CLK ? line : 1'bz;
    // verilator lint_on UNOPTFLAT
    // verilator lint_on LATCH
    `endif
}
# !Z: line pulled low in that vector
vectors { {CLK 0} {CLK 1} {CLK 1 !Z 1} {CLK 1} {CLK 0} }
