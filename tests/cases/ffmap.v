// Three registers as a synthesis flow writes them: Yosys's synth turns them
// into $_DFF_P_, $_DFF_PN0_ and $_DFFE_PP_; dfflibmap must map the first two
// onto dfxtp_1 and dfrtp_1 (tests/char.test.tcl); the third, with no enable
// flip-flop in the library yet, onto dfxtp_1 and a mux.
module ffmap (clk, rst_n, en, d0, d1, d2, q0, q1, q2);
  input clk, rst_n, en, d0, d1, d2;
  output reg q0, q1, q2;
  always @(posedge clk) q0 <= d0;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q1 <= 1'b0; else q1 <= d1;
  always @(posedge clk) if (en) q2 <= d2;
endmodule
