`timescale 1ns/1ps
// dor4_1 as the silicon (tests/views.test.tcl): X is 0 while CLK is low;
// while CLK is high it rises when an input is 1 and keeps 1 until CLK falls,
// even when the input falls (the dynamic node cannot recharge) -- a fall the
// model must report.  Prints "X <step> <value>" after each step.
module views_domino_tb;
  reg CLK = 0, A = 0, B = 0, C = 0, D = 0;
  wire X;
  dor4_1 u (.CLK(CLK), .A(A), .B(B), .C(C), .D(D), .X(X));
  integer step = 0;
  task show; begin #1 $display("X %0d %b", step, X); step = step + 1; end endtask
  initial begin
    show;               // 0 precharge: 0
    CLK = 1; show;      // 1 evaluate, inputs low: 0
    B = 1; show;        // 2 B rises during evaluation: 1
    B = 0; show;        // 3 B falls during evaluation (reported): still 1
    CLK = 0; show;      // 4 precharge: 0
    A = 1; show;        // 5 A set up while CLK is low: 0
    CLK = 1; show;      // 6 evaluate: 1
    CLK = 0; show;      // 7 precharge: 0
    A = 0; show;        // 8 A falls while CLK is low (no report): 0
    $finish;
  end
endmodule
