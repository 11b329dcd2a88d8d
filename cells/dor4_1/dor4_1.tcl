# dor4_1: footed domino 4-input OR, X = A|B|C|D evaluated while CLK is high.
# Sized for the target beside sky130_fd_sc_hd__or4_1 (A->X at most half of its
# rising delay, same input slew and 10 fF on X).  Measured on extracted
# netlists at tt (build/ scratch variants, inputs from the bench's inverter
# driver): the previous sizing (wn 1.40 x1, footer 2 x 1.40, inverter
# 2 x 0.65/2.10) gave 91 ps against or4_1's 162 ps (0.56); each step below
# took it to:
#   nfp 2, wn 1.40  two PDN fingers per input (2.80 um): 85 ps.  The PDN was the
#             slow stage: widening the inverter instead made it slower (nfi 3:
#             97 ps, nfi 4: 100 ps; DYN carries its gates).  The fingers of one
#             input are bridged on poly in the band, one pad per input.
#   wf 1.40 x 3 (nclk 3)  footer 4.20 um, 1.5 x one input's PDN, so the series
#             footer costs little of the discharge: 80 ps (nclk 4: 80 ps, wider).
#   wpre 0.63 x 3  precharge, one finger per CLK stripe at the smallest width
#             with two licons a column; restores DYN within the 0.5 ns precharge
#             half-cycle of the 1 GHz target clock at every corner.
#   wk 0.63 lk 0.15  keeper: the smallest drawable pfet; the sweep (0.63..2.10,
#             char/reports/domino_<corner>.md) shows every wider keeper slower,
#             and 0.63 holds DYN through the 10 ns hold at 125 C (ff).  A longer
#             keeper (lk 0.30) gained 0.5 ps: not worth its area.
#   nfi 2 wni 0.63 wpi 2.10  output inverter skewed for the rising (evaluate)
#             edge: two fingers of the widest pfet (nfi 3 and a narrower
#             wpi 1.80 were both slower); the nfet only restores X in precharge.
# Cost: width 9.66 um (6.90 before), about 8 % more energy per cycle.
nl::cell_domino dor4_1 {kind or in {A B C D} nfp 2
    wn 1.40 wf 1.40 nclk 3 wpre 0.63 wk 0.63 lk 0.15 nfi 2 wni 0.63 wpi 2.10}
