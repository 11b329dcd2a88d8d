# rowtest: a placed and routed block of every row cell

`make block` (mk/block.mk, driver `block/rowtest/flow.tcl all`). All figures below
were measured on this machine (8 cores shared with other jobs, load average near 8; OpenROAD 26Q2, KLayout 0.30.8,
magic 8.3.629, netgen 1.5.321, OpenSTA 3.1.0) from `build/block/rowtest/result.txt`
and the logs beside it.

## What it is

- Netlist `rowtest_in.v`, structural: 8 lanes of inv_1 > inv_2 > inv_4 > inv_8 >
  buf_4 > buf_8 > buf_16, a side branch per lane (inv_1 > inv_2), a cross-lane
  inv_4 load on each buf_16, a low-leakage branch per lane off inv_2's output
  (invh_1 > invh_4 > bufh_4, so hvt cells sit beside svt cells in the rows),
  tiehi > buf_4 and tielo > inv_1, 8 decap_4. 34 outputs, 8 inputs. (No Yosys: the block is written cell by cell.)
- OpenROAD (`pnr.tcl`, with the steps it shares with the macro in `block/pnr_common.tcl`):
  tech LEF `build/block/rowtest/nodelint_route.tlef`, written by `tech/route.tcl` from
  `$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef` where it lies with li1 and met1
  widths and spaces raised to the rule table's kit + margin (li1 space 0.20, met1 width and
  space 0.17), `lib/nodelint.lef`; `initialize_floorplan -site` the template's site
  (utilisation 40 %), tracks on the cells' pin grid (the template's), `tapcell -distance 14 -tapcell_master tap`,
  PDN: 0.96 um met1 follow-pins on the cells' rails + 1.6 um met4 straps
  (27.6 um pitch, met1-met4 via stacks, pins on met4), global placement
  (density 0.55), detailed placement, `set_routing_layers -signal met1-met5`,
  global + detailed route, `filler_placement {fill_4 fill_2 fill_1}`,
  `extract_parasitics` (sky130hd rcx rules where they lie) -> SPEF,
  `write_verilog -include_pwr_gnd` -> `build/block/rowtest/rowtest.v`.
- Merge: `$FLOW_HOME/util/def2stream.py` with a .lyt generated in build/ from the
  sky130hd one (LEF list = tech LEF + our LEF) and our cells' `build/<c>/<c>.gds`
  -> `build/block/rowtest/rowtest.gds`.
- Checks on the merged GDS: Magic `drc(full)`, `drc count total` on the top cell
  (`magic_check.tcl`, which also extracts); KLayout `sky130A_mr.drc` feol=1 beol=1
  offgrid=1; netgen LVS of the Magic extraction against `rowtest.v` read with
  `readnet verilog` plus the leaf cells' hand CDLs (`lvs.tcl`; the report is parsed:
  last "Final result" must be "Circuits match uniquely." and no property errors).
- OpenSTA (`sta.tcl`, the standalone `sta`): our Liberty
  `lib/nodelint_tt_025C_1v80.lib` / `lib/nodelint_ss_100C_1v60.lib`, the routed signal
  netlist, the SPEF, `rowtest.sdc` (virtual clock 2.0 ns, 0.2 ns in/out delay,
  0.1 ns input slew, 20 fF on outputs).

## Results (make block with the committed Liberty)

