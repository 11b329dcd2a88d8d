# dor4_1: footed domino 4-input OR, X = A|B|C|D evaluated while CLK is high.
# Sized for the target beside sky130_fd_sc_hd__or4_1 (A->X at most half of its
# rising delay at the Liberty centre and at a 200 ps ramp).  The sizing and
# layout frontier (issue 17) is char/reports/dor4_pareto.md: 15 variants built,
# extracted with R and C and simulated in one session beside or4_1 at tt
# (char/domino/pareto.tcl, char/domino/dor4_variants.tcl).  This point is the
# fastest at the area the cell had: against the previous sizing (keeper L 0.15,
# two inverter nfets) A->X at the centre 108.4 -> 102.2 ps (0.58 -> 0.55 of
# or4_1), energy per cycle 151.9 -> 144.8 fJ (2.85x -> 2.72x), area unchanged
# (52.55 um2, 7.0x; 3.9x scaled to 9 tracks).  No point of the frontier meets
# 0.5x: the fastest (nclk 4) reaches 0.54 at 7.3x; none reaches 4x area (the
# smallest, one PDN finger, one CLK stripe, is 4.33x at 0.74x delay): the nfet
# row holds every nfet of the cell (12 stripes here) and sets the width, the
# empty nwell above the PDN cannot take them (char/reports/domino_area.md).
#   nfp 2, wn 1.40  two PDN fingers per input (2.80 um): one finger is 12 %
#             slower at the centre (nfp1_c3_i2_lk30: 118.8 ps); 1.40 is the tallest nfet under the
#             band.  The fingers of one input are bridged on poly in the band.
#   wf 1.40 x 3 (nclk 3)  footer 4.20 um, 1.5 x one input's PDN; nclk 4 buys
#             1.6 ps for one more site.
#   wpre 0.63 x 3  precharge, one finger per CLK stripe at the smallest width
#             with two licons a column; restores DYN within the 0.5 ns precharge
#             half-cycle of the 1 GHz target clock at every corner.
#   wk 0.63 lk 0.30  keeper: the smallest drawable width at twice the length:
#             2.7 ps faster than lk 0.15 (its fight with the PDN halved); the
#             keeper sweep, noise margins and the 125 C hold are in
#             char/reports/domino_<corner>.md.  lk 0.45 was slower in a separate
#             sweep (106.3 ps, and a site wider).
#   nfi 2 nni 1 wni 0.63 wpi 2.10  output inverter skewed for the rising
#             (evaluate) edge: two fingers of the widest pfet and one nfet
#             finger (the nfet only restores X in precharge): the switching
#             point rises and DYN carries one nfet gate less, 3.5 ps faster and
#             5 fJ less than two nfets.
nl::cell_domino dor4_1 {kind or in {A B C D} nfp 2
    wn 1.40 wf 1.40 nclk 3 wpre 0.63 wk 0.63 lk 0.30 nfi 2 nni 1 wni 0.63 wpi 2.10}
