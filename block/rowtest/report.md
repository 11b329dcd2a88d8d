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
  tiehi > buf_4 and tielo > inv_1, 8 decap_4, and per lane a logic branch xor2_1 > xnor2_1 >
  mux2_1 > buf_1 > buf_2 (off inv_1 and inv_2's outputs, S from the next lane's input) and a
  clock-style chain clkbuf_4 > clkbuf_8 > clkinv_4 with an antenna diode_2 on its first net.
  50 outputs, 8 inputs. (No Yosys: the block is written cell by cell.)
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
| die / core | 99.08 x 90.25 um / 87.86 x 76.16 um (14 rows of 5.44 um) |
| cell area | 2800.2 um2 logic + decap; 6691.4 um2 with taps and fill (core full) |
| instances | 662: inv_1 17, inv_2 16, inv_4 16, inv_8 8, buf_1 8, buf_2 8, buf_4 9, buf_8 8, buf_16 8, invh_1 8, invh_4 8, bufh_4 8, xor2_1 8, xnor2_1 8, mux2_1 8, clkbuf_4 8, clkbuf_8 8, clkinv_4 8, diode_2 8, tiehi 1, tielo 1, decap_4 8, tap 48, fill_4 311, fill_2 52, fill_1 63 |
| routed signal wire length | 3926 um (met1 1320, met2 2435, met3 170); 767 vias |
| detailed-route violations | 0 (`detailed_route_num_drvs`; route_drc.rpt empty) |
| pin access | 256 pins, 44 unique instance patterns, no DRT-0073/0074 |
| Magic drc(full), top cell | 0 |
| KLayout sky130A_mr feol/beol/offgrid | 0 |
| netgen LVS | Circuits match uniquely (every leaf cell matched against its hand CDL; tap/fill flattened, no devices) |
| STA tt_025C_1v80 | WNS +0.575 ns (in[2] -> s[2]: inv_1, inv_2, xor2_1, xnor2_1, mux2_1, buf_1, buf_2), TNS 0, worst hold +0.693 ns, 48 timed endpoints, 0 unannotated nets |
| STA ss_100C_1v60 | WNS +0.177 ns (in[1] -> s[2], through mux2_1's S), TNS 0, worst hold +0.787 ns, 48 endpoints, 0 unannotated |
| nodelint (merged GDS) | runs, 879 findings; see below |

Worst tt path, stage delays (ns): inv_1 0.190, inv_2 0.119, xor2_1 0.176, xnor2_1 0.140,
mux2_1 0.141, buf_1 0.090, buf_2 0.165; arrival 1.225 ns.
Worst tt path through the hvt branch (OpenSTA `report_checks -to [get_ports h*]` on the same
netlist, SPEF and Liberty): in[6] -> h[6], inv_1 0.182, inv_2 0.111, invh_1 0.138,
invh_4 0.038, bufh_4 0.139; arrival 0.811 ns, slack +0.989 ns. Through the clock-style
chain (`-to [get_ports c*]`): in[3] -> c[3], clkbuf_4 0.144, clkbuf_8 0.108 (with a
diode_2 on its input net), clkinv_4 0.054; arrival 0.507 ns.

## Time per step (wall, this machine)

| step | s |
|---|---|
| OpenROAD total (read, floorplan, tapcell, PDN, place, GRT, fill, RCX, write: each < 0.2) | 40.5 |
| of which detailed routing | 39.6 |
| KLayout merge (def2stream) | 6.2 |
| Magic drc(full) + extraction | 68.1 |
| KLayout sky130A_mr (feol, beol, offgrid) | 15.8 |
| netgen LVS | 0.3 |
| OpenSTA tt / ss | 0.14 / 0.20 |
| nodelint | 14.0 |
| **make block** | **146** (load average 15 on 8 cores while it ran) |
| tests/block.test.tcl (damaged GDS re-checked by both decks: most of it) | 33 |

## nodelint on the block

nodelint is a cell checker; on the block it reports 879 findings, none a kit DRC
violation: template checks that describe a cell (height 67.8 != 5.44, width not a
whole number of sites, rails: template 7; well and implant edges: wells 12, three of them
hvtp now that the block holds hvt cells; no labelled li1 signal pins: pin_access 12), and margin
findings where the router drew at the kit minimum rather than kit + nodelint's
margin: met1 width 378, met1 space 405, li1 space 65 (0.195 against 0.200: the
L1M1 via pads next to cell li1). They are reported (build/block/rowtest/nodelint/),
not a gate.

## Not done / limits

- No Yosys synthesis (the structural netlist was allowed); the block has no
  sequential cells (the library's row cells have none), so STA times
  input-to-output paths against a virtual clock.
- Routing used met1-met3 (met3 170 um): the block is small (216 logic cells).
