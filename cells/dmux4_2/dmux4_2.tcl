# dmux4_2: domino 4:1 read mux, one-hot selects: X = D0&S0 | D1&S1 | D2&S2 | D3&S3.
nl::cell_domino dmux4_2 {kind mux data {D0 D1 D2 D3} sel {S0 S1 S2 S3}
    wn 1.00 wf 1.30 nclk 1 wpre 0.65 wk 0.63 lk 0.15 nfi 1 wni 1.30 wpi 2.00}
