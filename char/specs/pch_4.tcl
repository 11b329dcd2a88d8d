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
verilog {
    assign Z = CLK ? 1'bz : 1'b1;
}
# !Z: line pulled low in that vector
vectors { {CLK 0} {CLK 1} {CLK 1 !Z 1} {CLK 1} {CLK 0} }
