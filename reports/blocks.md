# Blocks through ORFS: our library against sky130_fd_sc_hd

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

## gcd_step (implemented at 3.0 ns)

| figure | nodelint | sky130_fd_sc_hd | nodelint / hd |
|---|---|---|---|
| die (um) | 135.14 x 135.14 | 74.42 x 74.42 | 3.30 (area) |
| cell area (um2) | 7204 | 3032 | 2.38 |
| instances | 596 | 341 | 1.75 |
| shortest closing period at tt (ns) | 3.79 | 3.96 | 0.96 |
| shortest closing period at ss (ns) | 5.41 | 7.75 | 0.70 |
| setup slack at 3.0 ns, tt / ss (ns) | -0.471 / -1.443 | -0.573 / -2.850 | |
| power at 3.96 ns, tt (mW) | 0.639 | 0.526 | 1.21 |
| leakage, tt (uW) | 0.277 | 0.00146 | 189.73 |
| leakage, ss (uW) | 1.44 | 2.04 | 0.71 |
| route DRC (violations) | 0 | 0 | |
| merged GDS DRC, Magic drc(full) / KLayout | 0 / 0 | not run | |
| LVS (netgen, hand CDLs) | match | not run | |

Our cells in the routed gcd_step: buf_1, buf_16, buf_2, buf_4, buf_8, bufh_4, inv_1, inv_2, inv_4, invh_4, mux2_1, nand2_1, nor2_1, xnor2_1, xor2_1.
