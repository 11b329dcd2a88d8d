# nodelint

nodelint is a Tcl QA kit for SKY130 standard-cell libraries. It is proven on a
small high-drive register-file and domino library that is built here from Tcl
generators over Magic's sky130 device generators (gencell `_draw` procedures for
nfet_01v8, pfet_01v8, pfet_01v8_hvt). No kit cell is copied; sky130_fd_sc_hd is
used only as a second input for reports.

## Two commands (fresh machine with the `chip` image: magic, netgen, ngspice, klayout, sky130A)

    make          # installs what is missing (tcllib), builds every cell, DRC + LVS, merges LEF
    make test     # the gates and tests; last line "N passed, N failed"

`.ci/run` runs `scripts/install-deps.sh` and then `make -j$(nproc) test`.

## What `make test` holds, and how close

`make test` runs `make -k check` (build, gates, regenerations into `build/`; it
never writes a committed file) and then the tests (`tests/*.test.tcl`), each
shown to fail on a damaged input just past its limit and to pass one just inside.

- **Liberty, every corner.** make check characterizes every cell at every corner
  of `char/corners.tcl` (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95) into
  `build/char/check/<corner>/` and `char/verify.tcl full` compares each committed
  per-cell file with it: every word equal (attributes, senses, functions, limits,
  indices), every measured figure within **2 % plus a floor** (0.1 ps, 0.001 fJ,
  0.01 fF, 0.001 nW; `char::same_value`, char/libcmp.tcl), each difference named by
  cell, pin, related pin, table and [row,column]. The sequential searches
  (setup/hold, recovery/removal, min_pulse_width) are left out of that run and
  re-simulated at every table point of every corner by `char/seqcheck.tcl`.
- **Why 2 %.** Magic's hash tables are keyed by addresses, and the same GDS
  extracted lat_we_1 with one capacitor 0.14011f or 0.14012f in different runs:
  with address randomization, and with it off but another environment or folder.
  Every extraction whose netlist is measured now runs through `flow/extract_run.tcl`:
  randomization off (`setarch -R`), an environment of fixed variables only, a fresh
  folder of fixed length holding copies of the layout and the scripts, one cell a
  session; the same layout then gives the same netlist from any clone, caller and
  folder. ngspice on one deck, one thread, gives the same bytes run to run, so a
  regeneration is the committed file. The tolerance covers what could still differ,
  the simulation's answer to a netlist whose last printed digits differ (another
  machine's arithmetic): measured on 110 netlists of 55 cells with one capacitor
  moved by one unit of its fifth digit, and on cells with every capacitor moved so
  (reports/char_notes.md, "How close a regeneration is").
- **Timing groups without `when`** cover every state of the other inputs in which
  the related pin switches the output with the group's sense (`char::arc_states`):
  the characterizer measures each such state and writes the slowest delay and
  transition entry by entry (internal energy: their mean); `char/states.tcl`
  re-simulates every state of every such arc at three table points at every corner
  and fails a table faster than a state, or not the slowest state (2 % as above).
- **One arc a cell re-simulated within 10 %** (`char/resim.tcl`, every corner): the
  first arc, both edges, at the table centre and its far corner, every state it
  covers, in a deck of its own with a 10 ps step; compared with the table's own
  entries (between grid points the table is interpolated as OpenSTA does, which put
  inv_2's fall a few per cent under the simulation while the grid agreed to the
  printed digit: the gate holds the characterization, not the grid's density).
  Clock cells hold rise/fall within their `clock_cell -balance` (0.02).
- **Reports.** The committed reports and what CI re-measures of each (the one table,
  `flow/reports.tcl`; `tests/reports.test.tcl` holds the tree to it and this table to
  the file):

| report | made by | CI re-measures |
|---|---|---|
| `reports/compare_hd.md` | make views (char/compare.tcl) | every figure (make check writes it again; tests/reports.test.tcl compares) |
| `datasheets/*.md` | make datasheets (char/datasheet.tcl) | every figure (make check writes it again; tests/reports.test.tcl compares) |
| `char/reports/array_tt.md` | make char-array (char/array/array_char.tcl) | every figure (make check writes it again; tests/reports.test.tcl compares) |
| `char/reports/array_ss.md` | make char-array (char/array/array_char.tcl) | every figure (make check writes it again; tests/reports.test.tcl compares) |
| `char/reports/domino_area.md` | make (char/domino/area.tcl) | every figure (make check writes it again; tests/reports.test.tcl compares) |
| `char/reports/domino_tt.md` | make domino (char/domino/run.tcl bench + report) | dor4_1 as built at tt: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner) |
| `char/reports/domino_ss.md` | make domino (char/domino/run.tcl bench + report) | dor4_1 as built at ss: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner) |
| `char/reports/domino_ff.md` | make domino (char/domino/run.tcl bench + report) | dor4_1 as built at ff: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner) |
| `char/reports/domino_hold.md` | make domino (char/domino/run.tcl bench + report) | dor4_1 as built at hold: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner) |
| `reports/blocks.md` | make gcd gcd-hd gcd-step gcd-step-hd blocks-report (block/gcd/report.tcl) | the nodelint column of the gcd section (make gcd, the CI design; tests/reports.test.tcl); the sky130_fd_sc_hd column and the gcd_step section are not re-measured by CI (three more ORFS runs) |
| `block/rf32x16/bl_hold.md` | tclsh block/rf32x16/bl_hold.tcl (make macro-spice) | the bound (max high phase) and its corner, re-simulated at and past it (tests/bl_hold.test.tcl); the per-corner table is not re-measured |
| `block/rf32x16/report.md` | make macro macro-hd macro-spice | nothing: the full 32x16 macro, its kit-built twin and its transistor-level benches take longer than CI's hour; CI builds the 8x4 (make macro-ci) |
| `char/reports/dor4_pareto.md` | tclsh char/domino/pareto.tcl dor4_1 or4_1 dor4_pareto.md dor4_variants.tcl | nothing: 15 layout variants of dor4_1 built, extracted and simulated: a design study, not a view |
| `reports/hd_findings.md` | make nodelint-hd | nothing: nodelint on every sky130_fd_sc_hd cell (UNMET hd-lint-speed) |
| `reports/latch_write.md` | tclsh char/latch_write.tcl (notes of the runs) | nothing: notes of the write bench runs and of schematics that were not drawn; the write fault itself is re-simulated by tests/views.test.tcl (case c-latch-driver) |
| `block/rowtest/report.md` | notes (make block writes its figures: build/block/rowtest/result.txt) | nothing: a description of the block and its flow, with no figure of a run; make block's figures are gated by tests/block.test.tcl |
| `reports/char_notes.md` | notes | nothing: how the characterization works; its timings are of single runs on a loaded machine |

  A report CI re-measures in part or not at all says so in its first lines. Every
  figure in the measured column of UNMET.md is a figure of a report the row names
  (tests/unmet.test.tcl); the speed rows are benchmark runs (`make bench`, .ci/run).
  This README quotes no measured figure: it names the report that holds it
  (tests/readme.test.tcl checks both the cell tables' sizes and widths against the
  LEF and the hand CDLs, and that no other figure with a unit of measure is quoted).
