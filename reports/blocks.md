# Blocks through ORFS: our library against sky130_fd_sc_hd

> Partly re-measured by CI: the nodelint column of the gcd section (make gcd, the CI design; tests/reports.test.tcl); the sky130_fd_sc_hd column and the gcd_step section are not re-measured by CI (three more ORFS runs) (flow/reports.tcl).

Written by `make blocks-report` (block/gcd/report.tcl) from the runs of `make gcd` and
`make gcd-hd` (block/gcd/flow.tcl). Each design goes through the same ORFS (`$FLOW_HOME/Makefile`,
design config block/gcd/config.mk, the settings of ORFS's own sky130hd gcd config but flat) on
platform/nodelint and on sky130hd, implemented (synthesis, placement, CTS, timing repair, route)
at the clock period of block/gcd/constraint.sdc, inputs and outputs at 20 % of the period.
STA in OpenROAD on the routed block with its OpenRCX parasitics, every driver annotated:
lib/nodelint_tt_025C_1v80.lib / _ss_100C_1v60.lib against the kit's sky130_fd_sc_hd tt_025C_1v80 /
ss_100C_1v60. Shortest closing period: the routed block as it is, timed with our SDC at each
period tried (bisection on a 10 ps grid) until setup and hold slack are >= 0 at that corner.
Power: OpenROAD report_power (default activities) at tt, both libraries at the common clock (the
longer of the two tt periods). Cell area and instances: logic cells (tap, fill and decap cells
not counted).

## gcd (implemented at 2.0 ns)

| figure | nodelint | sky130_fd_sc_hd | nodelint / hd |
|---|---|---|---|
| die (um) | 140.13 x 140.13 | 82.39 x 82.39 | 2.89 (area) |
| cell area (um2) | 10112 | 4359 | 2.32 |
| instances | 582 | 448 | 1.30 |
| shortest closing period at tt (ns) | 3.01 | 3.88 | 0.78 |
| shortest closing period at ss (ns) | 4.46 | 7.71 | 0.58 |
| setup slack at 2.0 ns, tt / ss (ns) | -0.803 / -1.961 | -1.503 / -5.211 | |
| power at 3.88 ns, tt (mW) | 2.16 | 2.1 | 1.03 |
| leakage, tt (uW) | 0.274 | 0.00185 | 148.11 |
| leakage, ss (uW) | 1.37 | 2.7 | 0.51 |
| route DRC (violations) | 0 | 0 | |
| merged GDS DRC, Magic drc(full) / KLayout | 0 / 0 | not run | |
| LVS (netgen, hand CDLs) | match | not run | |

Our cells in the routed gcd: and2_1, aoi21_1, aoi21h_1, aoi22h_1, buf_1, buf_16, buf_2, buf_4, buf_8, bufh_2, bufh_4, bufh_8, clkbuf_8, clkbufh_4, clkinv_4, dfxtp_1, inv_1, inv_2, inv_4, invh_1, invh_2, invh_4, mux2_1, nand2_1, nand2h_2, nand3_1, nand3h_1, nand4h_1, nor2_2, nor2h_1, nor2h_2, nor3h_1, oai21_1, oai21h_1, oai22_1, oai22h_1, or2h_1, xnor2h_1, xor2h_1.

## gcd_step (implemented at 3.0 ns)

| figure | nodelint | sky130_fd_sc_hd | nodelint / hd |
|---|---|---|---|
| die (um) | 117.94 x 117.94 | 74.42 x 74.42 | 2.51 (area) |
| cell area (um2) | 5813 | 3032 | 1.92 |
| instances | 405 | 341 | 1.19 |
| shortest closing period at tt (ns) | 3.29 | 3.96 | 0.83 |
| shortest closing period at ss (ns) | 4.68 | 7.75 | 0.60 |
| setup slack at 3.0 ns, tt / ss (ns) | -0.172 / -1.006 | -0.573 / -2.850 | |
| power at 3.96 ns, tt (mW) | 0.55 | 0.526 | 1.05 |
| leakage, tt (uW) | 0.167 | 0.00146 | 114.38 |
| leakage, ss (uW) | 0.867 | 2.04 | 0.43 |
| route DRC (violations) | 0 | 0 | |
| merged GDS DRC, Magic drc(full) / KLayout | 0 / 0 | not run | |
| LVS (netgen, hand CDLs) | match | not run | |

Our cells in the routed gcd_step: and2_1, aoi21_1, aoi21h_1, aoi22_1, buf_1, buf_16, buf_2, buf_4, buf_8, bufh_1, bufh_16, bufh_2, bufh_4, bufh_8, clkbufh_8, inv_1, inv_2, inv_4, invh_2, invh_4, mux2_1, nand2_1, nand2_2, nand2h_1, nand2h_2, nand3_1, nand3h_1, nand4_1, nand4h_1, nor2_1, nor2_2, nor2h_1, nor2h_2, nor3_1, nor3h_1, oai21_1, oai21h_1, oai22_1, oai22h_1, or2_1, or2h_1, xnor2_1, xnor2h_1, xor2h_1.
