# Domino measurements, corner tt

> Partly re-measured by CI: dor4_1 as built at tt: its keeper row's delays and noise margins and section 5's VOL, VOH and margins (the quick bench), and every VIL and VIH of the report through the margins they sum to (tests/domino.test.tcl); the other figures are not re-measured by CI (one session of every layout variant a corner) (flow/reports.tcl).

Models `tt`, 25 C, VDD 1.80 V. Every figure is from one ngspice
session (`build/domino/tt/deck.cir`) on Magic-extracted netlists
with parasitic R and C (`build/<cell>/<cell>.pex.spice`, flow/extract.tcl), the sky130_fd_sc_hd
cells extracted the same way from the PDK GDS. Inputs and CLK are driven by an inverter
(nfet 1.30 / pfet 2.00 um) from 20 ps ideal edges; X carries 10.0 fF.
Target clock 1 GHz, 50 % duty: evaluation window 500.00000000000006 ps; the hold test keeps CLK high
10.0 ns (20 windows) with every input low.

Made by:

    make domino                                  # all corners, or:
    tclsh char/domino/run.tcl prep               # layout variants + hd extraction
    tclsh char/domino/run.tcl bench tt
    tclsh char/domino/run.tcl report tt

## 1. Keeper trade-off (dor4_1 layout variants, keeper L 0.30)

Delay CLK->X: A high before CLK rises. A->X: A rises 0.3 ns into evaluation. VIL/VIH: where
dDYN/dVin = -1 on the dynamic node's DC VTC (CLK high), one input (A) and all inputs swept;
NML = VIL - VOL, NMH = VOH - VIH averaged over the two cases (nodelint/noise_margin.tcl).
Hold droop: DYN over the 10.0 ns hold at this corner.

| keeper W um | CLK->X ps | A->X ps | VIL one / all V | VIH one / all V | NML V | NMH V | hold droop mV |
|---|---|---|---|---|---|---|---|
| 0.63 | 96.5 | 78.7 | 0.636 / 0.567 | 0.777 / 0.707 | 0.601 | 1.058 | 0.0 |
| 0.84 | 98.5 | 80.5 | 0.654 / 0.572 | 0.777 / 0.732 | 0.613 | 1.045 | 0.0 |
| 1.05 | 100.6 | 82.3 | 0.67 / 0.592 | 0.777 / 0.742 | 0.631 | 1.04 | 0.0 |
| 1.26 | 102.8 | 84.2 | 0.683 / 0.601 | 0.777 / 0.752 | 0.642 | 1.035 | 0.0 |
| 1.68 | 107.3 | 88.4 | 0.698 / 0.619 | 0.907 / 0.777 | 0.658 | 0.958 | 0.0 |
| 2.10 | 112.1 | 92.6 | 0.698 / 0.634 | 0.907 / 0.777 | 0.666 | 0.958 | 0.0 |

![keeper trade-off](domino_tt_keeper.png)

![dynamic-node VTC](domino_tt_vtc.png)

## 5. Noise margins of dor4_1 as built (keeper 0.63)

| case | VOL V | VOH V | VIL V | VIH V |
|---|---|---|---|---|
| one input | 0.0 | 1.8 | 0.636 | 0.777 |
| all inputs | 0.0 | 1.8 | 0.567 | 0.707 |

NML = 0.601 V, NMH = 1.058 V (averaged over the two cases).

## 2. dand4_1 series-stack width (layout variants; A..D high, CLK rises)

| stack W um | CLK->DYN fall ps | CLK->X ps | within the 500 ps window |
|---|---|---|---|
| 1.30 | 119.7 | 258.0 | yes |
| 1.05 | 141.4 | 291.8 | yes |
| 0.90 | 174.5 | 340.3 | yes |
| 0.75 | 280.2 | 468.9 | yes |
| 0.63 | n/a | n/a | no |

Smallest stack width that evaluates within the window at this corner: **0.75 um** (the builder draws nothing narrower than 0.63: two licons per S/D column).

