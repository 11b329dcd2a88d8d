# dand4_1: footed domino 4-input AND, X = A&B&C&D while CLK is high.
nl::cell_domino dand4_1 {kind and in {A B C D}
    wn 1.30 wf 1.30 nclk 1 wpre 0.65 wk 0.63 lk 0.15 nfi 1 wni 0.65 wpi 1.50}