- **Not regenerated by CI:** the full 32x16 macro's views (block/rf32x16/views/; see
  "Other make targets"), the domino benches beyond dor4_1 as built, the kit's side
  of reports/blocks.md and the reports marked "none" above.

## Layout of the repository

| path | what |
|---|---|
| `tech/rules.tcl` | the one rule table: Magic rule, margin, why; the kit minimum and every kit value generators use are read from Magic's sky130A ruleset (`tech/magic_rules.tcl`), never typed |
| `tech/templates/*.tcl` | templates as data: `nodelint.tcl` (ours: 5.44 um, site `nodelint_site` 0.46 um, rails, nwell edge, implant bands, pin grid, routing tracks) and `sky130_fd_sc_hd.tcl` (read off hd's GDS, LEF and tech LEF by `tech/derive_template.py`) |
| `tech/tech.tcl`, `tech/template.tcl` | the one entry (rules + our template as `tpl::` variables); template files read and checked |
| `tech/route.tcl` | the router's view: site, tracks, rail width from the template; a tech LEF with the rule table's widths and spaces (`route::tech_lef`) |
| `tech/audit.tcl` | bare kit/template numbers in code (`tclsh tech/audit.tcl DIR...`) |
| `template/template.tcl` | the template's builder procs (bands, tap islands, track positions) |
| `template/builder.tcl` | the Tcl cell builder over the kit's device generators |
| `template/static.tcl` | static families drawn with the builder (inverter, buffer, tie, tap, fill, decap) |
| `template/complex.tcl` | static gates: nand2_2/3/4, nor2_2/3, and2, or2, aoi21/oai21/aoi22/oai22 |
| `template/flop.tcl` | flip-flops: dfxtp_1, dfrtp_1 (C2MOS latches, clock pair, NAND pair); nl::cell_edf (gated master clock, parked in template/parked/edfxtp_1) |
| `template/flavour.tcl` | `nl::flavour NAME BASE {KEYS}`: a cell built by its base's generator with sizing keys changed (the low-leakage flavours, `hvt 1`) |
| `cells/<name>/` | `<name>.tcl` generator (sizing and why), `<name>.cdl` hand-written schematic, `<name>.lef` (generated, committed) |
| `flow/` | Magic/netgen/KLayout scripts: build, extract, LVS, DRC, LEF merge; `util.tcl` (the one Magic command line), `reports.tcl` (the table of reports and what CI re-measures), `figures.tcl` (a report's figures, named, and the comparison with a regeneration) |
| `lib/nodelint.lef` | merged LEF with the site (generated, committed) |
| `tests/` | `run.tcl` runner, `*.test.tcl` tests, `cases/` inputs we wrote, `fixtures/cases/c-*/` the checker's cases of the issues (source named in each SOURCE.md) |
| `char/` | characterization: `char.tcl` (ngspice benches per cell and corner), `specs/<cell>.tcl` (pins, arcs, vectors), `liberty.tcl`, `verilog.tcl`, `datasheet.tcl`, `compare.tcl` + `hd_specs/` (beside sky130_fd_sc_hd), `domino/` and `array/` benches, `reports/` their measurements; the gates `verify.tcl` (committed Liberty against a regeneration), `states.tcl` (every state a timing group covers), `resim.tcl`, `balance.tcl`, `seqcheck.tcl`, `functest.tcl`; `drivers.tcl` (who drives a latch bit's D), `netsim.tcl` (a gate-level netlist on the extracted cells) |
| `block/` | OpenROAD blocks: `rowtest/` (every row cell placed and routed), `rf32x16/` (the latch-array macro; `views/` its committed abstract and Liberty with their manifests), `arrays/` (4x4 arrays of the array cells), `pnr_common.tcl` (shared P&R steps) |
| `lib/` | merged views: `nodelint.lef`, `nodelint_<corner>.lib`, `nodelint.v` (generated, committed) |
| `datasheets/` | one page per cell (`<cell>.md` + layout picture), generated by `make datasheets` |
| `reports/` | short reports regenerated by make: `compare_hd.md` (beside the kit), `hd_findings.md`, `char_notes.md` |
| `mk/` | make fragments per area (`char.mk`, `chargate.mk`, `block.mk`, `macro.mk`, `array.mk`, `domino.mk`, `nodelint.mk`) included by the Makefile |
| `scripts/` | `install-deps.sh` (what a fresh machine lacks), `make-test.sh` (the `make test` recipe) |
| `.ci/run` | CI entry: install, then `make -j$(nproc) test` |
| `UNMET.md` | the one list of figures not yet met (printed by CI; no release while it holds a row) |

## Template

Height 16 x 0.34 = 5.44 um; site `nodelint_site` 0.46 x 5.44; met1 rails 0.96 wide
centred on the bottom (VGND) and top (VPWR) edges; li1 under each rail with mcons on
every vertical track. Pin grid: vertical tracks x = 0.23 + 0.46k, horizontal
y = 0.17 + 0.34k; signal pins are li1 shapes covering at least two crossings.
nwell from y = 2.50 to 5.63 in every cell; nsdm 0-2.50 and psdm 2.50-5.44 edge to
edge (hvtp 2.50-5.63 in hvt cells: past the top edge like the nwell, so mirrored rows
overlap it instead of meeting at a corner); an npc band 2.025-2.735 holds the input pads.
The tap cell (3 sites) sets its taps in implant islands fully inside the cell.
Cells are tapless with pins VPWR, VGND, VPB (nwell), VNB (pwell).

## Row cells

| cell | sites | width um | nfet W (um) | pfet W (um) | why |
|---|---|---|---|---|---|
| inv_1 | 3 | 1.38 | 0.65 | 1.00 | 0.65: narrowest nfet with two licons per S/D column; P/N 1.54 |
| inv_2 | 3 | 1.38 | 1.30 | 2.00 | one tall finger: the 16-track height buys drive without width |
| inv_4 | 4 | 1.84 | 2 x 1.30 | 2 x 2.00 | two fingers share the drain column |
| inv_8 | 6 | 2.76 | 4 x 1.30 | 4 x 2.00 | |
| buf_4 | 6 | 2.76 | 0.65; 2 x 1.30 | 1.00; 2 x 2.00 | stage ratio 4 |
| buf_8 | 8 | 3.68 | 1.30; 4 x 1.30 | 2.00; 4 x 2.00 | stage ratio 4 |
| buf_16 | 13 | 5.98 | 2 x 1.30; 8 x 1.30 | 2 x 2.00; 8 x 2.00 | stage ratio 4 |
| tiehi / tielo | 3 | 1.38 | 0.65 | 1.00 | diode-connected device holds the gate; output never sees a gate |
| nand2_1 | 4 | 1.84 | 2 x 0.82 (series) | 2 x 1.00 | widest series nfet under the Y bar (template/logic.tcl); decoder gate |
| nor2_1 | 4 | 1.84 | 2 x 0.65 | 2 x 1.50 (series) | widest series pfet over the Y bar; register-file address predecode |
| nand2_2 | 6 | 2.76 | 2 x 1.00 per input (series) | 2 x 2.00 per input | two fingers an input (A A B B); widths for balanced edges (template/complex.tcl) |
| nand3_1 | 6 | 2.76 | 3 x 1.40 (series) | 3 x 1.50 | full-height stack; widest pfet under the Y bar |
| nand4_1 | 8 | 3.68 | 4 x 1.40 (series) | 4 x 1.50 | as nand3_1; one wide node per inner pad |
| nor2_2 | 6 | 2.76 | 2 x 0.65 per input | 2 x 2.10 per input (series) | two fingers an input; widest pfet the template holds |
| nor3_1 | 6 | 2.76 | 3 x 0.65 | 3 x 2.10 (series) | full-height stack; the rise is the slow edge whatever the nfet |
| and2_1 | 6 | 2.76 | 0.82 (series); 0.82 | 1.50; 1.50 | nand2 + inverter, equal rise and fall |
| or2_1 | 6 | 2.76 | 0.65; 1.30 | 1.50 (series); 1.50 | nor2 + inverter; pfets bounded by the y0 bar |
| aoi21_1 | 6 | 2.76 | 0.82 | 2.10 | p row full height (the slow side), Y bar over the nfets |
| oai21_1 | 6 | 2.76 | 0.82 | 2.10 | as aoi21_1 |
| aoi22_1 | 7 | 3.22 | 0.82 | 2.10 | as aoi21_1 |
| oai22_1 | 7 | 3.22 | 0.82 | 2.10 | as aoi21_1 |
| buf_1 | 5 | 2.30 | 0.65; 0.65 | 1.00; 1.00 | two inv_1 stages |
| buf_2 | 5 | 2.30 | 0.65; 1.30 | 1.00; 2.00 | inv_1 driving one tall inv_2 finger |
| clkinv_4 | 6 | 2.76 | 4 x 0.65 | 4 x 1.90 | clock inverter: pfets for equal rise/fall delay at tt (char/balance.tcl) |
| clkbuf_4 | 8 | 3.68 | 0.65; 4 x 0.65 | 2.10; 4 x 1.90 | clock buffer, balanced at tt (char/balance.tcl) |
| clkbuf_8 | 13 | 5.98 | 2 x 0.65; 8 x 0.65 | 2 x 2.10; 8 x 1.70 | clock buffer, balanced at tt (char/balance.tcl; output pfets 1.70, not 1.90, after the full extraction) |
| xor2_1 | 9 | 4.14 | 0.82, 1.05 | 1.70, 1.73 | NOR2 + AOI21 (template/xormux.tcl); widest the bars allow |
| xnor2_1 | 9 | 4.14 | 1.05 | 1.73, 2.10 | NAND2 + OAI21, the dual |
| mux2_1 | 11 | 5.06 | 1.05 | 1.50, 1.73, 2.10 | S inverter, AOI22, output inverter |
| diode_2 | 2 | 0.92 | ndiode 0.56 x 1.30 | - | antenna diode (LEF CLASS CORE ANTENNACELL, ANTENNADIFFAREA 0.728) |
| dfxtp_1 | 27 | 12.42 | 1.00 (26 devices) | 1.50 | positive-edge D flip-flop, C2MOS master-slave (template/flop.tcl); sized by clock-to-Q (char/sweep.tcl, the generator's comment: 1.00/1.50 against 0.65/1.00 for more CK capacitance) |
| dfrtp_1 | 31 | 14.26 | 0.65 (32 devices) | 1.00 | as dfxtp_1 with NAND2 storage gates on RESET_B (one shared pad), input inverter, Q = !SN |
| decap_4 | 4 | 1.84 | 0.70 (L 0.80) | 1.35 (L 0.80) | largest widths that keep the pads off the npc band |
| tap | 3 | 1.38 | - | - | p+ tap to VGND, n+ tap to VPWR |
| fill_1/2/4 | 1/2/4 | | - | - | rails, wells, bands |

The static gates of template/complex.tcl (nand2_2 to oai22_1) are sized for speed: the
template's height holds one tall device an input where a 9-track cell needs two, and
each generator quotes the sweep its widths come from (`tclsh char/sizing.tcl CELL CORNER
VARIANT...`, schematic, tt). A pad for an inner input needs a "wide" node (two contact
columns 0.34 apart), which is what makes them wider than the kit's cells; every net with a
pin stays on li1 (Y crosses the rows on a li1 riser and a bar beside the mid zone, so one
row is kept short), internal split nodes of the aoi/oai cells join on met1.

The low-leakage flavour of each static cell (`<function>h_<drive>`, pfet_01v8_hvt) is in
the section below.

## Static logic, clock and antenna cells (issue 13)

The widths in each generator's comment were measured with `char/sweep.tcl` (variants built,
extracted with R and C, one table point each in one ngspice session, tt_025C_1v80, slew
0.1225 ns, 8.66 fF x drive).

- xor2_1, xnor2_1, mux2_1 (template/xormux.tcl): devices in groups of one to three gate
  stripes split by diffusion breaks. Each input used twice (xor/xnor A and B, the mux's S)
  has its two stripes facing each other across a break, bridged on poly under one pad, so
  every pin stays on li1; internal nets change rows on li1 bars just under or over the npc
  band (y 1.76 / 3.00, the closest legal to the pads, which bound the devices those bars
  cross to nfet 1.055 / pfet 1.735) or run on met1 (OBS). A pad between two stripes 0.44
  apart sits centred on its stripe while the neighbours step 0.02 out inside the band.
- clkinv_4, clkbuf_4, clkbuf_8: pfets sized so that the first arc's rise and fall delay
  agree at the tt table centre; the spec says `clock_cell -balance 0.02` and
  `char/balance.tcl` (run by `make test`) holds the committed tt Liberty to it. The
  Liberty carries no clock attribute, as the kit's: OpenROAD 26Q2 `clock_tree_synthesis`
  (no buffer list) on 64 lat_we_1 enables picked clkbuf_4 as root and clkbuf_8 at the sinks
  by their names, the same with `is_clock_cell : true` added, and buf_4/buf_8 once the
  clkbufs were dont_use. Drive 4 and 8 (not 2): the tree's branches and its root/trunk; a
  clkbuf_2 would add little beside buf_2, whose edges are already nearly equal
  (reports/compare_hd.md).
- diode_2: an n+ diffusion diode (Magic ndiode, sky130_fd_pr__diode_pw2nd_05v5) in the
  pwell, cathode DIODE on li1. Magic's `lef write` emits `CLASS CORE ANTENNACELL` from the
  cell's LEFclass property and ANTENNAGATEAREA / ANTENNADIFFAREA (0.728 = the drawn
  diode) on DIODE itself, as the kit's diode_2 has them; no post-processing. nodelint's lef
  check flags a diode without ANTENNACELL or without an ANTENNADIFFAREA equal to the drawn
  diode, and ANTENNACELL without a diode. Magic's tech extracts a diode with area*1E12 /
  perim*1E6 (meant for m2): `nl_diode_units` (flow/pex.tcl) rewrites them to um2 / um in
  every extracted netlist, so LVS compares and ngspice simulates the drawn diode. In the
  Liberty DIODE is an input pin with its capacitance and no function (as the kit's).

## Flip-flops (issue 13)

dfxtp_1 and dfrtp_1 (template/flop.tcl) are static C2MOS master-slave flip-flops:
a clock pair (CKN = !CK, CKB = !CKN), a master latch (M = !D while CK is low,
held while it is high), a slave latch (S = !MN while CK is high) and an output
inverter that keeps the load off the loop. dfrtp_1 turns the storage inverters
into NAND2s with RESET_B (Q = 0 while it is low; the NANDs are never clocked, so
no device fights another during a reset) and inverts D at the input.

- A latch is two clocked inverters on one node with opposite enables. A gate
  stripe that crosses both rows carries one net, so the n row is shifted one
  stripe right of the p row: the n device of one clocked inverter then shares its
  stripe with the p device of the other (same clock net), and only the two end
  stripes are single-row (p-only on the left, n-only on the right).
- Every stripe of a latch needs its own pad in the npc band (0.52 apart at
  least); the nodes between the first four stripes are wide (two contact columns
  0.34 apart), each pad sits over a node's right column, and no node column of a
  latch crosses the band. The latch's output is a different column in each row,
  joined on met1.
- CKB runs on the li1 bar under the band and CKN on the bar over it; pads reach
  them by short li1 risers, so no met1 carries a clock. M, MN, S and SN are met1
  (OBS); in dfrtp_1 MN and SN use two more li1 lines beside the bars, so that the
  met1 routes never cross. RESET_B reaches both NANDs on poly from one pad (a pin's
  net stays on li1 and poly).
- D, CK (and RESET_B) are li1 pins on their pads, Q on the output column, each
  widened over a vertical track in the band.

An enable flip-flop (edfxtp_1; enable rather than scan because Yosys maps `$_DFFE_PP_`,
which ORFS's gcd needs, straight onto a cell whose next_state is (D&DE)|(IQ&!DE)) is drawn
by `nl::cell_edf` and parked in template/parked/edfxtp_1/ (generator line, hand CDL, specs),
not in cells/:
- The first try, an AOI22 mux with S fed back, took 38 sites: two side by side between taps
  left diffusion beyond the latch-up reach (LU.2/LU.3; 31 sites is the widest that passes).
- The present one gates the master's clock instead (G = CKN & DE, a NAND2 whose CKN stripe
  faces the clock pair's over one rail column, and an inverter; CKN and CKB pass the master on
  the li1 lines beside the bars): 31 sites, 32 devices, DRC 0/0, LVS pass, nodelint clean, all
  pairs abutted clean. But it is an enable flip-flop only while DE stays still during the low
  phase of CK: the master, open while CK is low and DE high, keeps what it took when DE falls,
  so a DE that falls during the low phase still lets Q take D (char/seq.tcl on the extracted
  cell at tt: DE falling 2 ns before the rising edge, D high, Q rose). Its Liberty would need
  DE's setup to the falling edge of CK (and its hold to the rising one), which char/seq.tcl
  does not measure yet; the functional vectors of its spec change DE while CK is low and
  must fail on it. Either that Liberty (DE stable while CK is low: a half-cycle path for DE)
  or a mux on D within 31 sites is left to do.

Views of the flip-flops (specs char/specs/dfxtp_1.tcl, dfrtp_1.tcl; the kit's in
char/hd_specs/):
- Liberty `ff` groups with clock-to-Q tables, setup/hold (recovery/removal for RESET_B) tables
  indexed by the constrained pin's slew (from the driver cell inv_1) and the clock's, and
  min_pulse_width (char/seq.tcl). An enable's check (`setup_hold DE -when {D 1} -prior {DE 1 D 0}`:
  a 0 stored with DE on first) makes the state DE's new / old value (the parked edfxtp_1's and
  the kit's edfxtp_1 specs use it).
- Verilog models (char/verilog.tcl): edge paths `(posedge CK => (Q : D))`, and
  `$setup/$hold` (`$recovery/$removal`), `$width` per pulse level from the tt Liberty's table
  centres, with a notifier that makes the state x (outside synthesis and Verilator).
  lib/nodelint.v is read by iverilog, yosys read_verilog and verilator --lint-only (a test).
- Gates: the model against the extracted netlist at tt and ss (functest, which also fails a
  model missing a check its Liberty constrains); the Liberty's own logic (char/libmodel.tcl: a
  model read off the ff/latch group and the clock arcs' edge) against the extracted netlist at
  tt for every sequential cell (`.libfunc`: a Liberty clocked on the wrong edge fails).
- Yosys: `synth; dfflibmap -liberty lib/nodelint_tt_025C_1v80.lib` maps `$_DFF_P_` and
  `$_DFF_PN0_` onto dfxtp_1 and dfrtp_1 (tests/cases/ffmap.v); `$_DFFE_PP_` becomes dfxtp_1
  and a mux until an enable flip-flop is in the library.
- Energy per clock with D still and toggling: char/flop_energy.tcl (reports/compare_hd.md's
  flip-flop table).

The flip-flops are in every corner's Liberty, lib/nodelint.v, the datasheets and
reports/compare_hd.md. `make check` leaves their sequential searches out of its
regeneration and char/seqcheck.tcl re-simulates every table point of those groups at every
corner instead (reports/char_notes.md, "CI and make"). Their leakage states start the `.op`
from a stored 0 (`.nodeset`): without it dfrtp_1's slave loop solved at its metastable point
in one state.

## Low-leakage flavours (issue 14)

Every static logic cell but clkinv_4 (see clock cells below) has a low-leakage flavour,
27 cells named `<function>h_<drive>` (inv_4 ->
invh_4, nand2_1 -> nand2h_1, clkbuf_8 -> clkbufh_8): every pfet is pfet_01v8_hvt and the
cell carries the hvtp band (2.50-5.63, past the top edge like the nwell). A flavour has its
base's footprint (width in sites, pin names) and its base's Liberty `cell_footprint`, so a
tool can swap the two in place (pins sit where the base's do, but for aoi21h_1 and
oai21h_1, whose inputs are in the kit's stack order).

**How a flavour is made.** Its generator is one line, `nl::flavour NAME BASE {KEYS}`
(template/flavour.tcl): the base's generator is sourced with its family generator
(whatever `nl::cell_*` proc it calls) building NAME, KEYS merged over the base's sizing.
`hvt 1` draws pfet_01v8_hvt and the hvtp band in every family (static.tcl inv/buf,
logic.tcl nand2/nor2, complex.tcl stack/gate2f/ao/andor2, xormux.tcl xor2/mux2: each
passes `-hvt [hvt_of $sz]` to `nl::begin`); `nl::flavour` refuses a family that ignores
the key (the tie cells', tests/cells.test.tcl). mk/flavour.mk makes the base's generator
a prerequisite, so a flavour follows its base when the base is re-sized. Adding the
flavour of a cell X:

1. `cells/Xh/Xh.tcl`: `nl::flavour Xh X {hvt 1 ...}` (pfet widths that differ, and why);
2. `cells/Xh/Xh.cdl`: the hand-written schematic (pfet_01v8_hvt, its widths);
3. `char/specs/Xh.tcl`: `like X` and a `describe` line (pins, arcs, footprint, clock
   balance come from X's spec);
4. an instance in block/rowtest/rowtest_in.v and the name in the rowtest leaf lists
   (mk/block.mk, block/rowtest/flow.tcl, sta.tcl, tests/block.test.tcl).

reports/compare_hd.md pairs every flavour with its base's kit cell by itself. A flip-flop
family (h/flop) gets its flavour the same way once its generator passes
`-hvt [hvt_of $sz]` to `nl::begin` and draws its pfets with `nl::pfet`.

**Sizing.** The hvt pfet is weaker; it is widened where the template holds it (a full-height
pfet row takes 2.10, a row beside a li1 bar 1.505 or 1.735), as invh_1 did. Each generator
quotes its sweep (char/sweep.tcl, extracted with R and C, tt_025C_1v80).

| cell | base | sites | pfet W (um), changes from the base | why |
|---|---|---|---|---|
| invh_1, invh_2, invh_4, invh_8 | inv_* | 3, 3, 4, 6 | 1.50; 2.10; 2 x 2.10; 4 x 2.10 | invh_1 back to inv_1's rise; the others at the widest finger |
| bufh_1, bufh_2, bufh_4 | buf_* | 5, 5, 6 | 1.50 + 1.50; 1.50 + 2.10; 1.50 + 2 x 2.10 | stage 1 as invh_1, stage 2 at the widest finger |
| bufh_8, bufh_16 | buf_* | 8, 13 | stage 1 and 2 at 2.10 | widest finger |
| nand2h_1, nand2h_2 | nand2_* | 4, 6 | 1.50; 2.10 | the p row has no bar |
| nand3h_1, nand4h_1 | nand3_1, nand4_1 | 6, 8 | 1.50 (at the Y bar's limit); nfets 1.40 -> 0.82 / 0.75 | only narrower nfets bring the leakage under the kit's |
| nor2h_1, nor2h_2, nor3h_1 | nor* | 4, 6, 6 | unchanged (1.50, 2.10, 2.10: at the limit) | |
| and2h_1, or2h_1 | and2_1, or2_1 | 6, 6 | and2: 2.10 both stages; or2 unchanged (bar) | |
| aoi21h_1, oai21h_1 | aoi21_1, oai21_1 | 6, 6 | aoi21h: 1.50; oai21h: 2.10; stack order B1 next to Y (`yfirst 1`) | see below |
| aoi22h_1, oai22h_1 | aoi22_1, oai22_1 | 7, 7 | unchanged (2.10) | |
| xor2h_1, xnor2h_1, mux2h_1 | xor2_1, xnor2_1, mux2_1 | 9, 9, 11 | the one pfet group free of the bars to 2.10 | |
| clkbufh_4, clkbufh_8 | clkbuf_* | 8, 13 | output stage 1.90 -> 1.50 / 1.60 | rise and fall equal again at tt |

aoi21h_1 and oai21h_1 use the kit's stack order (complex.tcl `yfirst 1`: B1's device next
to Y, the A pair next to the rail; same sites). With aoi21_1's order their leakage stayed
above the kit's: in the states where B1 holds Y, the A pair's and the split node's
terminals (four or five) sat at Y's level across the junction from their well, against the
kit's one. At our widths the leakage of a device hardly follows its width (char/sweep.tcl,
the generators' comments): what sets it is how many terminals sit across a junction, so
the order matters and the width does not.

**Clock cells.** clkbufh_4 and clkbufh_8 are low-leakage clock buffers for gated or idle
clock-tree sections, where the tree leaks without switching (in a running tree leakage is
a small part of its power; reports/compare_hd.md gives both). A clock cell must keep
equal rise and fall (`clock_cell -balance 0.02`, char/balance.tcl): stage 1's hvt pfet is at
the widest finger, so the output stage's pfets are narrowed until the edges agree. There is
no clkinvh_4: a one-stage inverter is balanced only by its own pfet/nfet ratio, and with hvt
pfets at the widest finger (4 x 2.10) and nfets at the narrowest with two licons (0.65) its rise
stays far slower than its fall (char/sweep.tcl); an unbalanced clock inverter would bend the
duty cycle, so clock inversion in a low-leakage tree is left to clkinv_4 (or clkbufh_*).
The tie cells need no flavour: tiehi/tielo have no path between the rails.

**Abutment array.** A flavour cannot borrow its base's pairs: its hvtp band reaches every
side edge, and a widened pfet moves pdiff, licons and li1 in the columns next to the edges
(KLayout XOR of nand2h_1 against nand2_1: diff, licon, li1 and hvtp differ; of a flavour
with its base's widths: hvtp only). Nor does "every distinct side geometry once": at
the farthest reach of Magic's rules short of the latch-up distance (nwell.2a), most side
strips of the svt cells are already distinct, and no entry of the rule table bounds the
other rules' reach more tightly. So the array keeps every ordered pair in all four
orientations and is packed instead (nodelint/checks/abutment.tcl): the row of the k-th
cell A holds only the cells from the k-th on, chained `|T A B A B' A ... T|`, so each B
meets A on both sides and one row gives both orders; a tap closes a run before the
latch-up reach. tests/cells.test.tcl proves the packed rows hold exactly the junctions of
the unpacked ones (and flags a cell taken out, or a run without taps).

**Leakage and delay** of every flavour beside its svt base and the base's kit cell: the
table "Low-leakage flavours: svt / low-leakage / kit" of reports/compare_hd.md (tt, both
sides extracted; make check regenerates it and compares every figure). The low-leakage
target (every static and sequential cell at or below its kit cell) is UNMET leak-hvt; at
ss_100C_1v60 and ff_n40C_1v95 the leakage of each flavour is in its Liberty and datasheet.

## Domino cells

Footed domino (template/domino.tcl): PMOS precharge and NMOS footer on CLK, an nfet
pull-down network between the dynamic node and the footer, a PMOS keeper gated by the
output, a static inverter driving X. Evaluate while CLK is high; X is low in precharge.
Measurements per corner: char/reports/domino_<corner>.md (`make domino`).
dor4_1 is sized for half the delay of sky130_fd_sc_hd__or4_1 (A->X rise, same input ramp):
the frontier of 15 sizing and layout variants (char/reports/dor4_pareto.md, tt, both sides
extracted, one session) holds no point at half the kit's delay at the Liberty centre; the
cell is the fastest point at its previous area (keeper L 0.30 and a high-skew inverter with
one nfet finger). No variant reaches 4x the kit's area: the nfet row holds every nfet of the
cell and sets its width (char/reports/domino_area.md gives the lower bound). The figures
are the UNMET rows dor4-* and the reports they name.

| cell | sites | width um | pins | function | PDN W | footer | precharge | keeper | inverter n/p |
|---|---|---|---|---|---|---|---|---|---|
| dor4_1 | 21 | 9.66 | CLK A B C D X | X = A\|B\|C\|D | 4 x 2 x 1.40 (two fingers an input) | 3 x 1.40 | 3 x 0.63 | 0.63 (L 0.30) | 0.63 / 2 x 2.10 |
| dor8_2 | 19 | 8.74 | CLK A0..A7 X | X = OR of 8 | 8 x 1.00 | 2 x 1.30 | 2 x 0.65 | 0.63 | 1.30 / 2.00 |
| dor16_4 | 30 | 13.80 | CLK A0..A15 X | X = OR of 16 | 16 x 1.00 | 2 x 1.30 | 2 x 0.65 | 0.84 | 2 x 1.30 / 2 x 2.00 |
| dand4_1 | 14 | 6.44 | CLK A B C D X | X = A&B&C&D | stack of 4 x 1.30 | 1.30 | 0.65 | 0.63 | 0.65 / 1.50 |
| dmux4_2 | 22 | 10.12 | CLK D0..D3 S0..S3 X | X = OR(Dk&Sk), S one-hot | 8 x 1.00 | 1.30 | 0.65 | 0.63 | 1.30 / 2.00 |
| pch_4 | 4 | 1.84 | CLK Z | Z pulled to VPWR while CLK is low, else left to the line | - | - | 2 x 2.00 | - | - |

pch_4 is the precharge header of a shared dynamic line (a read bit line, a wide-OR
node built from several cells, a match line): it has no pull-down, no keeper and no
inverter; the line's evaluating cells and its sense cell carry those.

## Using the library in a flow

The views are lib/nodelint_<corner>.lib (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95),
lib/nodelint.lef and lib/nodelint.v. What a tool may pick on its own:

- **For synthesis and the resizer:** the static cells (inverters, buffers, the
  hvt family, nand/nor/and/or/aoi/oai, xor/xnor, mux2, the clock cells), the flip-flops
  and tiehi/tielo (hilomap / insert_tiecells). The library offers no latch to a mapper: a
  plain Yosys run (`dfflibmap -liberty` then `abc -liberty`, no `-dont_use`) leaves latch
  RTL as `$_DLATCH_P_` (tests/views.test.tcl).
- **For generators and designers only (`dont_use : true`):** the domino cells
  (dor4_1, dor8_2, dor16_4, dand4_1, dmux4_2: CLK must be a clock and the inputs must
  rise only while it is high; a mapper drove CLK with data), pch_4 (a precharge header),
  the array cells lat_we_1, rfrd_1, rom_b0_1, rom_b1_1, cam_bit_1, cam_ml_2, and tap,
  fill_*, decap_4 (placed by their flow steps). lat_we_1 (and cam_bit_1, its storage)
  writes through a pass device that joins D to the storage node while WE is high, a
  ratioed write: D's driver must hold D against the stored value. With inv_1 on D no WE
  pulse writes a 1 (D sits near a fifth of VDD; the case tests/fixtures/cases/c-latch-driver,
  simulated at tt and ss on the extracted cells by tests/views.test.tcl), with buf_4 (the
  macro's column write driver) it writes. No Liberty attribute bounds a driver's strength,
  so the cell is kept from synthesis and the resizer, and a netlist that places it is
  held by `char/drivers.tcl NETLIST.v`: every latch bit's D must be driven by a cell whose
  pull-up and pull-down output resistance (the slope of its tt Liberty tables over the
  load) is no larger than the spec's `driver` (buf_4); a port, a tie cell or an undriven
  net is refused too. tests/views.test.tcl runs it on the built macro and on the case. A
  12-transistor differential-write bit that any driver could write is UNMET lat-we-pulse
  (reports/latch_write.md). The list and the reason for each are in one table, `char/dont_use.tcl`; the
  Liberty writer copies the reason beside the flag and `tests/views.test.tcl` holds every
  Liberty to that table.
- **What the Liberty says, so tools read it as meant:** lat_we_1's Q is the bare state
  variable (`function : "IQ"`) of its latch group. Open-drain outputs (rfrd_1 RBL,
  rom_b0_1 / rom_b1_1 BL, cam_bit_1 ML) are `three_state` with function 0 (rom_b1_1:
  always released), pch_4's Z is 1 while CLK is low and released while it is high; their
  arcs are `three_state_enable`. A domino output X has **no function** (CLK & f would
  lie: an input that falls during evaluation does not lower X); STA needs only its arcs:
  CLK -> X `rising_edge` (evaluation) and `falling_edge` (precharge), each data input ->
  X rise only.
- **Domino constraints (measured per corner, char/window.tcl):** on every data input,
  relative to CLK: `setup_rising` (a falling input is down before evaluation begins) and
  `hold_rising` (an input high when evaluation begins stays high until the dynamic node
  has discharged), `setup_falling` (an input rising during evaluation rises early enough
  for a full X pulse) and `hold_falling` (an input rising for the next cycle waits until
  precharge has begun). An input that falls later in the evaluation is outside the domino
  rule (inputs only rise while CLK is high) but does not disturb the silicon: X keeps its
  1 until CLK falls, and the Verilog model reports the fall. OpenSTA shows them as setup
  and hold checks at the pins (`report_checks -to inst/A`).
- **Gate-level simulation (lib/nodelint.v):** open-drain outputs are z when released and
  0 when pulling; pch_4 keeps its line's charge while CLK is high (1, or 0 once pulled),
  so a precharged line routed as a plain wire reads as the silicon. A domino output is
  0 in precharge, rises when its function is 1 during evaluation and keeps 1 until CLK
  falls, printing `DOMINO ...` on an input that falls while CLK is high. The Liberty's
  constraints are `$setuphold` checks (iverilog parses and ignores timing checks).
  iverilog, Yosys `read_verilog` and `verilator --lint-only` read the file without error.

## Other make targets

`make` and `make test` (the two commands above): `make test` prints a table of wall time
per stage last (the CI figure is UNMET ci-time). Timings of the targets below, each of one
run on a loaded machine, are in reports/char_notes.md ("Timings"; not re-measured by CI).
Every target below is a dry run under `make -n`.

| target | what | in `make test` |
|---|---|---|
| `make nodelint` | nodelint on every cell: build/<cell>/<cell>.nodelint.json, build/nodelint/summary.md (part of `make`) | yes |
| `make nodelint-hd` | nodelint on all sky130_fd_sc_hd cells (second input) against hd's own template; findings per rule in reports/hd_findings.md | no (UNMET hd-lint-speed) |
| `make arrays` | the 4x4 arrays of the array cells, DRC + LVS (part of `make`) | yes |
| `make block` | block/rowtest: OpenROAD P&R of every row cell (router tech LEF with the rule table's margins), merged GDS DRC/LVS, STA at tt/ss, nodelint --block (zero findings: a gate; part of `make`) | yes |
| `make macro` / `make macro-ci` | block/rf32x16: the 32x16 latch-array macro (full size; writes the committed abstract block/rf32x16/views/rf32x16.lef and its manifest rf32x16.lef.manifest) / the reduced 8x4 macro run in CI; report in block/rf32x16/report.md. **CI does not build the 32x16**: see "Committed views of the 32x16 macro" below | macro-ci only |
| `make macro-spice` / `make macro-hd` | the full macro at transistor level (ngspice tt/ss; writes the committed Liberty block/rf32x16/views/rf32x16_tt_025C_1v80.lib, rf32x16_ss_100C_1v60.lib and rf32x16.lib.manifest) / the same array from sky130_fd_sc_hd cells for comparison | no |
| `make domino`, `make char-array` | the domino and array measurements (reports in char/reports/) | char-array and the domino quick bench of every corner |
| `make views`, `make datasheets` | Liberty per cell and corner at the signoff corners of char/corners.tcl (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95; ss_n40C_1v60, ff_100C_1v95, tt_100C_1v80 defined there, not characterized yet; cells/<c>/<c>_<corner>.lib, lib/nodelint_<corner>.lib), lib/nodelint.v, datasheets/<c>.md, reports/compare_hd.md (part of `make`; one ngspice session per cell and corner under make -jN, each table point a circuit of its own, a cell re-simulated only when its netlist, spec, the characterizer or its corner changed; how: reports/char_notes.md) | regenerated into build/ and compared, never written |
| `make bench` | nodelint (on 2 cores: `taskset -c 0,1`) and characterization timings: every corner of every cell from nothing on 2 and 8 cores, and the CPU of the last make check's characterization gates (build/bench/char.md) | no |
| `make platform` | the ORFS platform `platform/nodelint/`: its tech LEF (rule table's margins) and `platform.mk` (site, tap/fill/tie/buffer cells, dont_use) read off tech/ and lib/ into build/platform/nodelint/, then checked against tech/ (`platform/nodelint/check.tcl`) | yes |
| `make gcd` | ORFS's gcd (`$FLOW_HOME/designs/src/gcd`) through `$FLOW_HOME`'s Makefile on our platform (design config block/gcd/config.mk): synthesis to merged GDS, Magic drc(full) + KLayout DRC, netgen LVS with the hand CDLs, STA at tt/ss with the routed parasitics; build/gcd/nodelint/gcd/result.txt (the CI design) | yes |
| `make gcd-step` / `make gcd-hd` | the same for gcd_step (block/gcd/gcd_step.v, a combinational gcd step: the bring-up design before the library had a flip-flop) / gcd through the same ORFS on sky130hd | no |
| `make blocks-report` | reports/blocks.md: both libraries through the same ORFS (the runs of make gcd and gcd-hd), shortest period at which the routed block closes at tt and ss (bisection in STA), power at a common clock, leakage, area, route DRC; `make gcd-bench` (in `make bench`): the CI gate's wall time on 2 cores | no (its gcd column: tests/reports.test.tcl) |

### Committed views of the 32x16 macro

CI (`.ci/run`, `make test`) builds the reduced 8x4 macro only (`make macro-ci`): the full
32x16's routing and DRC, and its Liberty's transistor-level benches, do not fit CI's budget
(reports/char_notes.md, "Timings"). So CI regenerates none of the committed 32x16 views: block/rf32x16/views/rf32x16.lef
(`make macro`), rf32x16_tt_025C_1v80.lib and rf32x16_ss_100C_1v60.lib (`make macro-spice`).
What it checks instead is a manifest committed beside them (rf32x16.lef.manifest,
rf32x16.lib.manifest), written by the target that writes the views and only when no input
changed while it ran: the sha256 of the view files and of every input they were built from,
and the tool versions. tests/macro.test.tcl recomputes those inputs from the tree and its
build (`tclsh block/rf32x16/views.tcl check` does the same by hand) and fails, naming each
input, when one differs from its manifest or a view is not the file its manifest records.
The inputs (block/rf32x16/views.tcl): for the abstract, the generator's 32x16 netlist and
plan, the router's tech LEF and its view of the template (site, rail, tracks), the flow and
P&R scripts, the LEF of each cell of the macro in lib/nodelint.lef and the file's units and
site (another cell's LEF is no input), the environment the P&R reads and the OpenROAD
version; for the Liberty, those and the macro cells' GDS as make builds them, the merge,
extraction and bench scripts, bl_hold.md's bound, ORFS's def2stream and layer map, the PDK's
Magic tech file and model entry file (the model files it includes stand behind the PDK's
nodeinfo.json, which names the open_pdks and sky130_fd_pr commits), and the Magic, KLayout
and ngspice versions. The cells' Liberty and lib/nodelint.v are no input (the P&R reads no
Liberty; the Verilog drives the gate-level simulation, a check). A change to an input fails
CI until `make macro` (the abstract) or `make macro-spice` (the Liberty, which reruns `make
macro` first when the routing is out of date) is run and the views and manifests committed.
CI does not rebuild the views to compare their bytes: it trusts that the same inputs give
the same views (two `make macro` runs, and a fresh clone's, wrote the same abstract byte for
byte; the macro's extraction runs Magic with address randomization off, as every extraction
of the flow, and ngspice on one deck gives the same bytes run to run).

Usage of the kit itself: `nodelint/nodelint [--template NAME|FILE] [--lef FILE] [--tap CELL] LAYOUT [CELL]`
(a .mag or .gds), `nodelint/nodelint --lib` (all our cells),
`nodelint/nodelint --gds FILE --lef FILE... [--template NAME|FILE] --tap CELL|--no-abut` (another library;
the GDS's cells and the LEF's macros must agree), `nodelint/nodelint --block GDS --lef FILE [--top CELL] [--tap CELL]`
(a routed block: every cell master once, every distinct neighbour pair, the routing shapes against
the rule table's margins; `make block` and `make macro-ci` gate on it). The abutment composites
always place the cells between tap cells: without one the kit's latch-up rules (Magic's LU.2, LU.3,
nwell.4) would fail the composite, not the cell. One cell: `--tap CELL` (a cell of our library), else,
for a layout on template nodelint, the library's tap: build/tap/ when `make` has built it, else built
from cells/tap/tap.tcl into the run's work folder (make's build/tap is never written; the output and
the report's abutment note say so). When no tap fits (another template or none, `--tap` naming
a cell that is neither built nor has a generator, a tap of another height) nodelint exits 2 with one
line saying so: give `--tap CELL` or `--no-abut` (another library's cell: `--gds FILE --lef FILE
--tap CELL`, its own tap). The tap cell linted alone needs no other tap; a cell that is not one
template row high is not abutted (NL.abut.height, or a note when it spans whole rows, as in
`--gds`). `--gds` needs `--tap` (a cell of the GDS) unless `--no-abut`; `--block` uses the block's
own tap master (`--tap`, default `tap`), else our library's tap as above. Without a template
(`--template none`, the default of `--gds`) the template, well and pin-access checks are skipped
and the report says so. The abutment composites run as parallel parts (`-j N`, default the cores
available; `nodelint/composite.tcl`). The all-pairs composite (`make check`'s build/drc/abut.drc and
`--lib`) draws every seam once (`abutment::chain_groups`): a pair "A oA | B oB" and its mirror image
"B oB' | A oA'" are one seam (both decks' rules do not change under a mirror; a test checks it on
damaged pairs), and all N(2N+1) seams are one chain that enters each cell by one side and leaves by
the other, in rows of one tap span (as far apart as the latch-up distance lets taps be): about a
quarter of the pair rows' area (each pair between its own taps), a third of their CPU time. Exit 0 clean, 1 findings, 2 bad input (one line naming the
file). A report of a file outside our build tree goes to `--out` or `build/nodelint/in/FILE/`.

## ORFS platform (platform/nodelint)

`platform/nodelint/config.mk` is an ORFS platform for the library, used through
`$FLOW_HOME`'s Makefile with a design config that sets `PLATFORM = nodelint` and
`PLATFORM_DIR` to it (block/gcd/config.mk does, for gcd on either library):

    make platform
    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/gcd/config.mk WORK_HOME=$PWD/build/x
    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/gcd/config.mk WORK_HOME=$PWD/build/y PLATFORM=sky130hd

Nothing in it is typed that tech/ or the library says: `make platform` writes
build/platform/nodelint/platform.mk with the site (tech/templates/nodelint.tcl), the
tap, fill and tie cells (Liberty `is_tap_cell`, `is_filler_cell`, `is_tie_cell`), the
antenna cell (LEF `CLASS CORE ANTENNACELL`), the smallest buffer, and DONT_USE_CELLS:
every cell the Liberty marks `dont_use`, or whose group shows it is no static gate or
flip-flop/latch (a three-state output, a clock pin without an ff/latch group, an
output arc with a table for one edge only, an input no output reads, a constant output
in a cell that is not a tie cell: the domino, array and precharge cells;
platform/nodelint/liberty.tcl). The router's tech LEF is sky130hd's with the rule
table's widths and spaces (tech/route.tcl); tracks (make_tracks.tcl), taps
(tapcell.tcl) and the power grid (pdn.tcl) call the procs every block of ours uses
(tech/route.tcl, block/pnr_common.tcl). RC and extraction rules, and the KLayout layer
map for the GDS merge, are sky130hd's, read where they lie (the metal stack is the
kit's). The cells' GDS are build/<cell>/<cell>.gds. `check.tcl` evaluates config.mk as
ORFS does and refuses a site other than the template's (name or size), a cell LEF on
another site, a tech LEF other than the one tech/route.tcl writes; block/gcd/flow.tcl
runs it before ORFS. gcd runs flat (`OPENROAD_HIERARCHICAL` 0 on both libraries):
with the hierarchical flow `read_spef` left 58-73 drivers of the routed block
without parasitics. The GDS merge writes the block's own pins on the pin purpose and as drawn
metal (tech/route.tcl `route::merge_lyt`; sky130hd's technology leaves them on the pin
purpose only, and a router wire ending inside a pin was then a met3 stub below minimum
area for the kit's deck; on drawing only, Magic made no ports of them and LVS failed pin
matching).

ORFS's gcd through the platform (`make gcd`, the CI design): routed, Magic and KLayout on the
merged GDS, LVS, STA at tt and ss; reports/blocks.md puts it beside sky130hd through the same
ORFS (shortest closing period, area, power; UNMET gcd-area). Synthesis maps its enable
flip-flops onto dfxtp_1 and a mux2_1.

## Tools used where they lie

Magic 8.3 (device generators, DRC `drc(full)`, extraction, LEF), netgen (LVS with
`sky130A_setup.tcl`), KLayout (`sky130A_mr.drc` with feol, beol, offgrid),
tcllib (json), OpenROAD/OpenSTA (blocks), ngspice (characterization), iverilog (Verilog models),
Yosys and Verilator (the views tests; Verilator installed by scripts/install-deps.sh when missing),
gnuplot for the domino plots (`make domino` only; installed by scripts/install-deps.sh). Nothing from the PDK or ORFS is copied into the repository.
