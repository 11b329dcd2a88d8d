* or2h_1 -- hand-written schematic (not extracted): low-leakage flavour of or2_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt, widths as or2_1.
* X = A|B
* nor2 (nfets in parallel, pfets in series y0 - A - p1 - B - VPWR) driving an inverter y0 -> X.
.SUBCKT or2h_1 A B X VGND VNB VPB VPWR
XMNA y0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB y0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA y0 A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XMNX X y0 VGND VNB sky130_fd_pr__nfet_01v8 w=1.30 l=0.15
XMPX X y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
.ENDS