## 3. Charge sharing (worst pattern: inner nodes left low, then no path to ground)

dand4_1: cycle 1 B C D high, A low (n1..n3 discharged); cycle 2 A B C rise just after CLK, D low.
dmux4_2: three cycles select S1, S2, S3 with data low; then S0 with D0 low and D1..D3 rising after CLK.
Margin: lowest DYN minus the output inverter's switching point (inverter of the cell's sizes, DC).

| cell | DYN min V | droop mV | inverter VM V | margin mV | X max mV |
|---|---|---|---|---|---|
| dand4_1 | 1.545 | 255.3 | 0.885 | 659.7 | 7.7 |
| dmux4_2 | 1.655 | 144.7 | 0.85 | 805.3 | 6.7 |

## 4. Leakage hold (10.0 ns, CLK high, every input low, 25 C)

| cell | DYN min V | droop mV | X max mV | X stays low |
|---|---|---|---|---|
| dor4_1 | 1.8 | 0.0 | 1.0 | yes |
| dor8_2 | 1.8 | 0.0 | 0.0 | yes |
| dor16_4 | 1.8 | 0.0 | 0.0 | yes |
| dand4_1 | 1.8 | 0.0 | 0.0 | yes |
| dmux4_2 | 1.8 | 0.0 | 0.0 | yes |

## Beside sky130_fd_sc_hd (same drivers, same load, same session)

Period 4.0 ns (sky130_fd_sc_hd__or4_1's output fall takes longer than the 0.5 ns precharge of
the 1 GHz clock): the data input rises 50 ps into each evaluation and falls 50 ps into the next
precharge (the hd cells see the same data wave). Energy over the third cycle from the cell's supply
(precharge included) and from the drivers of its inputs and CLK; idle: data low, CLK running.
Leakage: op per state, cell supply only.

| cell | W x H um | area um2 | data->X rise ps | data->X fall ps | input slew ps | E cell fJ | E drivers fJ | E total fJ | E idle fJ | leakage nW (states) |
|---|---|---|---|---|---|---|---|---|---|---|
| dor4_1 | 9.660 x 5.440 | 52.55 | 79.9 | (precharge) | 34.4 | 127.0 | 60.9 | 187.9 | 37.4 | pre 1.40, hold 1.41, eval 0.57 |
| sky130_fd_sc_hd__or4_1 | 2.760 x 2.720 | 7.51 | 158.5 | 596.6 | 17.7 | 58.0 | 11.0 | 69.0 | - | x0 0.02, x1 0.02 |
| dmux4_2 | 10.120 x 5.440 | 55.05 | 187.3 | (precharge) | 20.6 | 110.1 | 31.3 | 141.4 | 18.0 | pre 0.68, hold 0.68, eval 0.40 |
| sky130_fd_sc_hd__mux4_1 | 9.660 x 2.720 | 26.28 | 305.6 | 634.7 | 20.2 | 70.6 | 11.8 | 82.4 | - | x0 0.05, x1 0.05 |

dor4_1 A->X over or4_1 A->X: 0.13 against or4_1's worse (falling) edge, 0.50 against its rising edge (target <= 0.50: met against the worse edge, not met [unmet:dor4-edge] against the rising edge). 

The target against the input slew (ideal ramp on A, 0-100 %, the same on both sides; 10 fF on X):

| input ramp ps | dor4_1 A->X rise ps | or4_1 A->X rise ps | ratio | <= 0.50 |
|---|---|---|---|---|
| 20 | 73.1 | 155.6 | 0.47 | met |
| 50 | 78.7 | 162.8 | 0.48 | met |
| 100 | 88.9 | 174.5 | 0.51 | not met [unmet:dor4-ramp100] |
| 200 | 106.0 | 196.9 | 0.54 | not met [unmet:dor4-ramp200] |
| 400 | 128.2 | 230.7 | 0.56 | not met [unmet:dor4-ramp400] |

It costs 2.7x the energy per switching cycle and 7.0x the area.
