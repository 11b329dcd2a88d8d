`timescale 1ns/1ps
// One precharged bit line shared by pch_4 (header), rom_b0_1, rom_b1_1 and
// rfrd_1 (tests/views.test.tcl), a plain wire as a router writes it.  The
// silicon: CLK low precharges BL to 1; while CLK is high BL keeps its charge
// (1) until a cell pulls it to 0, and stays 0 until CLK falls again, even
// when the pull stops.  Prints "BL <step> <value>" after each step.
module views_bitline_tb;
  reg CLK = 0, WL0 = 0, WL1 = 0, RWL = 0, B = 0;
  wire BL;
  pch_4    p  (.CLK(CLK), .Z(BL));
  rom_b0_1 r0 (.WL(WL0), .BL(BL));
  rom_b1_1 r1 (.WL(WL1), .BL(BL));
  rfrd_1   rd (.RWL(RWL), .B(B), .RBL(BL));
  integer step = 0;
  task show; begin #1 $display("BL %0d %b", step, BL); step = step + 1; end endtask
  initial begin
    show;                         // 0 precharge: 1
    CLK = 1; show;                // 1 evaluate, nothing selected: 1
    WL1 = 1; show;                // 2 rom_b1_1 selected: 1
    WL1 = 0; CLK = 0; show;       // 3 precharge: 1
    CLK = 1; WL0 = 1; show;       // 4 rom_b0_1 selected: 0
    WL0 = 0; show;                // 5 pull released, charge gone: 0
    CLK = 0; show;                // 6 precharge: 1
    CLK = 1; B = 0; RWL = 1; show; // 7 rfrd_1 reads a 0 (no pull): 1
    RWL = 0; CLK = 0; show;       // 8 precharge: 1
    B = 1; CLK = 1; RWL = 1; show; // 9 rfrd_1 reads a 1: 0
    RWL = 0; WL1 = 1; show;       // 10 only rom_b1_1 selected, line already discharged: 0
    WL1 = 0; CLK = 0; show;       // 11 precharge: 1
    $finish;
  end
endmodule
