# Domino measurements, corner ff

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

## 1. Keeper trade-off (dor4_1 layout variants, keeper L 0.15)

Delay CLK->X: A high before CLK rises. A->X: A rises 0.3 ns into evaluation. VIL/VIH: where
dDYN/dVin = -1 on the dynamic node's DC VTC (CLK high), one input (A) and all inputs swept;
NML = VIL - VOL, NMH = VOH - VIH averaged over the two cases (nodelint/noise_margin.tcl).
Hold droop: DYN over the 10.0 ns hold at this corner.

| keeper W um | CLK->X ps | A->X ps | VIL one / all V | VIH one / all V | NML V | NMH V | hold droop mV |
|---|---|---|---|---|---|---|---|
| 0.63 | 72.0 | 60.2 | 0.672 / 0.608 | 0.877 / 0.777 | 0.64 | 1.123 | 0.0 |
| 0.84 | 73.2 | 61.2 | 0.688 / 0.62 | 0.907 / 0.792 | 0.654 | 1.1 | 0.0 |
| 1.05 | 74.4 | 62.3 | 0.704 / 0.632 | 0.912 / 0.802 | 0.668 | 1.093 | 0.0 |
| 1.26 | 76.0 | 63.5 | 0.718 / 0.641 | 0.962 / 0.827 | 0.68 | 1.055 | 0.0 |
| 1.68 | 79.3 | 66.4 | 0.746 / 0.659 | 1.022 / 0.867 | 0.702 | 1.005 | 0.0 |
| 2.10 | 82.6 | 69.5 | 0.771 / 0.673 | 1.077 / 0.892 | 0.722 | 0.965 | 0.0 |

![keeper trade-off](domino_ff_keeper.png)

![dynamic-node VTC](domino_ff_vtc.png)

## 5. Noise margins of dor4_1 as built (keeper 0.63)

| case | VOL V | VOH V | VIL V | VIH V |
|---|---|---|---|---|
| one input | 0.0 | 1.95 | 0.672 | 0.877 |
| all inputs | 0.0 | 1.95 | 0.608 | 0.777 |

NML = 0.64 V, NMH = 1.123 V (averaged over the two cases).

## 2. dand4_1 series-stack width (layout variants; A..D high, CLK rises)

| stack W um | CLK->DYN fall ps | CLK->X ps | within the 500 ps window |
|---|---|---|---|
| 1.30 | 68.2 | 167.9 | yes |
| 1.05 | 77.3 | 183.0 | yes |
| 0.90 | 88.1 | 200.8 | yes |
| 0.75 | 112.0 | 238.0 | yes |
| 0.63 | 168.3 | 315.4 | yes |

Smallest stack width that evaluates within the window at this corner: **0.63 um** (the builder draws nothing narrower than 0.63: two licons per S/D column).

## 3. Charge sharing (worst pattern: inner nodes left low, then no path to ground)

dand4_1: cycle 1 B C D high, A low (n1..n3 discharged); cycle 2 A B C rise just after CLK, D low.
dmux4_2: three cycles select S1, S2, S3 with data low; then S0 with D0 low and D1..D3 rising after CLK.
Margin: lowest DYN minus the output inverter's switching point (inverter of the cell's sizes, DC).

| cell | DYN min V | droop mV | inverter VM V | margin mV | X max mV |
|---|---|---|---|---|---|
| dand4_1 | 1.773 | 176.5 | 0.92 | 853.4 | 9.0 |
| dmux4_2 | 1.863 | 86.6 | 0.885 | 978.4 | 10.1 |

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
| dor4_1 | 9.660 x 5.440 | 52.55 | 61.4 | (precharge) | 33.2 | 163.4 | 74.1 | 237.5 | 44.9 | pre 0.45, hold 0.45, eval 0.16 |
| sky130_fd_sc_hd__or4_1 | 2.760 x 2.720 | 7.51 | 129.3 | 419.3 | 17.1 | 69.6 | 13.6 | 83.2 | - | x0 0.03, x1 0.02 |
| dmux4_2 | 10.120 x 5.440 | 55.05 | 126.9 | (precharge) | 18.1 | 131.1 | 37.1 | 168.2 | 20.9 | pre 0.21, hold 0.21, eval 0.08 |
| sky130_fd_sc_hd__mux4_1 | 9.660 x 2.720 | 26.28 | 220.1 | 392.1 | 18.5 | 83.2 | 14.4 | 97.7 | - | x0 0.06, x1 0.07 |

dor4_1 A->X over or4_1 A->X: 0.15 against or4_1's worse (falling) edge, 0.47 against its rising edge (target <= 0.50: met against the worse edge, met against the rising edge). 

The target against the input slew (ideal ramp on A, 0-100 %, the same on both sides; 10 fF on X):

| input ramp ps | dor4_1 A->X rise ps | or4_1 A->X rise ps | ratio | <= 0.50 |
|---|---|---|---|---|
| 20 | 55.4 | 126.6 | 0.44 | met |
| 50 | 60.9 | 133.3 | 0.46 | met |
| 100 | 69.4 | 143.1 | 0.49 | met |
| 200 | 81.7 | 159.3 | 0.51 | not met [unmet:dor4-ramp200] |
| 400 | 95.6 | 177.4 | 0.54 | not met [unmet:dor4-ramp400] |

It costs 2.9x the energy per switching cycle and 7.0x the area.
