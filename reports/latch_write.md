# lat_we_1 and cam_bit_1: writing with the library's own drivers (issue 12)

> Not re-measured by CI: notes of the write bench runs and of schematics that were not drawn; the write fault itself is re-simulated by tests/views.test.tcl (case c-latch-driver) (flow/reports.tcl).

Bench: `tclsh char/latch_write.tcl CELL OUTDIR CORNER` (char/seq.tcl's `min_pulse`
search), or `-width NS` for one write of each value. The cell is the Magic-extracted
netlist (R and C); D is driven by the spec's `driver` cell, WE by `buf_4`, both
extracted; ideal ramps (10 ps) at the drivers' inputs. WE goes 0-1-0 with D at the
old value (storing it), D switches to the new value, then the WE pulse; the pulse
width is read at the cell's WE pin (50 %-50 %), the stored value at Q (cam_bit_1:
at ML with SL high, SL_N low and ML pulled up by 50 kohm). A width passes when both
values are written; the figure is the smallest width above which every width passes.

## Before (this branch's cells, unchanged layout)

| cell | D driver | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| lat_we_1 | inv_1 | no pulse up to 2.0 ns writes a 1 | no pulse up to 4.0 ns writes a 1 | no pulse up to 2.0 ns writes a 1 |
| lat_we_1 | buf_4 | 117.6 ps | 188.7 ps | 78.1 ps |
| cam_bit_1 | inv_1 | - | no pulse up to 4.0 ns writes a 1 | - |
| cam_bit_1 | buf_4 | 110.9 ps | 183.0 ps | 73.7 ps |

(figures of the stimulus with 4 ns / 8 ns / 4 ns phases; the Liberty's
`min_pulse_width_high` is measured with the compact stimulus of char/seq.tcl and
is the figure to use.)

Why inv_1 cannot write a 1: while WE is high the pass device a1 joins D to the
storage node S, which the feedback inverter B holds low through its 1.00 nfet; inv_1's
1.00 pfet cannot hold D up against a1 and B's nfet in series, so D sits at 0.35 V
(tt, from the waveform of the bench) and the write stack's nfet nd (gate D) never
pulls SN down. Writing a 0 works with inv_1 (D low pulls S low through a1). With
buf_4 on D (the macro's column driver, `dbuf<b>` in block/rf32x16) the cell writes.

Liberty (char/seq.tcl, compact stimulus), tt_025C_1v80, D through buf_4:
lat_we_1 min_pulse_width_high 117.6 ps, setup_falling / hold_falling at the table
centre 116.7 / -112.5 ps (D rise), 149.1 / -144.5 ps (D fall); cam_bit_1
min_pulse_width_high 110.9 ps. ss and ff were not regenerated in this session
(each corner's run of one cell took about 27 min under the shared machine's load):
their committed files still hold the earlier single-value constraints.

So the Liberty of lat_we_1 and cam_bit_1 is characterized with **buf_4** on D
(spec word `driver buf_4`; the header of the merged Liberty says so); the inv_1
target stays open: UNMET `lat-we-pulse`, `cam-we-pulse`.

## Redesign: what was measured, what was not drawn

Hand schematics (not layouts), same bench, D through inv_1, WE through buf_4, the
4 ns / 8 ns / 4 ns phase stimulus:

| bit | tt | ss | ff |
|---|---|---|---|
| present topology, keeper B 1.00/0.40 (n and p) | fails (1) | 237.6 ps | fails (1) |
| present topology, B's pull-up gated by WE (extra pfet) | - | fails (1) | - |
| present topology, B 1.00/0.40 and Wn 1.40 | fails (1) | - | - |
| 12T differential write: D -> inv -> DN -> inv -> DB; nfet pass gates on WE (DN -> SN, DB -> S, L 0.30); keepers A, B pfets 0.63 | - | fails | - |
| the same, keeper pfets 0.42 | 75.5 ps | 114.0 ps | 59.0 ps |

(1): writing a 1 fails (Q stays 0); "-": not run.

The last one meets the 0.30 ns target at every corner on its schematic (D sees only
an inverter's gates, no contention; the written side is pulled down by an internal
nfet pair against a 0.42 keeper, so the ratio does not depend on the user's driver).
It was not drawn in this session. In the 9-site slot of the 32x16 macro (13-site
column: the bit and rfrd_1's 4 sites) its n row needs 7 gates in one diffusion with
the two pass gates at L 0.30 (so the p row can break beside them: the drawn
diffusion space is 0.30), 3.97-4.13 um of the 4.14; the open problems found were
routing ones: at the 0.44 gate pitch a poly pad keeps the drawn poly space (0.25)
only where a neighbouring stripe is absent, which leaves the two cross-coupled gates
and the output inverter without a pad place, and the metal1 joins of the n and p
drains block the tracks the D and WE pins need for two access points each. Candidate
order (n row): VGND | inv_D | DN | pass | SN | A | VGND | B | S | pass | DB | inv_DN |
VGND | Qi | Q.

## Beside sky130_fd_sc_hd dlxtp_1 (present lat_we_1)

From reports/compare_hd.md and char/reports/array_tt.md (tt_025C_1v80, both
extracted): area 22.52 / 15.01 um2; D input capacitance while transparent
22.72 / 1.92 fF (the present cell's includes the contention through the pass
device); write energy storing 1 / 0: 73.38 / 52.94 fJ against 64.58 / 49.55 fJ.
The 12T schematic's are not measured (no layout).
