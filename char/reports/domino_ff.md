# Domino measurements, corner ff

> Partly re-measured by CI: dor4_1 as built at ff: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner) (flow/reports.tcl).

Models `ff`, -40 C, VDD 1.95 V. Every figure is from one ngspice
session (`build/domino/ff/deck.cir`) on Magic-extracted netlists
with parasitic R and C (`build/<cell>/<cell>.pex.spice`, flow/extract.tcl), the sky130_fd_sc_hd
cells extracted the same way from the PDK GDS. Inputs and CLK are driven by an inverter
(nfet 1.30 / pfet 2.00 um) from 20 ps ideal edges; X carries 10.0 fF.
Target clock 1 GHz, 50 % duty: evaluation window 500.00000000000006 ps; the hold test keeps CLK high
10.0 ns (20 windows) with every input low.

Made by:

    make domino                                  # all corners, or:
    tclsh char/domino/run.tcl prep               # layout variants + hd extraction
    tclsh char/domino/run.tcl bench ff
    tclsh char/domino/run.tcl report ff

## 1. Keeper trade-off (dor4_1 layout variants, keeper L 0.30)

Delay CLK->X: A high before CLK rises. A->X: A rises 0.3 ns into evaluation. VIL/VIH: where
dDYN/dVin = -1 on the dynamic node's DC VTC (CLK high), one input (A) and all inputs swept;
NML = VIL - VOL, NMH = VOH - VIH averaged over the two cases (nodelint/noise_margin.tcl).
Hold droop: DYN over the 10.0 ns hold at this corner.

| keeper W um | CLK->X ps | A->X ps | VIL one / all V | VIH one / all V | NML V | NMH V | hold droop mV |
|---|---|---|---|---|---|---|---|
| 0.63 | 74.4 | 62.6 | 0.644 / 0.586 | 0.787 / 0.722 | 0.615 | 1.195 | 0.0 |
| 0.84 | 76.0 | 64.0 | 0.66 / 0.598 | 0.787 / 0.742 | 0.629 | 1.185 | 0.0 |
| 1.05 | 77.7 | 65.4 | 0.674 / 0.609 | 0.787 / 0.762 | 0.641 | 1.175 | 0.0 |
| 1.26 | 79.2 | 66.8 | 0.684 / 0.616 | 0.787 / 0.762 | 0.65 | 1.175 | 0.0 |
| 1.68 | 82.6 | 70.0 | 0.704 / 0.631 | 0.787 / 0.787 | 0.667 | 1.163 | 0.0 |
| 2.10 | 86.0 | 73.2 | 0.721 / 0.642 | 0.952 / 0.787 | 0.682 | 1.08 | 0.0 |

![keeper trade-off](domino_ff_keeper.png)

![dynamic-node VTC](domino_ff_vtc.png)

## 5. Noise margins of dor4_1 as built (keeper 0.63)

| case | VOL V | VOH V | VIL V | VIH V |
|---|---|---|---|---|
| one input | 0.0 | 1.95 | 0.644 | 0.787 |
| all inputs | 0.0 | 1.95 | 0.586 | 0.722 |

NML = 0.615 V, NMH = 1.195 V (averaged over the two cases).

## 2. dand4_1 series-stack width (layout variants; A..D high, CLK rises)

| stack W um | CLK->DYN fall ps | CLK->X ps | within the 500 ps window |
|---|---|---|---|
| 1.30 | 73.6 | 176.8 | yes |
| 1.05 | 82.7 | 191.5 | yes |
| 0.90 | 94.5 | 211.2 | yes |
| 0.75 | 119.9 | 250.2 | yes |
| 0.63 | 186.3 | 338.1 | yes |

Smallest stack width that evaluates within the window at this corner: **0.63 um** (the builder draws nothing narrower than 0.63: two licons per S/D column).

## 3. Charge sharing (worst pattern: inner nodes left low, then no path to ground)

