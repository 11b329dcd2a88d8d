# rowtest: a placed and routed block of every row cell

> Not re-measured by CI: a description of the block and its flow, with no figure of a run; make block's figures are gated by tests/block.test.tcl (flow/reports.tcl).

`make block` (mk/block.mk, driver `block/rowtest/flow.tcl all`).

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

## Results

`make block` writes the block's figures into `build/block/rowtest/result.txt` (route
violations, Magic and KLayout DRC, LVS, STA at tt and ss, nodelint --block, die, area,
instances, wire length) and tests/block.test.tcl gates them (route 0, DRC 0 / 0, LVS match,
timed at both corners with every net annotated, nodelint 0 findings). This page describes
the block and its flow; it quotes none of those figures, which change with every cell.

## nodelint on the block

`nodelint --block build/block/rowtest/rowtest.gds --top rowtest --lef lib/nodelint.lef`
(`block/rowtest/flow.tcl` step 6; the block fails when it has a finding): each of the 17
cell masters is checked once against our template; each of the 105 distinct left/right
neighbour pairs of the placed instances (masters and orientations) is abutted between taps
in a normal row, a mirrored row and a normal row again (Magic drc(full) + KLayout); the
top's own shapes (router wires and vias, the power grid) are checked against the rule
table's widths and spaces, kit + margin, among themselves and against the cells' shapes.
0 findings. Before the router took the table's margins (the kit tech LEF, routing at the
kit minimum) nodelint found met1 width, met1 space and li1 space below the margins on
this block; tests/block.test.tcl puts a met1 wire just under the margin from a routed wire
(legal for the kit) and nodelint --block flags it.

## Not done / limits

- No Yosys synthesis (the structural netlist was allowed).
