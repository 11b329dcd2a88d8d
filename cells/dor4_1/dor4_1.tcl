# dor4_1: footed domino 4-input OR, X = A|B|C|D evaluated while CLK is high.
nl::cell_domino dor4_1 {kind or in {A B C D}
    wn 1.00 wf 1.30 nclk 1 wpre 0.65 wk 0.63 lk 0.15 nfi 1 wni 0.65 wpi 1.50}