Re-measured with the low-leakage flavours (issue 14: one instance each of the 24 new
`<function>h_<drive>` cells on outputs lp, fed from the lanes' inv_2/inv_4 outputs), `make
block` on a host at load 21-25: 861 instances, 64 masters, detailed route 0 violations,
Magic drc(full) 0, KLayout 0, LVS match, nodelint --block 0 findings; STA tt WNS +0.410 ns,
ss WNS -0.042 ns (TNS -0.105: the svt lane in[3] > inv_1 > inv_2 > xor2_1 > xnor2_1 > mux2_1 >
buf_1 > buf_2 > s[3], whose inv_2 output now also drives three low-leakage gates); 442 s
(detailed route 171, Magic drc + extraction 126, nodelint 106). The tables below are from
earlier runs.

| item | value |
|---|---|
| die / core | 74.10 x 67.78 um / 63.02 x 54.40 um (10 rows of 5.44 um) |
| cell area | 1438.9 um2 logic + decap; 3428.3 um2 with taps and fill (core full) |
| instances | 370: inv_1 17, inv_2 16, inv_4 16, inv_8 8, buf_4 9, buf_8 8, buf_16 8, invh_1 8, invh_4 8, bufh_4 8, tiehi 1, tielo 1, decap_4 8, tap 24, fill_4 151, fill_2 40, fill_1 39 |
| routed signal wire length | 1703 um (router's table: met1 654, met2 1027, met3 23); 374 vias |
| detailed-route violations | 0 (`detailed_route_num_drvs`; route_drc.rpt empty) |
| pin access | 142 pins, 26 unique instance patterns, no DRT-0073/0074 |
| Magic drc(full), top cell | 0 |
| KLayout sky130A_mr feol/beol/offgrid | 0 |
| netgen LVS | Circuits match uniquely (every leaf cell matched against its hand CDL; tap/fill flattened, no devices) |
| STA tt_025C_1v80 | WNS +0.925 ns, TNS 0, worst hold +0.783 ns, 32 timed endpoints, 0 unannotated nets |
| STA ss_100C_1v60 | WNS +0.703 ns, TNS 0, worst hold +0.911 ns, 32 endpoints, 0 unannotated |
| nodelint --block (merged GDS) | 0 findings: 17 cell masters, 105 distinct neighbour pairs, the routing shapes (a gate) |

From the run before the router kept the table's margins (kit tech LEF, WNS +0.920 ns; the
path report below was not re-run): worst tt path, stage delays (ns): inv_1 0.104, inv_2 0.066, inv_4 0.065, inv_8 0.033,
buf_4 0.113, buf_8 0.115, buf_16 0.117, inv_4 0.062; arrival 0.880 ns.
Worst tt path through the hvt branch (OpenSTA `report_checks -to [get_ports h*]` on the same
netlist, SPEF and Liberty): in[0] -> h[0], inv_1 0.094, inv_2 0.065, invh_1 0.105,
invh_4 0.037, bufh_4 0.136; arrival 0.639 ns, slack +1.161 ns.

## Time per step (wall, this machine)

| step | s |
|---|---|
| OpenROAD total (read, floorplan, tapcell, PDN, place, GRT, fill, RCX, write: each < 0.2) | 11.0 |
| of which detailed routing | 10.3 |
| KLayout merge (def2stream) | 3.6 |
| Magic drc(full) + extraction | 20.4 |
| KLayout sky130A_mr (feol, beol, offgrid) | 8.8 |
| netgen LVS | 0.2 |
| OpenSTA tt / ss | 0.18 / 0.16 |
| nodelint --block (of which the neighbour-pair composite 52) | 55 |
| **make block** | **99** |
| tests/block.test.tcl (damaged GDS re-checked by both decks: most of it) | 33 |

## nodelint on the block

`nodelint --block build/block/rowtest/rowtest.gds --top rowtest --lef lib/nodelint.lef`
(`block/rowtest/flow.tcl` step 6; the block fails when it has a finding): each of the 17
cell masters is checked once against our template; each of the 105 distinct left/right
neighbour pairs of the placed instances (masters and orientations) is abutted between taps
in a normal row, a mirrored row and a normal row again (Magic drc(full) + KLayout); the
top's own shapes (router wires and vias, the power grid) are checked against the rule
table's widths and spaces, kit + margin, among themselves and against the cells' shapes.
0 findings. Before the router took the table's margins (the kit tech LEF, routing at the
kit minimum) nodelint's margin findings on this block were met1 width 182, met1 space 212
and li1 space 52; tests/block.test.tcl puts a met1 wire 0.15 um from a routed wire (legal
for the kit, below the margin) and nodelint --block flags it.

## Not done / limits

- No Yosys synthesis (the structural netlist was allowed); the block has no
  sequential cells (the library's row cells have none), so STA times
  input-to-output paths against a virtual clock.
- Routing used only met1/met2: the block is small (116 logic cells).
