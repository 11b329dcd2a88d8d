# Figures not yet met

The one list of figures that have a target and do not meet it. CI prints it
at the end of `make test`, just before the summary line. **No release is cut
while this list holds a row.** A report that says a target is "not met" names
the row's id (`[unmet:ID]`); tests/unmet.test.tcl fails on a claim whose id is
not here, and on a row here with a field missing.

| id | figure | target | measured | corner | command | issue |
|---|---|---|---|---|---|---|
| dor4-ramp100 | dor4_1 A->X rise / sky130_fd_sc_hd__or4_1 A->X rise, ideal 100 ps input ramp, 10 fF | <= 0.50 | 0.51 tt, 0.47 ss, 0.51 ff, 0.50 hold (ff 125 C; above 0.50 before rounding) | every domino corner, extracted | make domino (char/reports/domino_<corner>.md) | 17 |
| dor4-edge | dor4_1 A->X rise / or4_1 A->X rise, both inputs from the bench's inverter driver, 10 fF | <= 0.50 | 0.50 tt (above before rounding), 0.48 ss, 0.50 ff (above before rounding), 0.49 hold | every domino corner, extracted | make domino (char/reports/domino_<corner>.md) | 17 |
| dor4-ramp200 | dor4_1 A->X rise / sky130_fd_sc_hd__or4_1 A->X rise, ideal 200 ps input ramp, 10 fF | <= 0.50 | 0.54 tt, 0.51 ss, 0.52 ff, 0.52 hold (ff 125 C); no variant of the frontier reaches 0.50 at the Liberty centre (the fastest 0.54 at 7.33x the area, char/reports/dor4_pareto.md) | every domino corner, extracted | make domino (char/reports/domino_<corner>.md) | 17 |
| dor4-ramp400 | dor4_1 A->X rise / or4_1 A->X rise, ideal 400 ps input ramp, 10 fF | <= 0.50 | 0.56 tt, 0.55 ss, 0.53 ff, 0.51 hold (ff 125 C) | every domino corner, extracted | make domino (char/reports/domino_<corner>.md) | 17 |
| dor4-centre | dor4_1 A->X rise / or4_1 A->X rise at the Liberty centre (0.1225 ns, 8.66 fF) | <= 0.50 | 0.55 (102.3 / 186.7 ps, reports/compare_hd.md); frontier of 15 variants: the fastest 0.54 (char/reports/dor4_pareto.md) | tt_025C_1v80, extracted | make views (reports/compare_hd.md); tclsh char/domino/pareto.tcl (char/reports/dor4_pareto.md) | 17 |
| dor4-area | dor4_1 area / or4_1 area | <= 4x | 7.0x (3.94x scaled to 9 tracks, char/reports/domino_area.md); no variant of the frontier reaches 4x (the smallest 4.33x, at 0.74x the delay, char/reports/dor4_pareto.md); at the width its nfets need, 2.44x scaled (char/reports/domino_area.md) | - | make views (reports/compare_hd.md); tclsh char/domino/area.tcl (char/reports/domino_area.md) | 17 |
| dor4-energy | dor4_1 energy per evaluate+precharge cycle / or4_1's | <= 2x | 2.73x (145.4 / 53.3 fJ, reports/compare_hd.md); 2x or less only at the narrowest variants (1.96x at 0.70x the delay, char/reports/dor4_pareto.md) | tt_025C_1v80, extracted | make views (reports/compare_hd.md) | 17 |
| rf-area | rf32x16 die area / the same array from sky130_fd_sc_hd cells | <= 1.2x | 1.70x (block/rf32x16/report.md) | - | make macro; make macro-hd (block/rf32x16/report.md) | 17 |
| rf-read-energy | rf read energy per cycle / kit-built array's (8x4, ngspice, both extracted) | <= 2x | 2.30 / 0.24 pJ (block/rf32x16/report.md) | tt_025C_1v80, extracted | make macro-ci; make macro-hd (block/rf32x16/report.md) | 17 |
| rf-leakage | rf32x16 leakage / kit-built array's | <= 10x | 0.751 / 0.006 uW (block/rf32x16/report.md) | tt_025C_1v80 | make macro-spice; make macro-hd (block/rf32x16/report.md) | 17 |
| lat-we-pulse | lat_we_1 minimum WE pulse that writes both values, D driven by inv_1, WE by buf_4 | <= 0.30 ns | no pulse writes a 1 at any corner (tried up to 2.0 / 4.0 / 2.0 ns tt/ss/ff); with D through buf_4 117.6 / 188.7 / 78.1 ps; a 12-transistor differential-write bit on its hand schematic, not drawn (reports/latch_write.md). The cell is dont_use and char/drivers.tcl refuses a D driver weaker than buf_4 | every corner, extracted | tclsh char/latch_write.tcl lat_we_1 build/lw CORNER (reports/latch_write.md) | 12 |
| cam-we-pulse | cam_bit_1 minimum WE pulse that writes both values, D driven by inv_1, WE by buf_4 | <= 0.30 ns | no pulse up to 4.0 ns writes a 1 (the lat_we_1 storage); with D through buf_4 110.9 / 183.0 / 73.7 ps tt/ss/ff (reports/latch_write.md) | ss_100C_1v60 (inv_1), every corner (buf_4), extracted | tclsh char/latch_write.tcl cam_bit_1 build/lw CORNER (reports/latch_write.md) | 12 |
| leak-hvt | low-leakage flavour of every static and sequential cell, tt leakage at or below its kit counterpart's | every static and sequential cell | static: 27 low-leakage cells (<function>h_<drive>), each at or below its kit cell (reports/compare_hd.md, the table of low-leakage flavours); missing: clkinv_4 (no clkinvh_4: an hvt clock inverter cannot be balanced in its 6 sites, README), lat_we_1 and the flip-flops | tt_025C_1v80, extracted | make views (reports/compare_hd.md) | 14 |
| lint-cell-speed | nodelint, one cell of ours, every check with abutment, 2 cores | < 1 s | 16.4-18.3 s wall, 15.2-15.4 s CPU (inv_1) at host load 25-27, where the same command gave 5.4 s / 5.7 s CPU at load 15-19; without abutment 1.1 s; floor: a fresh KLayout running an empty script costs 5.8 s CPU here (its Ruby and Python bindings registered at startup, `klayout -b -d 31`), the kit's deck on inv_1 alone 10.8 s CPU of which its 785 operations 1.7 s, so not below 1 s with the kit's deck in a KLayout process per run | 2 cores (taskset -c 0,1), host load 25-27 | `taskset -c 0,1 tclsh nodelint/nodelint build/inv_1/inv_1.gds`; make nodelint-bench | 15 |
| lint-lib-speed | nodelint --lib, every check and all-pairs abutment, 2 cores | < 30 s | 220 s wall, 216 s CPU for 51 cells at host load 27 (geometry 3.8 s, abutment composite 214.5 s); the composite draws each seam once (one chain in rows of one tap span, a pair and its mirror image one seam): make's build/drc/abut.drc 192 s wall / 212 s CPU against 701 s / 684 s for the pair rows at load 25 (NL_JOBS=2, two cores), Magic drc(full) the larger part | 2 cores (taskset -c 0,1), host load 27 | `taskset -c 0,1 tclsh nodelint/nodelint -q --lib --no-reuse` | 15 |
| hd-lint-speed | nodelint on every sky130_fd_sc_hd cell with abutment, 2 cores | < 60 s | 371 s wall, 293 s CPU at host load 25 (79-105 s wall at load 15-19 before); same session on taskset -c 4,5: 313 s / 344 s CPU with four self-abutment rows, 284 s / 291 s with three (geometry about 40 s, Magic about 145 s, KLayout about 90 s wall) | 2 cores (taskset -c 0,1), host load 25 | taskset -c 0,1 make nodelint-hd | 15 |
| ci-time | .ci/run from a fresh clone, taskset -c 0,1 | < 20 min | 47.4 min (2,843 s: 408 passed, 0 failed, at 9c3b033; make build+check 2,312 s of it); 43.8 min at 7444ea0 on cores 6,7 with other jobs beside it. make check now regenerates all three corners in full (issue 20) and runs the states, report and case checks of issues 21-27; the characterization's model bins were trimmed to the devices (about twice as fast) | 2 cores (taskset -c 0,1) | taskset -c 0,1 .ci/run | 16 |
| gcd-area | gcd cell area (logic cells), ours / sky130_fd_sc_hd, same ORFS | <= 2x | 2.32x (10112 / 4359 um2; 582 / 448 instances); the 16-track cells at the template's height are larger than the kit's cell for cell (reports/compare_hd.md); gcd_step 1.92x (5813 / 3032 um2) (reports/blocks.md) | - | make gcd; make gcd-hd; make blocks-report (reports/blocks.md) | 13 |
