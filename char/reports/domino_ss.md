# Domino measurements, corner ss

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

## 1. Keeper trade-off (dor4_1 layout variants, keeper L 0.15)

Delay CLK->X: A high before CLK rises. A->X: A rises 0.3 ns into evaluation. VIL/VIH: where
dDYN/dVin = -1 on the dynamic node's DC VTC (CLK high), one input (A) and all inputs swept;
NML = VIL - VOL, NMH = VOH - VIH averaged over the two cases (nodelint/noise_margin.tcl).
Hold droop: DYN over the 10.0 ns hold at this corner.

| keeper W um | CLK->X ps | A->X ps | VIL one / all V | VIH one / all V | NML V | NMH V | hold droop mV |
|---|---|---|---|---|---|---|---|
| 0.63 | 139.5 | 112.1 | 0.665 / 0.573 | 0.857 / 0.737 | 0.619 | 0.803 | 0.0 |
| 0.84 | 143.6 | 115.5 | 0.693 / 0.594 | 0.887 / 0.767 | 0.643 | 0.773 | 0.0 |
| 1.05 | 148.1 | 119.3 | 0.718 / 0.611 | 0.932 / 0.792 | 0.665 | 0.738 | 0.0 |
| 1.26 | 152.7 | 123.2 | 0.728 / 0.626 | 0.962 / 0.812 | 0.677 | 0.713 | 0.0 |
| 1.68 | 163.2 | 132.0 | 0.728 / 0.654 | 1.017 / 0.857 | 0.691 | 0.663 | 0.0 |
| 2.10 | 174.7 | 141.6 | 0.728 / 0.677 | 1.082 / 0.887 | 0.702 | 0.615 | 0.0 |

![keeper trade-off](domino_ss_keeper.png)

![dynamic-node VTC](domino_ss_vtc.png)

## 5. Noise margins of dor4_1 as built (keeper 0.63)

| case | VOL V | VOH V | VIL V | VIH V |
|---|---|---|---|---|
| one input | 0.0 | 1.6 | 0.665 | 0.857 |
| all inputs | 0.0 | 1.6 | 0.573 | 0.737 |

NML = 0.619 V, NMH = 0.803 V (averaged over the two cases).

## 2. dand4_1 series-stack width (layout variants; A..D high, CLK rises)

| stack W um | CLK->DYN fall ps | CLK->X ps | within the 500 ps window |
|---|---|---|---|
| 1.30 | 225.6 | 433.9 | yes |
| 1.05 | 316.4 | 551.1 | no |
| 0.90 | 512.4 | 760.9 | no |
| 0.75 | n/a | n/a | no |
| 0.63 | n/a | n/a | no |

Smallest stack width that evaluates within the window at this corner: **1.30 um** (the builder draws nothing narrower than 0.63: two licons per S/D column).

## 3. Charge sharing (worst pattern: inner nodes left low, then no path to ground)

dand4_1: cycle 1 B C D high, A low (n1..n3 discharged); cycle 2 A B C rise just after CLK, D low.
dmux4_2: three cycles select S1, S2, S3 with data low; then S0 with D0 low and D1..D3 rising after CLK.
Margin: lowest DYN minus the output inverter's switching point (inverter of the cell's sizes, DC).

| cell | DYN min V | droop mV | inverter VM V | margin mV | X max mV |
|---|---|---|---|---|---|
| dand4_1 | 1.415 | 185.2 | 0.83 | 584.8 | 11.0 |
| dmux4_2 | 1.502 | 98.5 | 0.8 | 701.5 | 11.3 |

## 4. Leakage hold (10.0 ns, CLK high, every input low, 100 C)

| cell | DYN min V | droop mV | X max mV | X stays low |
|---|---|---|---|---|
| dor4_1 | 1.6 | 0.0 | 0.2 | yes |
| dor8_2 | 1.6 | 0.0 | 0.0 | yes |
| dor16_4 | 1.6 | 0.0 | 0.0 | yes |
| dand4_1 | 1.6 | 0.0 | 0.2 | yes |
| dmux4_2 | 1.6 | 0.0 | 0.0 | yes |

## Beside sky130_fd_sc_hd (same drivers, same load, same session)

Period 4.0 ns (sky130_fd_sc_hd__or4_1's output fall takes longer than the 0.5 ns precharge of
the 1 GHz clock): the data input rises 50 ps into each evaluation and falls 50 ps into the next
precharge (the hd cells see the same data wave). Energy over the third cycle from the cell's supply
(precharge included) and from the drivers of its inputs and CLK; idle: data low, CLK running.
Leakage: op per state, cell supply only.

| cell | W x H um | area um2 | data->X rise ps | data->X fall ps | input slew ps | E cell fJ | E drivers fJ | E total fJ | E idle fJ | leakage nW (states) |
|---|---|---|---|---|---|---|---|---|---|---|
| dor4_1 | 9.660 x 5.440 | 52.55 | 115.2 | (precharge) | 46.2 | 110.0 | 50.6 | 160.5 | 30.2 | pre 6.45, hold 6.50, eval 5.47 |
| sky130_fd_sc_hd__or4_1 | 2.760 x 2.720 | 7.51 | 240.8 | 1104.8 | 22.9 | 46.9 | 9.9 | 56.8 | - | x0 0.02, x1 0.03 |
| dmux4_2 | 10.120 x 5.440 | 55.05 | 308.6 | (precharge) | 25.9 | 95.1 | 26.7 | 121.8 | 14.8 | pre 3.17, hold 3.17, eval 2.84 |
| sky130_fd_sc_hd__mux4_1 | 9.660 x 2.720 | 26.28 | 507.1 | 1097.3 | 25.9 | 56.4 | 10.5 | 66.9 | - | x0 0.06, x1 0.06 |

dor4_1 A->X over or4_1 A->X: 0.10 against or4_1's worse (falling) edge, 0.48 against its rising edge (target <= 0.50: met against the worse edge, met against the rising edge). 

The target against the input slew (ideal ramp on A, 0-100 %, the same on both sides; 10 fF on X):

| input ramp ps | dor4_1 A->X rise ps | or4_1 A->X rise ps | ratio | <= 0.50 |
|---|---|---|---|---|
| 20 | 106.9 | 234.3 | 0.46 | met |
| 50 | 108.8 | 242.6 | 0.45 | met |
| 100 | 118.6 | 255.7 | 0.46 | met |
| 200 | 142.8 | 282.1 | 0.51 | not met [unmet:dor4-ramp200] |
| 400 | 185.4 | 333.2 | 0.56 | not met [unmet:dor4-ramp400] |

It costs 2.8x the energy per switching cycle and 7.0x the area.
