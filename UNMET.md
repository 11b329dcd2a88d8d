# Figures not yet met

The one list of figures that have a target and do not meet it. CI prints it
at the end of `make test`, just before the summary line. **No release is cut
while this list holds a row.** A report that says a target is "not met" names
the row's id (`[unmet:ID]`); tests/unmet.test.tcl fails on a claim whose id is
not here, and on a row here with a field missing.

| id | figure | target | measured | corner | command | issue |
|---|---|---|---|---|---|---|
| dor4-ramp200 | dor4_1 A->X rise / sky130_fd_sc_hd__or4_1 A->X rise, ideal 200 ps input ramp, 10 fF | <= 0.50 | 0.53 tt, 0.51 ss, 0.51 ff, 0.52 hold (ff 125 C) | every domino corner, extracted | make domino (char/reports/domino_<corner>.md) | 17 |
| dor4-ramp400 | dor4_1 A->X rise / or4_1 A->X rise, ideal 400 ps input ramp, 10 fF | <= 0.50 | 0.57 tt, 0.56 ss, 0.54 ff, 0.54 hold (ff 125 C) | every domino corner, extracted | make domino (char/reports/domino_<corner>.md) | 17 |
| dor4-centre | dor4_1 A->X rise / or4_1 A->X rise at the Liberty centre (0.1225 ns, 8.66 fF) | <= 0.50 | 0.58 | tt_025C_1v80, extracted | make views (reports/compare_hd.md) | 17 |
| dor4-area | dor4_1 area / or4_1 area | <= 4x | 7.0x | - | make views (reports/compare_hd.md) | 17 |
| dor4-energy | dor4_1 energy per evaluate+precharge cycle / or4_1's | <= 2x | 2.85x | tt_025C_1v80, extracted | make views (reports/compare_hd.md) | 17 |
| rf-area | rf32x16 die area / the same array from sky130_fd_sc_hd cells | <= 1.2x | 1.70x | - | make macro; make macro-hd (block/rf32x16/report.md) | 17 |
| rf-read-energy | rf read energy per cycle / kit-built array's (8x4, ngspice, both extracted) | <= 2x | 9.6x (2.30 / 0.24 pJ) | tt_025C_1v80, extracted | make macro-ci; make macro-hd (block/rf32x16/report.md) | 17 |
| rf-leakage | rf32x16 leakage / kit-built array's | <= 10x | 125x (0.751 / 0.006 uW) | tt_025C_1v80 | make macro-spice; make macro-hd (block/rf32x16/report.md) | 17 |
| lat-we-pulse | lat_we_1 minimum WE pulse that writes both values, D driven by inv_1, WE by buf_4 | <= 0.30 ns | about 0.5 ns | ss_100C_1v60, extracted | issue 12 finding (bench to come: char/latch_write.tcl) | 12 |
| leak-hvt | low-leakage flavour of every static and sequential cell, tt leakage at or below its kit counterpart's | every static cell | 3 of 16 static cells have one (invh_1, invh_4, bufh_4) | tt_025C_1v80, extracted | make views (reports/compare_hd.md) | 14 |
| lint-cell-speed | nodelint, one cell of ours, every check with abutment, 2 cores | < 1 s | 5.4 s wall, 5.7 s CPU (inv_1); 5.6-8.3 s, median 6.8 s over the 31 cells (was 13.7 s); floor: the kit's KLayout deck, about 4 s on any input | 2 cores (taskset -c 0,1), host load 15-19 | `taskset -c 0,1 tclsh nodelint/nodelint build/inv_1/inv_1.gds`; make nodelint-bench | 15 |
| lint-lib-speed | nodelint --lib, every check and all-pairs abutment, 2 cores | < 30 s | 106 s wall, 138 s CPU (was 170 s for the composite alone) | 2 cores (taskset -c 0,1), host load 15-19 | `taskset -c 0,1 tclsh nodelint/nodelint -q --lib --no-reuse` | 15 |
| hd-lint-speed | nodelint on every sky130_fd_sc_hd cell with abutment, 2 cores | < 60 s | 79-105 s wall over three runs (was 208 s) | 2 cores (taskset -c 0,1), host load 15-19 | taskset -c 0,1 make nodelint-hd | 15 |
| ci-time | .ci/run from a fresh clone, taskset -c 0,1 | < 20 min | 25 min (1,509 s) | - | taskset -c 0,1 .ci/run | 16 |
| clkbuf8-balance | clkbuf_8 A->X rise / fall delay at the tt table centre (spec clock_cell -balance 0.02) | 1 +- 0.02 | 0.972 (175.0 / 180.0 ps; was balanced before 0135978's extraction change) | tt_025C_1v80, extracted | tclsh char/balance.tcl tt_025C_1v80 clkbuf_8 (make test) | 13 |
