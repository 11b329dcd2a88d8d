* nand2h_1 -- hand-written schematic (not extracted): low-leakage flavour of nand2_1,
* every pfet sky130_fd_pr__pfet_01v8_hvt (XMPA w=1.50, XMPB w=1.50).
* Y = !(A&B)
* nfets in series Y - A - n1 - B - VGND; pfets in parallel from VPWR to Y.
.SUBCKT nand2h_1 A B Y VGND VNB VPB VPWR
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.82 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.50 l=0.15
.ENDS
