# dand4_1: footed domino 4-input AND, X = A&B&C&D evaluated while CLK is high.
# The four inputs and the footer are five nfets in series; the stack shares one
# diffusion (every inner node has its own two-licon column).
#   wn 1.30   stack width: the smallest of the swept layout variants (0.63 0.75
#             0.90 1.05 1.30) whose CLK->X fits the 0.5 ns evaluation window of the
#             1 GHz target at ss 100 C 1.60 V (char/reports/domino_ss.md; 0.63
#             does not even beat the 0.63 keeper at tt).
#   wf 1.30   footer, as wide as a stack device (it is one more series device).
#   wpre 0.65, wk 0.63  as dor4_1 (keeper: smallest drawable; charge sharing
#             from the three inner nodes still leaves DYN far above the inverter's
#             switching point, see the charge-sharing tables).
#   wni 0.65 wpi 1.50  inverter skewed for the evaluating (rising) edge.
nl::cell_domino dand4_1 {kind and in {A B C D}
    wn 1.30 wf 1.30 nclk 1 wpre 0.65 wk 0.63 lk 0.15 nfi 1 wni 0.65 wpi 1.50}
