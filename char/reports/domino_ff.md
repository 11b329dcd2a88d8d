# Domino measurements, corner ff

Models `ff`, -40 C, VDD 1.95 V. Every figure is from one ngspice
session (`build/domino/ff/deck.cir`, 605 s) on Magic-extracted netlists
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
| 0.63 | 80.1 | 68.1 | 0.718 / 0.636 | 0.982 / 0.837 | 0.677 | 1.04 | 0.0 |
| 0.84 | 82.3 | 70.0 | 0.74 / 0.655 | 1.022 / 0.862 | 0.698 | 1.008 | 0.0 |
| 1.05 | 84.7 | 72.3 | 0.765 / 0.669 | 1.062 / 0.872 | 0.717 | 0.983 | 0.0 |
| 1.26 | 87.8 | 75.1 | 0.79 / 0.682 | 1.117 / 0.907 | 0.736 | 0.938 | 0.0 |
| 1.68 | 95.3 | 81.8 | 0.838 / 0.707 | 1.222 / 0.962 | 0.772 | 0.858 | 0.0 |
| 2.10 | 103.9 | 89.4 | 0.863 / 0.728 | 1.317 / 1.002 | 0.795 | 0.79 | 0.0 |

![keeper trade-off](domino_ff_keeper.png)

![dynamic-node VTC](domino_ff_vtc.png)

## 5. Noise margins of dor4_1 as built (keeper 0.63)

| case | VOL V | VOH V | VIL V | VIH V |
|---|---|---|---|---|
| one input | 0.0 | 1.95 | 0.718 | 0.982 |
| all inputs | 0.0 | 1.95 | 0.636 | 0.837 |

NML = 0.677 V, NMH = 1.04 V (averaged over the two cases).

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
| dand4_1 | 1.774 | 176.5 | 0.92 | 853.5 | 9.0 |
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
| dor4_1 | 6.900 x 5.440 | 37.54 | 69.1 | (precharge) | 21.9 | 140.4 | 51.3 | 191.7 | 33.0 | pre 0.43, hold 0.43, eval 0.13 |
| sky130_fd_sc_hd__or4_1 | 2.760 x 2.720 | 7.51 | 129.1 | 419.3 | 17.1 | 69.5 | 13.4 | 83.0 | - | x0 0.03, x1 0.02 |
| dmux4_2 | 10.120 x 5.440 | 55.05 | 126.8 | (precharge) | 18.1 | 131.2 | 36.9 | 168.1 | 20.9 | pre 0.21, hold 0.21, eval 0.08 |
| sky130_fd_sc_hd__mux4_1 | 9.660 x 2.720 | 26.28 | 220.1 | 392.1 | 18.5 | 83.3 | 14.3 | 97.6 | - | x0 0.06, x1 0.07 |

dor4_1 A->X over or4_1 A->X: 0.16 against or4_1's worse (falling) edge, 0.54 against its rising edge (target <= 0.50: met against the worse edge, not met against the rising edge). It costs 2.3x the energy per switching cycle and 5.0x the area.
