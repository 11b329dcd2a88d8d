# dor16_4: footed domino 16-input OR, X = A0|...|A15 while CLK is high.
nl::cell_domino dor16_4 {kind or in {A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15}
    wn 1.00 wf 1.30 nclk 2 wpre 0.65 wk 0.84 lk 0.15 nfi 2 wni 1.30 wpi 2.00}
