# rf32x16: 32-word x 16-bit latch-array register file (issue 8)

> Not re-measured by CI: the full 32x16 macro, its kit-built twin and its transistor-level benches take longer than CI's hour; CI builds the 8x4 (make macro-ci) (flow/reports.tcl).

One write port, one read port, one clock. CLK low precharges, CLK high
accesses. Built by `make macro` (layout, checks, gate-level simulation) and
`make macro-spice` (transistor level, Liberty); the 8x4 reduced macro runs
the same flow in CI (`make macro-ci`). Every figure below was measured by
those targets; commands and conditions are stated with each table.

## Architecture (block/rf32x16/gen.tcl)

| part | cells | per |
|---|---|---|
| storage | lat_we_1 (write-enabled latch bit) | bit |
| read port | rfrd_1 (2-nfet stack on the read bit line) | bit |
| read bit lines | 4 segments of 8 rows; pch_4 header + inv_1 per segment and column | 64 each |
| read-out | dor4_1 (footed domino OR of the 4 segments, static output inverter) = Q | column |
| decoders | per port: inv_2 per address bit, nor2_1 predecode of bit pairs, dand4_1 word-line gate (3 predecode lines + enable, evaluated while CLK is high), buf_4 word-line driver | word |
| write data | buf_4 per column | column |
| clock | buf_4 root, buf_8 per segment (headers), buf_8 per decoder, buf_4 for the read-out | |

Placement: the generator writes a plan; OpenROAD places the tap grid (a tap
every 4 bits, 25.3 um pitch, in every row) and the bit array from it (one
word per row, rows mirrored, the read port abutting its latch, a local row of
headers/inverters under each segment), then places the periphery itself
(global + detailed placement) and routes everything (signals on met1-met3,
met4 power straps). `regular.tcl` checks the placed array in the DEF.

Timing contract (the Liberty): RA/RE and WA/WE set up before CLK rises and
held until after CLK falls; D set up before CLK falls and held after it;
Q valid from CLK rise + access time until CLK falls, 0 while CLK is low.
A write and a read of the same word in one cycle read an undefined value.
The read bit lines have no keeper: a segment line that is not discharged
holds its precharge by charge and by the header's own off current; the high
phase may last at most 0.68 ms (the Liberty's `max_clock_high_phase`, see
"Read bit line hold" below).

## Layout and checks (make macro, full 32x16)

| | rf32x16 (ours) | hd32x16 (sky130_fd_sc_hd) |
|---|---|---|
| die (um) | 189.52 x 217.60 = 41,240 um2 | 155.88 x 155.88 = 24,297 um2 |
| cell area without tap/fill | 22,492 um2 | 12,825 um2 |
| storage + read port per bit | 32.5 um2 (lat_we_1 22.5 + rfrd_1 10.0) | 15.0 um2 (dlxtp_1; read mux separate) |
| instances (with tap and fill) | 2990 | 2531 |
| detailed-route violations | 0 | 0 |
| Magic drc(full) / KLayout sky130A_mr (feol, beol, offgrid) | 0 / 0 | 0 / 0 |
| netgen LVS vs write_verilog -include_pwr_gnd | match | not run (hd CDL not wired into the flow) |
| gate-level simulation (iverilog, lib/nodelint.v) | pass: every word written and read back, pattern and complement, 196 checks | - |

Step times of `make macro` (issue 27's regeneration, the first of two runs that
wrote the same DEF and abstract byte for byte: `make -j3 macro` on an 8-core
machine shared with other jobs, load average 7-8; OpenROAD, Magic and KLayout run
one thread each; build/macro/rf32x16/result.txt): OpenROAD 649 s (detailed route
648 s), merge 2 s, Magic DRC + extraction and KLayout DRC 386 s, nodelint 28 s;
1068 s in all (the second run 1182 s; an earlier run at load 20: OpenROAD 1472 s,
2069 s). With the kit's tech LEF the detailed route took 131 s
(678 s in all): met1 at the table's 0.17 width and 0.17 space fills the 0.34 um
track pitch exactly, and the router needs many more iterations to clear it. The hd
array (earlier run, 8 cores): OpenROAD 169 s, DRC 427 s.

