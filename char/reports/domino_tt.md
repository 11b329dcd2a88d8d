# Domino measurements, corner tt

Models `tt`, 25 C, VDD 1.80 V. Every figure is from one ngspice
session (`build/domino/tt/deck.cir`, 581 s) on Magic-extracted netlists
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

## 1. Keeper trade-off (dor4_1 layout variants, keeper L 0.15)

Delay CLK->X: A high before CLK rises. A->X: A rises 0.3 ns into evaluation. VIL/VIH: where
dDYN/dVin = -1 on the dynamic node's DC VTC (CLK high), one input (A) and all inputs swept;
NML = VIL - VOL, NMH = VOH - VIH averaged over the two cases (nodelint/noise_margin.tcl).
Hold droop: DYN over the 10.0 ns hold at this corner.

| keeper W um | CLK->X ps | A->X ps | VIL one / all V | VIH one / all V | NML V | NMH V | hold droop mV |
|---|---|---|---|---|---|---|---|
| 0.63 | 107.0 | 89.7 | 0.729 / 0.63 | 0.982 / 0.832 | 0.679 | 0.893 | 0.0 |
| 0.84 | 111.6 | 93.7 | 0.762 / 0.654 | 1.037 / 0.867 | 0.708 | 0.848 | 0.0 |
| 1.05 | 116.6 | 98.1 | 0.797 / 0.673 | 1.087 / 0.897 | 0.735 | 0.808 | 0.0 |
| 1.26 | 122.2 | 103.0 | 0.823 / 0.689 | 1.147 / 0.927 | 0.756 | 0.763 | 0.0 |
| 1.68 | 136.1 | 115.2 | 0.823 / 0.72 | 1.232 / 0.982 | 0.771 | 0.693 | 0.0 |
| 2.10 | 152.8 | 130.0 | 0.823 / 0.749 | 1.347 / 1.037 | 0.786 | 0.608 | 0.0 |

![keeper trade-off](domino_tt_keeper.png)

![dynamic-node VTC](domino_tt_vtc.png)

## 5. Noise margins of dor4_1 as built (keeper 0.63)

| case | VOL V | VOH V | VIL V | VIH V |
|---|---|---|---|---|
| one input | 0.0 | 1.8 | 0.729 | 0.982 |
| all inputs | 0.0 | 1.8 | 0.63 | 0.832 |

NML = 0.679 V, NMH = 0.893 V (averaged over the two cases).

## 2. dand4_1 series-stack width (layout variants; A..D high, CLK rises)

| stack W um | CLK->DYN fall ps | CLK->X ps | within the 500 ps window |
|---|---|---|---|
| 1.30 | 113.1 | 249.0 | yes |
| 1.05 | 135.1 | 283.7 | yes |
| 0.90 | 165.5 | 328.8 | yes |
| 0.75 | 259.0 | 446.8 | yes |
| 0.63 | 1800.7 | 2004.9 | no |

Smallest stack width that evaluates within the window at this corner: **0.75 um** (the builder draws nothing narrower than 0.63: two licons per S/D column).

## 3. Charge sharing (worst pattern: inner nodes left low, then no path to ground)

dand4_1: cycle 1 B C D high, A low (n1..n3 discharged); cycle 2 A B C rise just after CLK, D low.
dmux4_2: three cycles select S1, S2, S3 with data low; then S0 with D0 low and D1..D3 rising after CLK.
Margin: lowest DYN minus the output inverter's switching point (inverter of the cell's sizes, DC).

| cell | DYN min V | droop mV | inverter VM V | margin mV | X max mV |
|---|---|---|---|---|---|
| dand4_1 | 1.611 | 189.0 | 0.885 | 726.0 | 10.5 |
| dmux4_2 | 1.705 | 94.9 | 0.85 | 855.1 | 11.1 |

## 4. Leakage hold (10.0 ns, CLK high, every input low, 25 C)

| cell | DYN min V | droop mV | X max mV | X stays low |
|---|---|---|---|---|
| dor4_1 | 1.8 | 0.0 | 0.0 | yes |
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
| dor4_1 | 6.900 x 5.440 | 37.54 | 91.4 | (precharge) | 23.6 | 120.6 | 44.7 | 165.4 | 28.4 | pre 1.39, hold 1.39, eval 0.61 |
| sky130_fd_sc_hd__or4_1 | 2.760 x 2.720 | 7.51 | 162.5 | 631.4 | 19.3 | 59.8 | 12.0 | 71.7 | - | x0 0.02, x1 0.02 |
| dmux4_2 | 10.120 x 5.440 | 55.05 | 183.6 | (precharge) | 21.4 | 114.7 | 32.6 | 147.3 | 18.2 | pre 0.68, hold 0.68, eval 0.40 |
| sky130_fd_sc_hd__mux4_1 | 9.660 x 2.720 | 26.28 | 307.5 | 611.5 | 21.5 | 71.6 | 12.7 | 84.2 | - | x0 0.05, x1 0.05 |

dor4_1 A->X over or4_1 A->X: 0.14 against or4_1's worse (falling) edge, 0.56 against its rising edge (target <= 0.50: met against the worse edge, not met against the rising edge). It costs 2.3x the energy per switching cycle and 5.0x the area.
