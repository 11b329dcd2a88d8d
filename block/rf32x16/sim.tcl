#!/usr/bin/env tclsh
# Gate-level simulation of a routed register-file macro with our Verilog cell
# models (iverilog): every word written and read back, twice (a pattern and
# its complement, so every bit is written both ways), one cycle that writes
# one word while it reads another, and Q low in every precharge phase.
#   tclsh block/rf32x16/sim.tcl WORDS BITS NETLIST OUTDIR
#     NETLIST  OpenROAD's write_verilog (no power pins) of rf<W>x<B>
#     models   lib/nodelint.v (NL_MODELS overrides it)
# Read bit lines stay plain wires: rfrd_1 pulls its line to 0 or releases it
# (z), pch_4 precharges it and keeps its charge while CLK is high (the models
# in lib/nodelint.v), as the silicon.
# Prints "SIM pass words W checks N" or "SIM FAIL <first mismatch>"; exit 0/1,
# 2 on bad input.  Physical-only cells (tap, fill) are dropped from the copy
# of the netlist that is simulated.
set here [file normalize [file dirname [info script]]]
set root [file normalize $here/../..]
proc fail {msg {code 2}} { puts stderr "sim: $msg"; exit $code }
if {[llength $argv] != 4} { fail "usage: tclsh sim.tcl WORDS BITS NETLIST OUTDIR" }
lassign $argv W B net out
set top rf${W}x${B}
set models [expr {[info exists ::env(NL_MODELS)] ? $::env(NL_MODELS) : "$root/lib/nodelint.v"}]
foreach f [list $net $models] { if {![file exists $f]} { fail "$f: missing" } }
set NA [expr {int(round(log($W)/log(2)))}]
file mkdir $out

# netlist without the physical-only cells
set f [open $net]; set t [read $f]; close $f
regsub -all -line {^\s*(tap|fill_\d+|decap_\d+)\s+\S+\s*\(\s*\);\s*$} $t {} t
regsub -all {\n\s*(tap|fill_\d+|decap_\d+)\s+\S+\s*\(\s*\);} $t {} t
# every read bit line must have its precharge header (else it floats: z)
set rbl [lsort -unique [lmap {- n} [regexp -all -inline {\.RBL\(([^)\s]+)\)} $t] {set n}]]
if {![llength $rbl]} { fail "$net: no rfrd_1 RBL connections" }
set pz [lmap {- n} [regexp -all -inline {\.Z\(([^)\s]+)\)} $t] {set n}]
foreach n $rbl { if {$n ni $pz} { fail "$net: read bit line $n has no pch_4" } }
set f [open $out/${top}_sim.v w]; puts -nonewline $f $t; close $f

set mask [expr {(1 << $B) - 1}]
set tb [string map [list @TOP@ $top @W@ $W @B@ $B @NA@ $NA @MASK@ $mask] {
`timescale 1ns/1ps
// testbench: CLK period 10 ns, high 5 ns (access), low 5 ns (precharge).
// Inputs change 1 ns after CLK falls (RA/WA/RE/WE held through CLK high;
// D held past CLK fall); Q is checked 4 ns into the high phase and must be 0
// 4 ns into the low phase.
module tb;
  reg CLK = 0, RE = 0, WE = 0;
  reg [@NA@-1:0] RA = 0, WA = 0;
  reg [@B@-1:0] D = 0;
  wire [@B@-1:0] Q;
  @TOP@ dut (.CLK(CLK), .RE(RE), .WE(WE), .RA(RA), .WA(WA), .D(D), .Q(Q));
  integer w, pass, errors = 0, checks = 0;
  reg [@B@-1:0] pat;
  function [@B@-1:0] pattern(input integer w, input integer p);
    reg [31:0] x;
    begin
      x = w * 32'h9E3779B1 + 32'h5A5A1234;
      x = x ^ (x >> 13);
      pattern = p ? ~x[@B@-1:0] : x[@B@-1:0];
    end
  endfunction
  task cycle;  // one CLK cycle from the middle of a low phase
    begin
      #4 CLK = 1;
      #4 ;
      if (RE) begin
        checks = checks + 1;
        if (Q !== pat) begin
          errors = errors + 1;
          if (errors <= 5) $display("MISMATCH t=%0t RA=%0d Q=%b expected %b", $time, RA, Q, pat);
        end
      end
      #1 CLK = 0;
      #4 ;
      checks = checks + 1;
      if (Q !== 0) begin
        errors = errors + 1;
        if (errors <= 5) $display("MISMATCH t=%0t precharge Q=%b (expected 0)", $time, Q);
      end
      #1 ;
    end
  endtask
  initial begin
    #1;
    for (pass = 0; pass < 2; pass = pass + 1) begin
      // write every word
      RE = 0; WE = 1;
      for (w = 0; w < @W@; w = w + 1) begin
        WA = w; D = pattern(w, pass);
        cycle;
      end
      // read every word back
      WE = 0; RE = 1;
      for (w = 0; w < @W@; w = w + 1) begin
        RA = w; pat = pattern(w, pass);
        cycle;
      end
    end
    // one cycle that writes word 0 while it reads the last word, then read 0
    WE = 1; RE = 1; WA = 0; D = pattern(0, 0); RA = @W@ - 1; pat = pattern(@W@ - 1, 1);
    cycle;
    WE = 0; RA = 0; pat = pattern(0, 0);
    cycle;
    if (errors == 0) $display("SIM pass words @W@ checks %0d", checks);
    else $display("SIM FAIL %0d of %0d checks", errors, checks);
    $finish;
  end
endmodule
}]
set f [open $out/tb_$top.v w]; puts -nonewline $f $tb; close $f
if {[catch {exec iverilog -g2005 -o $out/tb_$top.vvp -s tb $out/tb_$top.v $out/${top}_sim.v $models 2>@1} err]} {
    fail "iverilog: [lindex [split [string trim $err] \n] 0] (models $models)" 1
}
if {[catch {exec vvp -n $out/tb_$top.vvp} log]} { fail "vvp: [string trim $log]" 1 }
set f [open $out/sim.log w]; puts -nonewline $f $log; close $f
if {[regexp -line {^SIM (pass.*)$} $log -> s]} { puts "SIM $s"; exit 0 }
set first ""
regexp -line {^MISMATCH.*$} $log first
if {[regexp -line {^SIM (FAIL.*)$} $log -> s]} { puts "SIM $s: $first"; exit 1 }
puts "SIM FAIL no verdict: [lindex [split [string trim $log] \n] end]"
exit 1
