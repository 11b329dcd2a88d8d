# dor4_1: footed domino 4-input OR, X = A|B|C|D evaluated while CLK is high.
# Sizing from char/reports/domino_<corner>.md (extracted netlists, 10 fF on X):
#   wn 1.40   PDN nfets: the one active input discharges DYN with the footer in
#             series; 1.40 (the widest nf=1 device under the mid zone) took A->X
#             at tt from 136 ps (wn 1.00, footer 1 x 1.30, inverter 0.65/1.50) to
#             90 ps together with the footer and inverter below.
#   wf 1.40 x 2 (nclk 2)  footer twice one PDN device, so the series footer adds
#             little to the discharge path; its two fingers share the VGND column.
#   wpre 0.65 x 2  precharge: restores DYN in well under the 0.5 ns precharge
#             half-cycle of the 1 GHz target clock; each CLK finger carries one.
#   wk 0.63 lk 0.15  keeper: the smallest drawable pfet (two licons per column);
#             the sweep (0.63..2.10) shows every wider keeper slower (CLK->X
#             152 -> 352 ps at tt) while 0.63 already holds DYN through the 10 ns
#             hold at 125 C (ff) with no measurable droop, and NML/NMH stay above
#             0.6 V at every corner.
#   nfi 2 wni 0.65 wpi 2.10  output inverter skewed for the rising (evaluate)
#             edge: two fingers of the widest pfet; the nfet only restores X in
#             precharge.
nl::cell_domino dor4_1 {kind or in {A B C D}
    wn 1.40 wf 1.40 nclk 2 wpre 0.65 wk 0.63 lk 0.15 nfi 2 wni 0.65 wpi 2.10}
