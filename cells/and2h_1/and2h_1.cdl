* and2h_1 -- hand-written schematic (not extracted): low-leakage flavour of and2_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt (XMPA w=2.10, XMPB w=2.10, XMPX w=2.10).
* X = A&B
* nand2 (nfets in series y0 - A - n1 - B - VGND, pfets in parallel) driving an inverter y0 -> X.
.SUBCKT and2h_1 A B X VGND VNB VPB VPWR
XMNA y0 A n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPA y0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMPB y0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
XMNX X y0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPX X y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
.ENDS
