# dor8_2: footed domino 8-input OR, X = A0|...|A7 while CLK is high.
#   wn 1.00   PDN nfets: eight drains load DYN, so each is kept at 1.00 (dor4_1's
#             1.40 would add 40 % more drain capacitance per input to DYN).
#   wf 1.30 x 2 (nclk 2)  footer, 2.6 um: one input conducts at a time.
#   wpre 0.65 x 2  precharge of the larger DYN within the 0.5 ns precharge.
#   wk 0.63   keeper: smallest drawable; holds DYN through the 10 ns hold at
#             125 C (ff) with eight leaking inputs (char/reports/domino_hold.md).
#   wni 1.30 wpi 2.00  drive 2: the inverter of inv_2.
nl::cell_domino dor8_2 {kind or in {A0 A1 A2 A3 A4 A5 A6 A7}
    wn 1.00 wf 1.30 nclk 2 wpre 0.65 wk 0.63 lk 0.15 nfi 1 wni 1.30 wpi 2.00}
