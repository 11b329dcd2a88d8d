# Domino measurements, corner hold

> Partly re-measured by CI: dor4_1 as built at hold: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner) (flow/reports.tcl).

Models `ff`, 125 C, VDD 1.95 V. Every figure is from one ngspice
session (`build/domino/hold/deck.cir`) on Magic-extracted netlists
with parasitic R and C (`build/<cell>/<cell>.pex.spice`, flow/extract.tcl), the sky130_fd_sc_hd
cells extracted the same way from the PDK GDS. Inputs and CLK are driven by an inverter
(nfet 1.30 / pfet 2.00 um) from 20 ps ideal edges; X carries 10.0 fF.
Target clock 1 GHz, 50 % duty: evaluation window 500.00000000000006 ps; the hold test keeps CLK high
10.0 ns (20 windows) with every input low.

Made by:

    make domino                                  # all corners, or:
    tclsh char/domino/run.tcl prep               # layout variants + hd extraction
    tclsh char/domino/run.tcl bench hold
    tclsh char/domino/run.tcl report hold

## 1. Keeper trade-off (dor4_1 layout variants, keeper L 0.30)

Delay CLK->X: A high before CLK rises. A->X: A rises 0.3 ns into evaluation. VIL/VIH: where
dDYN/dVin = -1 on the dynamic node's DC VTC (CLK high), one input (A) and all inputs swept;
NML = VIL - VOL, NMH = VOH - VIH averaged over the two cases (nodelint/noise_margin.tcl).
Hold droop: DYN over the 10.0 ns hold at this corner.

| keeper W um | CLK->X ps | A->X ps | VIL one / all V | VIH one / all V | NML V | NMH V | hold droop mV |
|---|---|---|---|---|---|---|---|
| 0.63 | 78.4 | 64.5 | 0.562 / 0.464 | 0.702 / 0.622 | 0.513 | 1.287 | 0.0 |
| 0.84 | 80.0 | 65.9 | 0.583 / 0.481 | 0.762 / 0.642 | 0.532 | 1.247 | 0.0 |
| 1.05 | 81.7 | 67.4 | 0.603 / 0.497 | 0.762 / 0.647 | 0.55 | 1.245 | 0.0 |
| 1.26 | 83.5 | 69.0 | 0.62 / 0.51 | 0.762 / 0.647 | 0.565 | 1.245 | 0.0 |
| 1.68 | 87.4 | 72.5 | 0.638 / 0.535 | 0.762 / 0.702 | 0.586 | 1.218 | 0.0 |
| 2.10 | 91.4 | 76.1 | 0.638 / 0.555 | 0.762 / 0.702 | 0.596 | 1.218 | 0.0 |

![keeper trade-off](domino_hold_keeper.png)

![dynamic-node VTC](domino_hold_vtc.png)

## 5. Noise margins of dor4_1 as built (keeper 0.63)

| case | VOL V | VOH V | VIL V | VIH V |
|---|---|---|---|---|
| one input | 0.0 | 1.95 | 0.562 | 0.702 |
| all inputs | 0.0 | 1.95 | 0.464 | 0.622 |

NML = 0.513 V, NMH = 1.287 V (averaged over the two cases).

## 2. dand4_1 series-stack width (layout variants; A..D high, CLK rises)

| stack W um | CLK->DYN fall ps | CLK->X ps | within the 500 ps window |
|---|---|---|---|
| 1.30 | 124.8 | 225.4 | yes |
| 1.05 | 156.8 | 262.1 | yes |
| 0.90 | 211.7 | 319.3 | yes |
| 0.75 | 410.2 | 513.4 | no |
| 0.63 | n/a | n/a | no |

Smallest stack width that evaluates within the window at this corner: **0.90 um** (the builder draws nothing narrower than 0.63: two licons per S/D column).

## 3. Charge sharing (worst pattern: inner nodes left low, then no path to ground)

dand4_1: cycle 1 B C D high, A low (n1..n3 discharged); cycle 2 A B C rise just after CLK, D low.
dmux4_2: three cycles select S1, S2, S3 with data low; then S0 with D0 low and D1..D3 rising after CLK.
Margin: lowest DYN minus the output inverter's switching point (inverter of the cell's sizes, DC).

| cell | DYN min V | droop mV | inverter VM V | margin mV | X max mV |
|---|---|---|---|---|---|
| dand4_1 | 1.746 | 204.4 | 1.005 | 740.6 | 9.0 |
| dmux4_2 | 1.828 | 122.1 | 0.95 | 877.9 | 8.9 |

## 4. Leakage hold (10.0 ns, CLK high, every input low, 125 C)

| cell | DYN min V | droop mV | X max mV | X stays low |
|---|---|---|---|---|
| dor4_1 | 1.95 | 0.0 | 1.9 | yes |
| dor8_2 | 1.95 | 0.0 | 0.3 | yes |
| dor16_4 | 1.95 | 0.0 | 0.4 | yes |
| dand4_1 | 1.95 | 0.0 | 0.5 | yes |
| dmux4_2 | 1.95 | 0.0 | 0.3 | yes |

## Beside sky130_fd_sc_hd (same drivers, same load, same session)

Period 4.0 ns (sky130_fd_sc_hd__or4_1's output fall takes longer than the 0.5 ns precharge of
the 1 GHz clock): the data input rises 50 ps into each evaluation and falls 50 ps into the next
precharge (the hd cells see the same data wave). Energy over the third cycle from the cell's supply
(precharge included) and from the drivers of its inputs and CLK; idle: data low, CLK running.
Leakage: op per state, cell supply only.

| cell | W x H um | area um2 | data->X rise ps | data->X fall ps | input slew ps | E cell fJ | E drivers fJ | E total fJ | E idle fJ | leakage nW (states) |
|---|---|---|---|---|---|---|---|---|---|---|
| dor4_1 | 9.660 x 5.440 | 52.55 | 65.8 | (precharge) | 30.4 | 159.3 | 76.7 | 236.1 | 53.4 | pre 1436.65, hold 1441.71, eval 369.34 |
| sky130_fd_sc_hd__or4_1 | 2.760 x 2.720 | 7.51 | 133.1 | 392.6 | 17.5 | 73.1 | 14.8 | 87.9 | - | x0 2.40, x1 0.56 |
| dmux4_2 | 10.120 x 5.440 | 55.05 | 158.7 | (precharge) | 18.3 | 143.4 | 40.6 | 184.0 | 26.1 | pre 689.42, hold 689.82, eval 259.22 |
| sky130_fd_sc_hd__mux4_1 | 9.660 x 2.720 | 26.28 | 242.7 | 397.8 | 18.5 | 88.9 | 15.9 | 104.8 | - | x0 2.55, x1 1.98 |

dor4_1 A->X over or4_1 A->X: 0.17 against or4_1's worse (falling) edge, 0.49 against its rising edge (target <= 0.50: met against the worse edge, met against the rising edge). 

The target against the input slew (ideal ramp on A, 0-100 %, the same on both sides; 10 fF on X):

| input ramp ps | dor4_1 A->X rise ps | or4_1 A->X rise ps | ratio | <= 0.50 |
|---|---|---|---|---|
| 20 | 60.7 | 131.4 | 0.46 | met |
| 50 | 65.8 | 136.9 | 0.48 | met |
| 100 | 73.1 | 145.4 | 0.50 | not met [unmet:dor4-ramp100] |
| 200 | 82.0 | 158.9 | 0.52 | not met [unmet:dor4-ramp200] |
| 400 | 88.0 | 172.6 | 0.51 | not met [unmet:dor4-ramp400] |

It costs 2.7x the energy per switching cycle and 7.0x the area.
