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
| `template/flavour.tcl` | `nl::flavour NAME BASE {KEYS}`: a cell built by its base's generator with sizing keys changed (the low-leakage flavours, `hvt 1`) |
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
to Y, the A pair next to the rail; same sites). With aoi21_1's order their leakage was 1.56x
and 1.48x the kit's: in the states where B1 holds Y, the A pair's and the split node's
terminals (four or five) sat at Y's level across the junction from their well, against the
kit's one; per state 0.0137-0.0158 nW against 0.0059 (aoi21, B1 high). At our widths the
leakage of a device hardly follows its width (aoi21h: wn 0.82 -> 0.65 or wp 2.10 -> 1.50 move
it by 1-2 %): what sets it is how many terminals sit across a junction, so the order matters
and the width does not.

**Clock cells.** clkbufh_4 and clkbufh_8 are low-leakage clock buffers for gated or idle
clock-tree sections, where the tree leaks without switching (in a running tree leakage is
a small part of its power: clkbuf_4 draws 194 fJ a cycle, 19 uW at 100 MHz, and leaks
1.7 nW). A clock cell must keep
equal rise and fall (`clock_cell -balance 0.02`, char/balance.tcl): stage 1's hvt pfet is at
the widest finger, so the output stage's pfets are narrowed until the edges agree. There is
no clkinvh_4: a one-stage inverter is balanced only by its own pfet/nfet ratio, and with hvt
pfets at the widest finger (4 x 2.10) and nfets at the narrowest with two licons (0.65) its rise
stays 20 % slower than its fall (109.2 / 91.4 ps); an unbalanced clock inverter would bend the
duty cycle, so clock inversion in a low-leakage tree is left to clkinv_4 (or clkbufh_*).
The tie cells need no flavour: tiehi/tielo leak 3e-8 nW (no path between the rails).