nodelint --block on the merged GDS (every cell master once, every distinct
neighbour pair of its instances abutted between taps, the routing shapes against
the rule table's margins; a gate of the flow): 0 findings, 15 masters. Before
the router took the table's margins (tech/route.tcl writes its tech LEF) nodelint
reported 9067 findings on this GDS, 8874 of them margins where the router drew at
the kit minimum.

## Transistor level (make macro-spice, full 32x16; make macro-ci, 8x4)

ngspice on the Magic extraction of the merged GDS (flat, C only: ground and
coupling capacitance, no resistance), sky130A models, 10 fF on each Q,
input edges 0.1 ns (tt) / 0.11 ns (ss), phase 5 ns (tt) / 6 ns (ss). Cycles:
write word 0, write word 31, read both, write word 0 again (every bit flips),
read 0 while writing 31, read 31, write 0 with D changing in the high phase,
read 0. Pass = every read returns the word written (Q > 0.9 VDD or < 0.1 VDD
at the end of the phase) and every latch output holds its word.

| | rf32x16 tt | rf32x16 ss | rf8x4 tt | rf8x4 ss |
|---|---|---|---|---|
| reads / writes correct | 5/5, 5/5 | 5/5, 5/5 | 5/5, 5/5 | 5/5, 5/5 |
| read access CLK rise -> Q (ns) | 1.374 | 2.073 | 0.965 | 1.490 |
| write time CLK rise -> latch flipped (ns) | 1.143 | 1.741 | 0.837 | 1.295 |
| bit-line precharge CLK fall -> RBL 90 % (ns) | 0.583 | 0.730 | 0.408 | 0.525 |
| energy per read cycle (pJ) | 5.68 | 4.50 | 2.39 | 1.74 |
| energy per write cycle, 16 (4) bits flipping (pJ) | 8.79 | 6.90 | 3.08 | 2.26 |
| leakage, precharge state, every latch 0 (uW) | 0.751 | 4.005 | 0.107 | 0.542 |
| ngspice time (s) | 2139 | 2223 | 162 | 168 |

Both sizes are routed with the rule table's margins. The 32x16 columns are issue
27's `make macro-spice` (2,227 s wall, the two corners in parallel, one core and
about 6 GB each, on the routing `make macro` committed); before, they were from the
routing without the margins and the committed Liberty had not been regenerated
since (read access 1.436 / 2.165 ns and read energy 6.08 / 4.81 pJ at tt / ss; at
ss write 1.739 ns, precharge 0.742 ns, write energy 6.89 pJ). The 8x4 columns are
from `make macro-ci` (met1 wires 0.17 um apart instead of 0.14: the 8x4 read access
0.944 -> 0.965 ns at tt, 1.453 -> 1.490 ns at ss).

Energy is the supply charge times VDD over one cycle window; it is dominated
by the clocked circuits, not by the bits: every cycle precharges all 64
segment bit lines' headers, clocks 64 domino word-line gates and 16 domino
read-out gates, and drives 6 buf_8 clock buffers, whether or not RE/WE are
high: a cycle with neither RE nor WE high (e_idle in
build/macro/rf32x16/spice/tt/results.txt) already takes 1.95 pJ at 32x16 tt,
a third of a read cycle. (An earlier 8x4 run, before this session's dor4_1
resize, split the supply charge as 0.40 pC in the 1.5 ns after a CLK rise
with nothing selected, 0.50 pC after a CLK fall, 0.08 pC for RE and WE.)
Gating the decoder and header clocks with RE/WE is the obvious next step.

## Beside sky130_fd_sc_hd

The same 32x16 array (same ports) from hd cells: dlxtp_1 per bit, and4_2
write word-line gates (predecoded address & WE&CLK), a static mux4/mux4/mux2
read tree per bit (Q follows RA, no clock), through the same OpenROAD steps
with the sky130hd platform where it lies in $FLOW_HOME (its site, tap cell,
PDN script, fill; buffer_ports + repair_design for the address fan-out;
signals met1-met5). block/rf32x16/gen_hd.tcl, pnr_hd.tcl, hd_flow.tcl
(`make macro-hd`).

| | ours, rf32x16 | hd32x16 |
|---|---|---|
| die area | 41,240 um2 (1.70x) | 24,297 um2 |
| read access | 1.37 ns tt, 2.07 ns ss: CLK rise -> Q, ngspice (address set up before CLK rises) | 3.55 ns tt, 7.02 ns ss: RA -> Q through the mux tree, OpenSTA with the hd Liberty and OpenROAD's parasitics |
| write | 1.14 ns tt, 1.74 ns ss: CLK rise -> latch flipped, ngspice | 1.80 ns tt, 3.40 ns ss: CLK -> GATE -> Q of the latest latch, OpenSTA |
| leakage | 0.75 uW tt, 4.0 uW ss (ngspice op) | 0.006 uW tt, 10.3 uW ss (hd Liberty) |

