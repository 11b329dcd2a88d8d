// gcd_step: one step of Euclid's subtraction gcd, combinational (no flip-flop):
// the datapath of ORFS's gcd without its registers.  Brings the ORFS platform
// up (synthesis to route, DRC, LVS, STA) on a library without flip-flops.
module gcd_step (
  input  [15:0] a,
  input  [15:0] b,
  output [15:0] a_next,
  output [15:0] b_next,
  output        done
);
  wire lt = a < b;
  assign a_next = lt ? b : a - b;
  assign b_next = lt ? a : b;
  assign done = (b == 16'd0);
endmodule
