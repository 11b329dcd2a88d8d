# dmux4_2: domino 4:1 read mux, one-hot selects: X = D0&S0 | D1&S1 | D2&S2 | D3&S3.
# Two branches share each diffusion (DYN|D|n|S|F|S|n|D|DYN).
#   wn 1.00   branch nfets (two in series, then the footer): at tt D0->X is
#             184 ps into 10 fF with wn 1.00 (char/reports/domino_tt.md), well
#             inside the 0.5 ns window at every corner; the data pads sit next to
#             DYN so the charge-sharing pattern (three branches' inner nodes left
#             low) costs < 0.2 V of DYN.
#   wf 1.30   footer, wider than a branch device (one branch conducts at a time).
#   wpre 0.65, wk 0.63  as dor4_1.
#   wni 1.30 wpi 2.00  drive 2: the inverter of inv_2.
nl::cell_domino dmux4_2 {kind mux data {D0 D1 D2 D3} sel {S0 S1 S2 S3}
    wn 1.00 wf 1.30 nclk 1 wpre 0.65 wk 0.63 lk 0.15 nfi 1 wni 1.30 wpi 2.00}
