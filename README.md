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
| `cells/<name>/` | `<name>.tcl` generator (sizing and why), `<name>.cdl` hand-written schematic, `<name>.lef` (generated, committed) |
| `flow/` | Magic/netgen/KLayout scripts: build, extract, LVS, DRC, LEF merge |
| `lib/nodelint.lef` | merged LEF with the site (generated, committed) |
| `tests/` | `run.tcl` runner, `*.test.tcl` tests, `cases/` inputs we wrote |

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
| invh_1 | 3 | 1.38 | 0.65 | 1.50 hvt | low leakage; pfet widened (free in 3 sites) back to inv_1's rise |
| invh_4 | 4 | 1.84 | 2 x 1.30 | 2 x 2.10 hvt | low leakage; widest pfet finger the template holds, slower rise accepted |
| bufh_4 | 6 | 2.76 | 0.65; 2 x 1.30 | 1.50; 2 x 2.10 hvt | invh_1 driving invh_4; stage ratio about 3 |
| tiehi / tielo | 3 | 1.38 | 0.65 | 1.00 | diode-connected device holds the gate; output never sees a gate |
| nand2_1 | 4 | 1.84 | 2 x 0.82 (series) | 2 x 1.00 | widest series nfet under the Y bar (template/logic.tcl); decoder gate |
| nor2_1 | 4 | 1.84 | 2 x 0.65 | 2 x 1.50 (series) | widest series pfet over the Y bar; register-file address predecode |
| nand2_2 | 6 | 2.76 | 2 x 1.00 per input (series) | 2 x 2.00 per input | two fingers an input (A A B B); balanced edges at 17.3 fF (template/complex.tcl) |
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
| buf_1 | 5 | 2.30 | 0.65; 0.65 | 1.00; 1.00 | two inv_1 stages; rise/fall 141.0/141.9 ps at tt |
| buf_2 | 5 | 2.30 | 0.65; 1.30 | 1.00; 2.00 | inv_1 driving one tall inv_2 finger |
| clkinv_4 | 6 | 2.76 | 4 x 0.65 | 4 x 1.90 | clock inverter: pfets for equal rise/fall delay at tt (90.8/91.0 ps) |
| clkbuf_4 | 8 | 3.68 | 0.65; 4 x 0.65 | 2.10; 4 x 1.90 | clock buffer, balanced at tt (174.9/176.4 ps) |
| clkbuf_8 | 13 | 5.98 | 2 x 0.65; 8 x 0.65 | 2 x 2.10; 8 x 1.90 | clock buffer, balanced at tt (170.9/173.1 ps) |
| xor2_1 | 9 | 4.14 | 0.82, 1.05 | 1.70, 1.73 | NOR2 + AOI21 (template/xormux.tcl); widest the bars allow |
| xnor2_1 | 9 | 4.14 | 1.05 | 1.73, 2.10 | NAND2 + OAI21, the dual |
| mux2_1 | 11 | 5.06 | 1.05 | 1.50, 1.73, 2.10 | S inverter, AOI22, output inverter |
| diode_2 | 2 | 0.92 | ndiode 0.56 x 1.30 | - | antenna diode (LEF CLASS CORE ANTENNACELL, ANTENNADIFFAREA 0.728) |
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