dand4_1: cycle 1 B C D high, A low (n1..n3 discharged); cycle 2 A B C rise just after CLK, D low.
dmux4_2: three cycles select S1, S2, S3 with data low; then S0 with D0 low and D1..D3 rising after CLK.
Margin: lowest DYN minus the output inverter's switching point (inverter of the cell's sizes, DC).

| cell | DYN min V | droop mV | inverter VM V | margin mV | X max mV |
|---|---|---|---|---|---|
| dand4_1 | 1.699 | 251.3 | 0.92 | 778.7 | 7.0 |
| dmux4_2 | 1.806 | 143.9 | 0.885 | 921.1 | 5.6 |

## 4. Leakage hold (10.0 ns, CLK high, every input low, -40 C)

| cell | DYN min V | droop mV | X max mV | X stays low |
|---|---|---|---|---|
| dor4_1 | 1.95 | 0.0 | 0.0 | yes |
| dor8_2 | 1.95 | 0.0 | 0.0 | yes |
| dor16_4 | 1.95 | 0.0 | 0.0 | yes |
| dand4_1 | 1.95 | 0.0 | 0.0 | yes |
| dmux4_2 | 1.95 | 0.0 | 0.0 | yes |

## Beside sky130_fd_sc_hd (same drivers, same load, same session)

Period 4.0 ns (sky130_fd_sc_hd__or4_1's output fall takes longer than the 0.5 ns precharge of
the 1 GHz clock): the data input rises 50 ps into each evaluation and falls 50 ps into the next
precharge (the hd cells see the same data wave). Energy over the third cycle from the cell's supply
(precharge included) and from the drivers of its inputs and CLK; idle: data low, CLK running.
Leakage: op per state, cell supply only.

| cell | W x H um | area um2 | data->X rise ps | data->X fall ps | input slew ps | E cell fJ | E drivers fJ | E total fJ | E idle fJ | leakage nW (states) |
|---|---|---|---|---|---|---|---|---|---|---|
| dor4_1 | 9.660 x 5.440 | 52.55 | 63.5 | (precharge) | 30.9 | 149.2 | 70.5 | 219.7 | 43.8 | pre 0.45, hold 64911.40, eval 0.12 |
| sky130_fd_sc_hd__or4_1 | 2.760 x 2.720 | 7.51 | 126.6 | 397.1 | 16.6 | 67.6 | 12.2 | 79.9 | - | x0 0.03, x1 0.02 |
| dmux4_2 | 10.120 x 5.440 | 55.05 | 131.9 | (precharge) | 17.6 | 126.1 | 35.4 | 161.5 | 20.5 | pre 0.21, hold 0.21, eval 0.08 |
| sky130_fd_sc_hd__mux4_1 | 9.660 x 2.720 | 26.28 | 220.7 | 411.2 | 17.5 | 82.2 | 13.3 | 95.5 | - | x0 0.06, x1 0.07 |

dor4_1 A->X over or4_1 A->X: 0.16 against or4_1's worse (falling) edge, 0.50 against its rising edge (target <= 0.50: met against the worse edge, not met [unmet:dor4-edge] against the rising edge). 

The target against the input slew (ideal ramp on A, 0-100 %, the same on both sides; 10 fF on X):

| input ramp ps | dor4_1 A->X rise ps | or4_1 A->X rise ps | ratio | <= 0.50 |
|---|---|---|---|---|
| 20 | 58.1 | 124.7 | 0.47 | met |
| 50 | 63.8 | 131.2 | 0.49 | met |
| 100 | 71.8 | 141.0 | 0.51 | not met [unmet:dor4-ramp100] |
| 200 | 82.1 | 156.7 | 0.52 | not met [unmet:dor4-ramp200] |
| 400 | 92.3 | 174.2 | 0.53 | not met [unmet:dor4-ramp400] |

It costs 2.7x the energy per switching cycle and 7.0x the area.
