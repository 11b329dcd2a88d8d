# Figures not met

| figure | target | measured | corner | command | issue |
|---|---|---|---|---|---|
| nodelint, one cell of ours, every check with abutment, 2 cores | < 1 s | 5.4 s wall, 5.7 s CPU (inv_1); 5.6-8.3 s, median 6.8 s over the 31 cells in `make bench` (was 13.7 s). Floor: the kit's KLayout deck on any composite, 2.1 s of KLayout start and about 2 s of deck | 2 cores (`taskset -c 0,1`) of an 8-core host at load average 15-19 | `taskset -c 0,1 tclsh nodelint/nodelint build/inv_1/inv_1.gds`; `make nodelint-bench` | 15 |
| nodelint --lib, every check and all-pairs abutment, 2 cores | < 30 s | 106 s wall, 138 s CPU; 123 s in `make bench` (was 170 s for the composite alone) | 2 cores (`taskset -c 0,1`), load average 15-19 | `taskset -c 0,1 tclsh nodelint/nodelint -q --lib --no-reuse` | 15 |
| nodelint on every sky130_fd_sc_hd cell with abutment, 2 cores | < 60 s | 79-105 s wall over three runs (93 s with 125 s CPU; 105 s in `make bench`; was 208 s) | 2 cores (`taskset -c 0,1`), load average 15-19 | `taskset -c 0,1 make nodelint-hd` (same arguments) | 15 |