Same method, same bench, reduced size (8x4 of each, ngspice on the Magic
extraction, tt): read cycle 2.30 pJ (ours) vs 0.24 pJ (hd); write cycle with
every bit flipping 2.98 pJ vs 0.60 pJ; the hd read access RA -> Q is 1.19 ns
(tt) against our CLK -> Q 0.94 ns. The hd array is smaller (its cells are
half our 5.44 um height and it has no precharge or domino periphery) and uses
a tenth of the energy per access; ours gives a clocked, registered-address
read with a 1.37 ns access at 32 words (tt; 2.07 ns at ss), against the hd
array's 3.55 ns RA -> Q (OpenSTA, tt).

## Read bit line hold (issue 17)

`tclsh block/rf32x16/bl_hold.tcl report block/rf32x16/bl_hold.md` (not run by make; the
test below runs its bench): one read-out column as gen.tcl wires it (four segments of 8
rfrd_1 on RBL with a pch_4 header and an inv_1 sense, into one dor4_1, 10 fF on X), the
Magic-extracted cell netlists with R and C (the routed line's wire capacitance left out:
it only slows the droop). Worst data pattern for a read of 0: the selected cell stores 0
with its word line high, every other cell of its segment and every cell of the three
other segments stores 1 with its word line low (each leaks through its off word-line
nfet). CLK low 2 ns, then held high. DC: the level the lines settle to however long the
phase lasts; t_fail: CLK rise to X crossing VDD/2 (the read returns 1); bound: t_fail / 2.

| corner | DC: RBL selected / other segments, X | DC with twice the leaking cells | t_fail | bound |
|---|---|---|---|---|
| ff_n40C_1v95 | 0.85 / 0.89 V, X high (wrong) | 0.75 / 0.76 V, X high | 1.37 ms | 0.68 ms |
| ff 125 C 1.95 V | 1.95 / 1.95 V, X low | 1.95 / 1.95 V, X low | none within 1 ms | none: held at DC |
| tt_025C_1v80 | 1.38 / 1.43 V, X low | 1.25 / 1.26 V, X low | none within 1 s | none: held at DC |

Hot, the header's off current (two 2.00 um pfets) outweighs the cells' (the line stays
within 3 mV of VDD with four times the leaking cells); cold, the cells' leakage wins but
takes 1.37 ms to flip the sense inverter. The bound, 0.68 ms of high phase (a clock of at
least about 0.74 kHz at 50 % duty), is five orders above the macro's phase (5 ns at tt,
6 ns at ss in the benches above), so no keeper is added. Both Liberty files carry it on
CLK as `max_clock_high_phase : 680000` (ns; `define (max_clock_high_phase, pin, float)`):
OpenSTA reads the attribute but has no check of a maximum pulse width or period
(report_check_types knows min_period, min_pulse_width, max_skew), so it is documented
there and held by tests/bl_hold.test.tcl: the committed bound equals bl_hold.md's, the
bench at the bound reads 0 (X below 10 % VDD), and the damaged input, a phase 2.5 times
the bound (past t_fail), reads 1 and is flagged.

## Views

Written by `make macro` (the abstract) and `make macro-spice` (the Liberty), each
with a manifest beside it (rf32x16.lef.manifest, rf32x16.lib.manifest): the sha256
of the views and of every input they were built from, and the tool versions
(block/rf32x16/views.tcl). CI builds only the 8x4 and regenerates none of these
views; it recomputes the manifests' inputs from the tree and fails, naming each,
when one changed (tests/macro.test.tcl; README, "Committed views of the 32x16 macro").

- block/rf32x16/views/rf32x16.lef: OpenROAD write_abstract_lef of the routed
  macro (pins on met2/met3 at the edges, met4 power straps, OBS).
- block/rf32x16/views/rf32x16_tt_025C_1v80.lib, rf32x16_ss_100C_1v60.lib:
  written by spice.tcl from the measurements above: CLK -> Q (rising edge:
  access; falling edge: reset), setup/hold of RA/RE/WA/WE/D, CLK minimum pulse
  widths (high: max of access and write; low: bit-line precharge), pin
  capacitance from the charge each input source delivers on an edge,
  leakage. Scalar values (one slew, one load). Setups and holds are derived
  from measured path delays (address -> predecode line at the word-line gate
  minus CLK -> the gate's clock; CLK fall -> word line off minus D -> latch),
  not from a bisection of failing input timing.

## Wall times in CI (make test)

`make macro-ci` (8x4, everything above including both ngspice corners in
parallel): 158 s in this session's `make` (6 cores shared with other jobs); tests/macro.test.tcl: about 40 s (its
damaged-netlist ngspice run is most of it).
