// A design of ours for the Yosys mapping test (tests/views.test.tcl): ordinary
// logic a mapper could put on a domino, read port or ROM bit if their
// Liberty let it (clk & |a was mapped onto dand4_1 / dor4_1 with CLK driven
// by data; a NAND2 onto rfrd_1).  The latch is tests/cases/views_latch.v.
module views_map (
  input  clk, en, sel,
  input  [3:0] a, b,
  input  [7:0] w,
  output y_and, y_or, y_nand, y_nor, y_mux, y_xor,
  output [3:0] y_sum
);
  assign y_and  = clk & (&a);
  assign y_or   = clk & (|a);
  assign y_nand = ~(a[0] & b[0]);
  assign y_nor  = ~(|w);
  assign y_mux  = sel ? (a[1] & b[1] & a[2] & b[2]) : (|w[7:4]);
  assign y_xor  = ^{a, b};
  assign y_sum  = a + b;
endmodule
