* and2_1 -- hand-written schematic (not extracted).  X = A&B
* nand2 (nfets in series y0 - A - n1 - B - VGND, pfets in parallel) driving an inverter y0 -> X.
.SUBCKT and2_1 A B X VGND VNB VPB VPWR
XMNA y0 A n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPA y0 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.50 l=0.15
XMPB y0 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.50 l=0.15
XMNX X y0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPX X y0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.50 l=0.15
.ENDS
