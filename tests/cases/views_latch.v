// A transparent latch for the Yosys mapping test (tests/views.test.tcl): the
// library offers none to a mapper (lat_we_1 is dont_use: its ratioed write
// needs a D driver as strong as buf_4), so dfflibmap must leave it unmapped
// and Yosys refuse the design; with lat_we_1's dont_use removed it maps
// onto lat_we_1.
module views_latch (input en, input d, output q);
  reg q_r;
  always @* if (en) q_r = d;
  assign q = q_r;
endmodule
