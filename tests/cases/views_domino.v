// dor4_1 between two ports, for OpenSTA (tests/views.test.tcl): its data
// inputs' windows to CLK must show as setup and hold checks.
module views_domino (input clk, a, b, c, d, output x);
  dor4_1 u (.CLK(clk), .A(a), .B(b), .C(c), .D(d), .X(x));
endmodule
