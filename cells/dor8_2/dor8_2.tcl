# dor8_2: footed domino 8-input OR, X = A0|...|A7 while CLK is high.
nl::cell_domino dor8_2 {kind or in {A0 A1 A2 A3 A4 A5 A6 A7}
    wn 1.00 wf 1.30 nclk 2 wpre 0.65 wk 0.63 lk 0.15 nfi 1 wni 1.30 wpi 2.00}