invh_1, invh_4 and bufh_4 are the low-leakage family: the static generators with the sizing
key `hvt 1`, which draws pfet_01v8_hvt and the hvtp band (the sizing measurements are in each
generator's comment). hvt buys 56-72x less leakage than our svt cells, at or below the kit's,
for the same area, and costs up to 21 % of rise delay where the pfet cannot be widened
(tt_025C_1v80, reports/compare_hd.md: both sides extracted with R and C, slew 0.1225 ns,
load 8.66 fF x drive, one ngspice session):

| cell | leakage nW: our svt / hvt / kit | rise ps: svt / hvt / kit | fall ps: svt / hvt / kit | area um2: hvt (= svt) / kit |
|---|---|---|---|---|
| invh_1 (inv_1) | 0.256 / 0.00458 / 0.0047 | 119.3 / 122.9 / 145.4 | 87.4 / 89.4 / 85.5 | 7.51 / 3.75 |
| invh_4 (inv_4) | 0.674 / 0.00938 / 0.0188 | 117.5 / 142.5 / 149.1 | 82.9 / 83.2 / 87.6 | 10.01 / 6.26 |
| bufh_4 (buf_4) | 0.929 / 0.014 / 0.0235 | 175.3 / 197.0 / 197.3 | 192.8 / 191.9 / 224.7 | 15.01 / 7.51 |

The wider first pfet raises the input capacitance of invh_1 and bufh_4 by 10 % over inv_1's
and buf_4's (3.60 / 3.69 fF against 3.26 / 3.35 fF). At ss_100C_1v60 the leakage is
0.0084 / 0.016 / 0.024 nW against 1.42 / 3.15 / 4.57 nW for inv_1 / inv_4 / buf_4 (datasheets/).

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
  clkbuf_2 would add little beside buf_2, already within 3 % (151.7 / 156.0 ps).
- diode_2: an n+ diffusion diode (Magic ndiode, sky130_fd_pr__diode_pw2nd_05v5) in the
  pwell, cathode DIODE on li1. Magic's `lef write` emits `CLASS CORE ANTENNACELL` from the
  cell's LEFclass property and ANTENNAGATEAREA / ANTENNADIFFAREA (0.728 = the drawn
  diode) on DIODE itself, as the kit's diode_2 has them; no post-processing. nodelint's lef
  check flags a diode without ANTENNACELL or without an ANTENNADIFFAREA equal to the drawn
  diode, and ANTENNACELL without a diode. Magic's tech extracts a diode with area*1E12 /
  perim*1E6 (meant for m2): `nl_diode_units` (flow/pex.tcl) rewrites them to um2 / um in
  every extracted netlist, so LVS compares and ngspice simulates the drawn diode. In the
  Liberty DIODE is an input pin with its capacitance and no function (as the kit's).

## Domino cells

Footed domino (template/domino.tcl): PMOS precharge and NMOS footer on CLK, an nfet
pull-down network between the dynamic node and the footer, a PMOS keeper gated by the
output, a static inverter driving X. Evaluate while CLK is high; X is low in precharge.
Measurements per corner: char/reports/domino_<corner>.md (`make domino`).
dor4_1 is sized for half the delay of sky130_fd_sc_hd__or4_1 (A->X rise, same input ramp,
10 fF): met at tt for input ramps up to 100 ps (0.45-0.49), not at 200 ps and slower (0.53,
0.57); it costs 7.0x the area and 2.8x the energy per cycle (char/reports/domino_tt.md).

| cell | sites | width um | pins | function | PDN W | footer | precharge | keeper | inverter n/p |
|---|---|---|---|---|---|---|---|---|---|
| dor4_1 | 21 | 9.66 | CLK A B C D X | X = A\|B\|C\|D | 4 x 2 x 1.40 (two fingers an input) | 3 x 1.40 | 3 x 0.63 | 0.63 | 2 x 0.63 / 2 x 2.10 |
| dor8_2 | 19 | 8.74 | CLK A0..A7 X | X = OR of 8 | 8 x 1.00 | 2 x 1.30 | 2 x 0.65 | 0.63 | 1.30 / 2.00 |
| dor16_4 | 30 | 13.80 | CLK A0..A15 X | X = OR of 16 | 16 x 1.00 | 2 x 1.30 | 2 x 0.65 | 0.84 | 2 x 1.30 / 2 x 2.00 |
| dand4_1 | 14 | 6.44 | CLK A B C D X | X = A&B&C&D | stack of 4 x 1.30 | 1.30 | 0.65 | 0.63 | 0.65 / 1.50 |
| dmux4_2 | 22 | 10.12 | CLK D0..D3 S0..S3 X | X = OR(Dk&Sk), S one-hot | 8 x 1.00 | 1.30 | 0.65 | 0.63 | 1.30 / 2.00 |
| pch_4 | 4 | 1.84 | CLK Z | Z pulled to VPWR while CLK is low, else left to the line | - | - | 2 x 2.00 | - | - |

pch_4 is the precharge header of a shared dynamic line (a read bit line, a wide-OR
node built from several cells, a match line): it has no pull-down, no keeper and no
inverter; the line's evaluating cells and its sense cell carry those.

## Other make targets

| target | what |
|---|---|
| `make nodelint` | nodelint on every cell: build/<cell>/<cell>.nodelint.json, build/nodelint/summary.md (part of `make`) |
| `make nodelint-hd` | nodelint on all sky130_fd_sc_hd cells (second input) against hd's own template; findings per rule in reports/hd_findings.md |
| `make arrays` | the 4x4 arrays of the array cells, DRC + LVS (part of `make`) |
| `make block` | block/rowtest: OpenROAD P&R of every row cell (router tech LEF with the rule table's margins), merged GDS DRC/LVS, STA at tt/ss, nodelint --block (zero findings: a gate; part of `make`) |
| `make macro` / `make macro-ci` | block/rf32x16: the 32x16 latch-array macro (full size) / the reduced 8x4 macro run in CI; report in block/rf32x16/report.md |
| `make macro-spice` / `make macro-hd` | the full macro at transistor level (ngspice tt/ss, its Liberty) / the same array from sky130_fd_sc_hd cells for comparison |
| `make domino`, `make char-array` | the domino and array measurements (reports in char/reports/) |
| `make views`, `make datasheets` | Liberty per cell and corner at the signoff corners of char/corners.tcl (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95; ss_n40C_1v60, ff_100C_1v95, tt_100C_1v80 defined there, not characterized yet; cells/<c>/<c>_<corner>.lib, lib/nodelint_<corner>.lib), lib/nodelint.v, datasheets/<c>.md, reports/compare_hd.md (part of `make`; one ngspice session per cell and corner under make -jN, a cell re-simulated only when its netlist, spec, the characterizer or its corner changed; how: reports/char_notes.md) |
| `make bench` | nodelint (on 2 cores: `taskset -c 0,1`) and characterization timings: every corner of every cell from nothing on 2 and 8 cores, and the CPU of the last make check's characterization gates (build/bench/char.md) |

Usage of the kit itself: `nodelint/nodelint [--template NAME|FILE] [--lef FILE] LAYOUT [CELL]`
(a .mag or .gds), `nodelint/nodelint --lib` (all our cells),
`nodelint/nodelint --gds FILE --lef FILE... [--template NAME|FILE] [--tap CELL]` (another library;
the GDS's cells and the LEF's macros must agree), `nodelint/nodelint --block GDS --lef FILE [--top CELL]`
(a routed block: every cell master once, every distinct neighbour pair, the routing shapes against
the rule table's margins; `make block` and `make macro-ci` gate on it). Without a template
(`--template none`, the default of `--gds`) the template, well and pin-access checks are skipped
and the report says so. The abutment composites run as parallel parts (`-j N`, default the cores
available; `nodelint/composite.tcl`). Exit 0 clean, 1 findings, 2 bad input (one line naming the
file). A report of a file outside our build tree goes to `--out` or `build/nodelint/in/FILE/`.

## Tools used where they lie

Magic 8.3 (device generators, DRC `drc(full)`, extraction, LEF), netgen (LVS with
`sky130A_setup.tcl`), KLayout (`sky130A_mr.drc` with feol, beol, offgrid),
tcllib (json), OpenROAD/OpenSTA (blocks), ngspice (characterization), iverilog (Verilog models),
gnuplot for the domino plots (`make domino` only; installed by scripts/install-deps.sh). Nothing from the PDK or ORFS is copied into the repository.