**Abutment array.** A flavour cannot borrow its base's pairs: its hvtp band reaches every
side edge, and a widened pfet moves pdiff, licons and li1 in the columns next to the edges
(KLayout XOR of nand2h_1 against nand2_1: diff, licon, li1 and hvtp differ; of a flavour
with its base's widths: hvtp only). Nor does "every distinct side geometry once": at
the farthest reach of Magic's rules short of the latch-up distance (nwell.2a, 1.27 um), 92
of the 102 side strips of the 51 svt cells are already distinct, and no entry of the rule
table bounds the other rules' reach more tightly. So the array keeps every ordered pair in
all four orientations and is packed instead (nodelint/checks/abutment.tcl): the row of the
k-th cell A holds only the cells from the k-th on, chained `|T A B A B' A ... T|`, so each B
meets A on both sides and one row gives both orders; a tap closes a run before the latch-up
reach. tests/cells.test.tcl proves the packed rows hold exactly the junctions of the
unpacked ones (and flags a cell taken out, or a run without taps). For the 75 cells the
packed array is 44 % shorter (102 216 um of rows against 181 056, 31 524 instances against
67 800) for the same 22 800 distinct junctions, 2.5x the 51 svt cells' 9 024. Measured with
`NL_JOBS=2 make build/drc/abut.drc`: 75 cells packed, Magic 0, KLayout 0, 1253 s at host load
21-25; the 51 svt cells unpacked took 296 s at load 14-15 on the same day. The 75-cell array
was not run unpacked, so the packing's gain in time is not measured yet.

**Leakage and delay** (tt_025C_1v80, reports/compare_hd.md: both sides extracted with R
and C, slew 0.1225 ns, 8.66 fF x drive, one ngspice session; first arc, 50 %-50 %; penalty =
low-leakage / svt - 1):

| low-leakage (svt base) / kit | leakage nW: svt / low-leakage / kit | low-leakage / kit | rise ps: svt / low-leakage / kit | rise penalty | fall ps: svt / low-leakage / kit | fall penalty |
|---|---|---|---|---|---|---|
| and2h_1 (and2_1) / and2_1 | 0.736 / 0.0116 / 0.0127 | 0.91 | 139.2 / 151.2 / 192.8 | +9% | 127.7 / 144.2 / 205.3 | +13% |
| aoi21h_1 (aoi21_1) / a21oi_1 | 0.288 / 0.00741 / 0.00747 | 0.99 | 122.1 / 206.9 / 266.1 | +70% | 108.0 / 115.7 / 124.9 | +7% |
| aoi22h_1 (aoi22_1) / a22oi_1 | 0.366 / 0.0118 / 0.012 | 0.98 | 132.2 / 170.1 / 354.1 | +29% | 108.5 / 109.0 / 138.4 | +0% |
| bufh_1 (buf_1) / buf_1 | 0.511 / 0.00916 / 0.00923 | 0.99 | 135.6 / 138.9 / 172.3 | +2% | 136.0 / 148.8 / 161.6 | +9% |
| bufh_16 (buf_16) / buf_16 | 3.37 / 0.047 / 0.103 | 0.46 | 184.2 / 207.1 / 189.8 | +12% | 199.9 / 226.5 / 199.4 | +13% |
| bufh_2 (buf_2) / buf_2 | 0.593 / 0.00927 / 0.0139 | 0.66 | 149.7 / 172.5 / 183.6 | +15% | 153.6 / 157.7 / 202.3 | +3% |
| bufh_4 (buf_4) / buf_4 | 0.929 / 0.014 / 0.0235 | 0.6 | 174.3 / 196.6 / 197.3 | +13% | 190.7 / 190.0 / 224.7 | -0% |
| bufh_8 (buf_8) / buf_8 | 1.68 / 0.0235 / 0.0516 | 0.46 | 175.5 / 196.3 / 186.5 | +12% | 194.3 / 223.1 / 197.2 | +15% |
| clkbufh_4 (clkbuf_4) / clkbuf_4 | 1.66 / 0.0228 / 0.0231 | 0.99 | 172.6 / 191.6 / 218.1 | +11% | 175.3 / 189.7 / 234.2 | +8% |
| clkbufh_8 (clkbuf_8) / clkbuf_8 | 3.31 / 0.0454 / 0.0462 | 0.98 | 174.7 / 194.1 / 221.7 | +11% | 180.0 / 194.7 / 233.5 | +8% |
| invh_1 (inv_1) / inv_1 | 0.256 / 0.00458 / 0.0047 | 0.97 | 119.3 / 122.9 / 145.4 | +3% | 87.4 / 89.4 / 85.5 | +2% |
| invh_2 (inv_2) / inv_2 | 0.337 / 0.00469 / 0.00939 | 0.5 | 118.7 / 144.9 / 142.5 | +22% | 84.1 / 84.3 / 83.7 | +0% |
| invh_4 (inv_4) / inv_4 | 0.674 / 0.00938 / 0.0188 | 0.5 | 117.5 / 142.5 / 149.1 | +21% | 82.9 / 83.2 / 87.6 | +0% |
| invh_8 (inv_8) / inv_8 | 1.35 / 0.0188 / 0.0376 | 0.5 | 122.4 / 148.3 / 149.4 | +21% | 87.3 / 87.5 / 88.1 | +0% |
| mux2h_1 (mux2_1) / mux2_1 | 1.08 / 0.0211 / 0.022 | 0.96 | 164.0 / 178.0 / 211.5 | +9% | 191.3 / 225.0 / 333.0 | +18% |
| nand2h_1 (nand2_1) / nand2_1 | 0.258 / 0.00672 / 0.00678 | 0.99 | 123.9 / 127.8 / 150.8 | +3% | 98.6 / 101.6 / 112.1 | +3% |
| nand2h_2 (nand2_2) / nand2_2 | 0.678 / 0.0133 / 0.0136 | 0.98 | 91.1 / 112.0 / 150.3 | +23% | 94.6 / 95.5 / 117.0 | +1% |
| nand3h_1 (nand3_1) / nand3_1 | 0.225 / 0.00765 / 0.00768 | 1.0 | 110.5 / 134.6 / 163.5 | +22% | 92.5 / 131.5 / 147.8 | +42% |
| nand4h_1 (nand4_1) / nand4_1 | 0.153 / 0.00803 / 0.00805 | 1.0 | 116.2 / 142.2 / 164.9 | +22% | 108.2 / 177.4 / 173.3 | +64% |
| nor2h_1 (nor2_1) / nor2_1 | 0.212 / 0.00658 / 0.00671 | 0.98 | 141.1 / 181.8 / 246.7 | +29% | 92.2 / 92.3 / 93.2 | +0% |
| nor2h_2 (nor2_2) / nor2_2 | 0.494 / 0.0129 / 0.0134 | 0.96 | 117.8 / 149.9 / 260.0 | +27% | 92.3 / 92.4 / 94.0 | +0% |
| nor3h_1 (nor3_1) / nor3_1 | 0.16 / 0.00758 / 0.00785 | 0.97 | 150.6 / 196.9 / 395.1 | +31% | 97.9 / 98.0 / 103.9 | +0% |
| oai21h_1 (oai21_1) / o21ai_1 | 0.388 / 0.00756 / 0.00778 | 0.97 | 123.6 / 173.2 / 276.9 | +40% | 108.4 / 109.1 / 129.6 | +1% |
| oai22h_1 (oai22_1) / o22ai_1 | 0.373 / 0.012 / 0.0123 | 0.97 | 141.0 / 178.6 / 296.9 | +27% | 146.6 / 144.0 / 148.3 | -2% |
| or2h_1 (or2_1) / or2_1 | 0.361 / 0.011 / 0.0114 | 0.97 | 137.5 / 156.0 / 173.5 | +13% | 148.8 / 177.2 / 304.7 | +19% |
| xnor2h_1 (xnor2_1) / xnor2_1 | 0.9 / 0.0166 / 0.0168 | 0.99 | 141.8 / 160.3 / 191.5 | +13% | 166.2 / 193.1 / 196.6 | +16% |
| xor2h_1 (xor2_1) / xor2_1 | 0.504 / 0.0154 / 0.0155 | 1.0 | 188.0 / 226.0 / 282.4 | +20% | 187.7 / 219.7 / 224.1 | +17% |

Every low-leakage cell leaks at or below its kit cell at tt (0.46x to 0.998x: nand3h_1,
nand4h_1 and xor2h_1, printed 1.0, are 0.00765 / 0.00768, 0.00803 / 0.00805 and 0.01543 /
0.01549 nW; their generators quote the sweep). Against our svt cells the flavours cost up to
+31 % of rise where the pfet could not be widened (nor3h_1), +70 % / +40 % of rise for aoi21h_1
/ oai21h_1 (the kit's stack order, aoi21h_1's pfets bounded to 1.50 by the bar), and +42 % /
+64 % of fall for nand3h_1 / nand4h_1 (nfets narrowed to reach the kit's leakage); every
flavour but invh_1 (fall, +5 %), invh_2, bufh_8, bufh_16 (rise and fall, up to +14 %) and
nand4h_1 (fall, +2 %) still switches faster than its kit cell. At ss_100C_1v60 and ff_n40C_1v95 the leakage of each
flavour is in its Liberty and datasheet.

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
| `make views`, `make datasheets` | Liberty per cell and corner (cells/<c>/<c>_<corner>.lib, lib/nodelint_<corner>.lib), lib/nodelint.v, datasheets/<c>.md, reports/compare_hd.md (part of `make`; how: reports/char_notes.md) |
| `make bench` | nodelint (on 2 cores: `taskset -c 0,1`) and characterization timings |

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
