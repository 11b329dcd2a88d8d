# Domino measurements, corner ss

> Partly re-measured by CI: dor4_1 as built at ss: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner) (flow/reports.tcl).

Models `ss`, 100 C, VDD 1.60 V. Every figure is from one ngspice
session (`build/domino/ss/deck.cir`) on Magic-extracted netlists
with parasitic R and C (`build/<cell>/<cell>.pex.spice`, flow/extract.tcl), the sky130_fd_sc_hd
cells extracted the same way from the PDK GDS. Inputs and CLK are driven by an inverter
(nfet 1.30 / pfet 2.00 um) from 20 ps ideal edges; X carries 10.0 fF.
Target clock 1 GHz, 50 % duty: evaluation window 500.00000000000006 ps; the hold test keeps CLK high
10.0 ns (20 windows) with every input low.

Made by:

    make domino                                  # all corners, or:
    tclsh char/domino/run.tcl prep               # layout variants + hd extraction
    tclsh char/domino/run.tcl bench ss
    tclsh char/domino/run.tcl report ss

## 1. Keeper trade-off (dor4_1 layout variants, keeper L 0.30)

Delay CLK->X: A high before CLK rises. A->X: A rises 0.3 ns into evaluation. VIL/VIH: where
dDYN/dVin = -1 on the dynamic node's DC VTC (CLK high), one input (A) and all inputs swept;
NML = VIL - VOL, NMH = VOH - VIH averaged over the two cases (nodelint/noise_margin.tcl).
Hold droop: DYN over the 10.0 ns hold at this corner.

| keeper W um | CLK->X ps | A->X ps | VIL one / all V | VIH one / all V | NML V | NMH V | hold droop mV |
|---|---|---|---|---|---|---|---|
| 0.63 | 137.6 | 110.4 | 0.622 / 0.538 | 0.782 / 0.677 | 0.58 | 0.87 | 0.0 |
| 0.84 | 140.4 | 112.9 | 0.641 / 0.553 | 0.782 / 0.697 | 0.597 | 0.86 | 0.0 |
| 1.05 | 143.5 | 115.5 | 0.659 / 0.568 | 0.782 / 0.717 | 0.613 | 0.85 | 0.0 |
| 1.26 | 146.7 | 118.3 | 0.675 / 0.579 | 0.782 / 0.732 | 0.627 | 0.843 | 0.0 |
| 1.68 | 153.7 | 124.4 | 0.688 / 0.601 | 0.782 / 0.762 | 0.644 | 0.828 | 0.0 |
| 2.10 | 161.0 | 130.9 | 0.688 / 0.619 | 0.782 / 0.782 | 0.653 | 0.818 | 0.0 |

![keeper trade-off](domino_ss_keeper.png)

![dynamic-node VTC](domino_ss_vtc.png)

## 5. Noise margins of dor4_1 as built (keeper 0.63)

| case | VOL V | VOH V | VIL V | VIH V |
|---|---|---|---|---|
| one input | 0.0 | 1.6 | 0.622 | 0.782 |
| all inputs | 0.0 | 1.6 | 0.538 | 0.677 |

NML = 0.58 V, NMH = 0.87 V (averaged over the two cases).

## 2. dand4_1 series-stack width (layout variants; A..D high, CLK rises)

| stack W um | CLK->DYN fall ps | CLK->X ps | within the 500 ps window |
|---|---|---|---|
| 1.30 | 233.7 | 441.0 | yes |
| 1.05 | 325.9 | 557.3 | no |
| 0.90 | 546.0 | 788.3 | no |
| 0.75 | n/a | n/a | no |
| 0.63 | n/a | n/a | no |

Smallest stack width that evaluates within the window at this corner: **1.30 um** (the builder draws nothing narrower than 0.63: two licons per S/D column).

## 3. Charge sharing (worst pattern: inner nodes left low, then no path to ground)

dand4_1: cycle 1 B C D high, A low (n1..n3 discharged); cycle 2 A B C rise just after CLK, D low.
dmux4_2: three cycles select S1, S2, S3 with data low; then S0 with D0 low and D1..D3 rising after CLK.
Margin: lowest DYN minus the output inverter's switching point (inverter of the cell's sizes, DC).

| cell | DYN min V | droop mV | inverter VM V | margin mV | X max mV |
|---|---|---|---|---|---|
| dand4_1 | 1.361 | 238.9 | 0.83 | 531.1 | 7.4 |
| dmux4_2 | 1.461 | 139.0 | 0.8 | 661.0 | 7.5 |

## 4. Leakage hold (10.0 ns, CLK high, every input low, 100 C)

| cell | DYN min V | droop mV | X max mV | X stays low |
|---|---|---|---|---|
| dor4_1 | 1.6 | 0.0 | 2.5 | yes |
| dor8_2 | 1.6 | 0.0 | 0.0 | yes |
| dor16_4 | 1.6 | 0.0 | 0.0 | yes |
| dand4_1 | 1.6 | 0.0 | 0.5 | yes |
| dmux4_2 | 1.6 | 0.0 | 0.0 | yes |

## Beside sky130_fd_sc_hd (same drivers, same load, same session)

Period 4.0 ns (sky130_fd_sc_hd__or4_1's output fall takes longer than the 0.5 ns precharge of
the 1 GHz clock): the data input rises 50 ps into each evaluation and falls 50 ps into the next
precharge (the hd cells see the same data wave). Energy over the third cycle from the cell's supply
(precharge included) and from the drivers of its inputs and CLK; idle: data low, CLK running.
Leakage: op per state, cell supply only.

| cell | W x H um | area um2 | data->X rise ps | data->X fall ps | input slew ps | E cell fJ | E drivers fJ | E total fJ | E idle fJ | leakage nW (states) |
|---|---|---|---|---|---|---|---|---|---|---|
| dor4_1 | 9.660 x 5.440 | 52.55 | 112.4 | (precharge) | 42.6 | 100.2 | 48.1 | 148.3 | 29.5 | pre 6.45, hold 6.50, eval 4.11 |
| sky130_fd_sc_hd__or4_1 | 2.760 x 2.720 | 7.51 | 234.5 | 1040.1 | 22.1 | 45.7 | 9.0 | 54.7 | - | x0 0.02, x1 0.03 |
| dmux4_2 | 10.120 x 5.440 | 55.05 | 308.0 | (precharge) | 24.8 | 91.2 | 25.5 | 116.8 | 14.5 | pre 3.17, hold 3.17, eval 2.84 |
| sky130_fd_sc_hd__mux4_1 | 9.660 x 2.720 | 26.28 | 498.3 | 1123.8 | 23.9 | 55.6 | 9.7 | 65.3 | - | x0 0.06, x1 0.06 |

dor4_1 A->X over or4_1 A->X: 0.11 against or4_1's worse (falling) edge, 0.48 against its rising edge (target <= 0.50: met against the worse edge, met against the rising edge). 

The target against the input slew (ideal ramp on A, 0-100 %, the same on both sides; 10 fF on X):

| input ramp ps | dor4_1 A->X rise ps | or4_1 A->X rise ps | ratio | <= 0.50 |
|---|---|---|---|---|
| 20 | 103.1 | 229.1 | 0.45 | met |
| 50 | 106.9 | 237.3 | 0.45 | met |
| 100 | 117.4 | 250.5 | 0.47 | met |
| 200 | 140.9 | 276.9 | 0.51 | not met [unmet:dor4-ramp200] |
| 400 | 179.1 | 327.8 | 0.55 | not met [unmet:dor4-ramp400] |

It costs 2.7x the energy per switching cycle and 7.0x the area.
