# rowtest: a placed and routed block of every row cell

`make block` (mk/block.mk, driver `block/rowtest/flow.tcl all`). All figures below
were measured on this machine (8 cores, OpenROAD 26Q2, KLayout 0.30.8,
magic 8.3.629, netgen 1.5.321, OpenSTA 3.1.0) from `build/block/rowtest/result.txt`
and the logs beside it.

## What it is

- Netlist `rowtest_in.v`, structural: 8 lanes of inv_1 > inv_2 > inv_4 > inv_8 >
  buf_4 > buf_8 > buf_16, a side branch per lane (inv_1 > inv_2), a cross-lane
  inv_4 load on each buf_16, a low-leakage branch per lane off inv_2's output
  (invh_1 > invh_4 > bufh_4, so hvt cells sit beside svt cells in the rows),
  tiehi > buf_4 and tielo > inv_1, 8 decap_4, and the static gates (nand2_1, nor2_1,
  nand2_2, nand3_1, nand4_1, nor2_2, nor3_1, and2_1, or2_1, aoi21_1, oai21_1, aoi22_1,
  oai22_1) fed from the lanes, one or two deep, on outputs g[7:0]. 42 outputs, 8 inputs. (No Yosys: the block is written cell by cell.)
- OpenROAD (`pnr.tcl`): tech LEF `$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef`
  where it lies, `lib/nodelint.lef`; `initialize_floorplan -site nodelint_site`
  (utilisation 40 %), tracks on the cells' pin grid, `tapcell -distance 14 -tapcell_master tap`,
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

| item | value |
|---|---|
| die / core | 78.25 x 71.52 um / 67.16 x 59.84 um (11 rows of 5.44 um) |
| cell area | 1634.1 um2 logic + decap; 4018.9 um2 with taps and fill (core full) |
| instances | 439: inv_1 17, inv_2 16, inv_4 16, inv_8 8, buf_4 9, buf_8 8, buf_16 8, invh_1 8, invh_4 8, bufh_4 8, tiehi 1, tielo 1, nand2_1, nor2_1, nand2_2, nand3_1, nand4_1, nor2_2, nor3_1, and2_1, or2_1, aoi21_1, oai21_1, aoi22_1, oai22_1 1 each, decap_4 8, tap 26, fill_4 179, fill_2 54, fill_1 51 |
| routed signal wire length | 2328 um (met1 963, met2 1367); 492 vias |
| detailed-route violations | 0 (`detailed_route_num_drvs`; route_drc.rpt empty) |
| pin access | 237 pins, 38 unique instance patterns, no DRT-0073/0074 |
| Magic drc(full), top cell | 0 |
| KLayout sky130A_mr feol/beol/offgrid | 0 |
| netgen LVS | Circuits match uniquely (every leaf cell matched against its hand CDL; tap/fill flattened, no devices) |
| STA tt_025C_1v80 | WNS +0.820 ns (in[7] -> x[0], 8 stages), TNS 0, worst hold +0.645 ns, 40 timed endpoints, 0 unannotated nets |
| STA ss_100C_1v60 | WNS +0.560 ns, TNS 0, worst hold +0.730 ns, 40 endpoints, 0 unannotated |
| nodelint (merged GDS) | runs, 683 findings; see below |

Worst tt path, stage delays (ns): inv_1 0.166, inv_2 0.092, inv_4 0.073, inv_8 0.032,
buf_4 0.114, buf_8 0.115, buf_16 0.119, inv_4 0.062; arrival 0.980 ns (l7's inv_1 also drives
an input of nand4_1). Worst tt path to the static gates (`report_checks -to [get_ports g*]`):
in[3] -> g[2], inv_1 0.104, inv_2 0.115, inv_4 0.061, inv_8 0.039, inv_1 0.069, nor3_1 0.331
(rising into the 20 fF output load); arrival 0.920 ns, slack +0.880 ns. At ss: in[4] -> g[3]
through and2_1 0.179 and aoi21_1 0.249, arrival 1.183 ns, slack +0.617 ns.
Worst tt path through the hvt branch (OpenSTA `report_checks -to [get_ports h*]` on the same
netlist, SPEF and Liberty): in[0] -> h[0], inv_1 0.094, inv_2 0.065, invh_1 0.105,
invh_4 0.037, bufh_4 0.136; arrival 0.639 ns, slack +1.161 ns (before the static gates were
added; with them, in[4] -> h[4]: arrival 0.794 ns, slack +1.006 ns).

## Time per step (wall, this machine)

| step | s |
|---|---|
| OpenROAD total (read, floorplan, tapcell, PDN, place, GRT, fill, RCX, write: each < 0.1) | 11.7 |
| of which detailed routing | 11.1 |
| KLayout merge (def2stream) | 3.0 |
| Magic drc(full) + extraction | 24.5 |
| KLayout sky130A_mr (feol, beol, offgrid) | 12.0 |
| netgen LVS | 0.4 |
| OpenSTA tt / ss | 0.17 / 0.14 |
| nodelint | 6.1 |
| **make block** (machine loaded by other jobs) | **58** |
| tests/block.test.tcl (damaged GDS re-checked by both decks: most of it; before the static gates) | 33 |

## nodelint on the block

nodelint is a cell checker; on the block it reports 683 findings (figures below are of
the run before the static gates were added, 472; now margins 650: met1 width 243, met1
space 339, li1 space 68; pin_access 14, wells 12, template 7), none a kit DRC
violation: template checks that describe a cell (height 67.8 != 5.44, width not a
whole number of sites, rails: template 7; well and implant edges: wells 12, three of them
hvtp now that the block holds hvt cells; no labelled li1 signal pins: pin_access 7), and margin
findings where the router drew at the kit minimum rather than kit + nodelint's
margin: met1 width 182, met1 space 212, li1 space 52 (0.195 against 0.200: the
L1M1 via pads next to cell li1). They are reported (build/block/rowtest/nodelint/),
not a gate.

## Not done / limits

- No Yosys synthesis (the structural netlist was allowed); the block has no
  sequential cells (the library's row cells have none), so STA times
  input-to-output paths against a virtual clock.
- Routing used only met1/met2: the block is small (129 logic cells).
