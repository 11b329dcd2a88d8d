# dor16_4: footed domino 16-input OR, X = A0|...|A15 while CLK is high.
#   wn 1.00   PDN nfets, as dor8_2 (sixteen drains on DYN).
#   wf 1.30 x 2, wpre 0.65 x 2  footer and precharge as dor8_2.
#   wk 0.84   keeper one step up the sweep: sixteen inputs leak into DYN and
#             couple noise onto it; the hold at 125 C (ff) shows no measurable
#             droop, and the wider keeper costs ~10 % of CLK->X in the dor4_1 sweep.
#   nfi 2 wni 1.30 wpi 2.00  drive 4: the inverter of inv_4 (two fingers).
# The cell is 13.8 um wide: two of them side by side stay within the 15 um
# latch-up tap distance (LU.2/LU.3) of the abutment array.
nl::cell_domino dor16_4 {kind or in {A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15}
    wn 1.00 wf 1.30 nclk 2 wpre 0.65 wk 0.84 lk 0.15 nfi 2 wni 1.30 wpi 2.00}
